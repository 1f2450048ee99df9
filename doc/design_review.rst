Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic with no simulation, and a second
pass over the plan and the specification added two cases. Each finding below states the failing case, how badly
it hurts, the fix taken into the first cut, and the test or run that must show the fix. The last column says
whether that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 16 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - 1
     - The ring's outputs sit between vdd and vdd - 0.40 V, so a gate pulse to vdd leaves the injection switch
       with 0.2 V of Vgs at the crossing against a threshold near 0.65 V. Injection strength is near zero at every
       corner.
     - blocks the product
     - ``inj`` is AC-coupled by pulse_gen through a MIM capacitor onto a rest level near 2/3 vdd and rises to
       about the output common mode plus 1.1 V during the pulse.
     - ``bench/injection.sp`` (switch resistance and injection strength), ``bench/pulse_gen.sp`` (rest and peak
       levels)
     - yes, run at tt, ss and ff
   * - 2
     - The early/late flop samples the s1 converter output against the pulse centre, so calibration balances
       against the converter delay and leaves the pulse 60 to 150 ps late, which costs 25 ps of period jitter at
       tt and saturates the trim at ss.
     - misses spur and period jitter
     - the strobe passes through a copy of cml2cmos with the same edge and load as the flop's data path
     - ``bench/pulse_gen.sp`` (strobe against pulse centre); the loop bench's ``late_fraction`` at the calibrated
       code at every corner
     - pulse_gen bench yes; the loop prints ``late_fraction`` at the middle code, since the calibration logic is
       not built
   * - 3
     - A window flop clocked 1 ns after the reference edge never sees a leading divider, so lock stays high for a
       lead of up to 9 ns.
     - breaks the lock invariant
     - the window flop is clocked 1 ns after the rise of (up or dn) and samples (up or dn); agreeing cycles count
       only after vctrl is released
     - ``bench/pfd.sp`` with fb leading and lagging by 2.5 ns; the loop bench's 2.5 ns reference jump; cocotb
       jumps of both signs
     - yes (cocotb ``phase_jump_plus`` and ``phase_jump_minus`` against the model)
   * - 4
     - With vctrl held mid-range, band search can pick a band that needs one spacing plus one count of pull-up,
       more than the fine range gives.
     - misses lock at corners, can hang the sequencer
     - vctrl is held at ``vhold`` one count above the bottom of the fine range, taken from the V-to-I's own
       reference; the fine range is at least 80 MHz
     - ``bench/ring_core.sp`` and ``bench/replica_bias.sp`` at tt; ring bench rows at every corner; cocotb search
       cases at band edges
     - block benches yes; cocotb yes, on ss-like and ff-like tables scaled from the nominal fit; ring bench yes (``bench/ring.sp``)
   * - 5
     - Converter input pairs under 0.5 um2 give an offset sigma near 7 to 11 mV, 4 to 6 degrees of quadrature
       error at 3 sigma from two converters alone.
     - misses the spacing rows
     - converter input pairs of at least 2.5 um2, counted in the equal stage load
     - quad bench with 30 mismatch samples at tt and nominal at every corner
     - no (quad bench not built)
   * - 6
     - With the reference stopped, the last divider edge sets dn, the pump drains vctrl and lock and mode stay
       high.
     - wrong clock with lock asserted
     - a reference-loss detector clocked by the divider clears lock, mode and inj_en and turns the pump off
       through ``pump_en``
     - cocotb reference-stop case and the Icarus reset test; ``bench/charge_pump.sp`` shows ``pump_en`` holding
       vctrl
     - yes (cocotb ``reference_stops``, the reset test)
   * - 7
     - Waiting for lock has no timeout, so a die that drifts out of its band waits forever.
     - blocks the product in the field
     - waiting for lock times out after 1000 reference cycles into a new band search
     - cocotb case ramping the model's band frequency by 10%
     - yes (cocotb ``band_drift``)
   * - 8
     - The small-gain formula hides that the sampled loop's unity gain is f_z' g / sqrt(1 - g^2), so the
       tracking bandwidth leaves its row at the Kvco extremes and at N = 5.
     - misses the bandwidth rows
     - pump current scales with N through N unit cells; Kvco within 10% of 100 MHz/V; the model reports the
       exact unity-gain frequency
     - ``bench/charge_pump.sp`` (5:6:7 scaling); blocks bench bandwidth rows at every corner
     - pump bench yes; blocks bench no
   * - 9
     - The closed transistor loop over 2.5 us needs 0.3 to 0.4 million time points, near 9 to 17 minutes a
       corner.
     - degrades the CI margin
     - cost per point measured at tt and written in the README; two-run replacement above 30 minutes a corner
     - loop bench run time at tt
     - yes
   * - 10
     - At 1.89 V the outputs swing between 1.49 and 1.89 V, so a switch gate at common mode plus 1.1 V reaches
       2.79 V. An nfet_01v8_lvt with its bulk in the substrate then sees 2.79 V from gate to bulk, over the 1.98 V
       that any terminal pair may see, and ngspice does not flag it.
     - reliability, and a late layout change
     - the injection switch and its dummies sit in an isolated p-well inside a deep n-well tied to vdd, with the
       p-well biased near 1 V; the injection bench reports every terminal pair, bulk and well included
     - ``bench/injection.sp`` at tt, ss and ff
     - yes (largest pair 1.885 V at ff)
   * - 11
     - The power row reads the supply power of the transistor loop, where the logic draws nothing, so the IP can
       pass at 9.7 mW analog and take 10.2 mW with its 0.5 mW of logic.
     - misses the power row unseen
     - the loop bench adds a fixed 0.5 mW logic allowance to ``power_mw``; the flow bench must fail when the
       flow's power report exceeds that allowance
     - loop bench ``power_mw``; flow bench
     - loop yes; flow bench no (not built)
