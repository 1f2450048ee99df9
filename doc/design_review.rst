Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic with no simulation, and a second
pass over the plan and the specification added two cases (S1 and S2). Each finding below states the failing case, how badly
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
     - ``bench/injection_sweep.sp`` (switch resistance), ``bench/injection.sp`` (injection strength),
       ``bench/pulse_gen.sp`` (rest and peak levels)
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
     - ``bench/ring.sp`` (the ring quick checks, which ``bench/ring_core.sp`` held before) and ``bench/replica_bias.sp`` at tt; ring bench rows at every corner; cocotb search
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
     - cocotb reference-stop case and the Icarus reset test; ``bench/charge_pump_steps.sp`` shows ``pump_en`` holding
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
     - ``bench/charge_pump_steps.sp`` (5:6:7 scaling); blocks bench bandwidth rows at every corner
     - pump bench yes; blocks bench no
   * - 9
     - The closed transistor loop over 2.5 us needs 0.3 to 0.4 million time points, near 9 to 17 minutes a
       corner.
     - degrades the CI margin
     - cost per point measured at tt and written in the README; two-run replacement above 30 minutes a corner
     - loop bench run time at tt
     - yes
   * - S1
     - At 1.89 V the outputs swing between 1.49 and 1.89 V, so a switch gate at common mode plus 1.1 V reaches
       2.79 V. An nfet_01v8_lvt with its bulk in the substrate then sees 2.79 V from gate to bulk, over the 1.98 V
       that any terminal pair may see, and ngspice does not flag it.
     - reliability, and a late layout change
     - the injection switch and its dummies sit in an isolated p-well inside a deep n-well tied to vdd, with the
       p-well biased near 1 V; the injection bench reports every terminal pair, bulk and well included
     - ``bench/injection.sp`` at tt, ss and ff
     - yes (largest pair 1.885 V at ff)
   * - S2
     - The power row reads the supply power of the transistor loop, where the logic draws nothing, so the IP can
       pass at 9.7 mW analog and take 10.2 mW with its 0.5 mW of logic.
     - misses the power row unseen
     - the loop bench adds a fixed 0.5 mW logic allowance to ``power_mw``; the flow bench must fail when the
       flow's power report exceeds that allowance
     - loop bench ``power_mw``; flow bench
     - loop yes; flow bench no (not built)

Review of the first transistor loop
-----------------------------------

The first closed loop was reviewed after it landed, from its netlists, the tt lock transient, a clean-clone CI
run, a shortened ss run changed one thing at a time, and a 15-sample mismatch run of the ring, converters and
output buffers at tt. Each finding is a failing case seen in simulation, numbered as in that review. The fixes
and covering runs below are what the project holds now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 16 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - 10
     - Spacing errors of 67, 110 and 88 degrees at 3 sigma over 15 samples at tt, and two samples where a
       converter stopped switching. The converter's push-pull stage of minimum devices sets nearly all of it.
     - misses the spacing rows
     - cml2cmos redesigned with an 8 um2 input pair, lvt followers, a second pair and a transimpedance inverter;
       every sample now switches, and the ring's node capacitors were removed to give back the larger input
       load. The spacing errors fell to about 21 to 29 degrees at 3 sigma, still far over 4 degrees, with the
       converters' rising-edge spread as the largest share.
     - quad bench, 30 mismatch samples at tt and nominal at every corner (``bench/quad.sp``)
     - yes; the spacing rows stay open
   * - 11
     - The ss loop could not finish: the deep n-well tied to vdd through a short resistor and to nothing else
       zigzagged under trap, at 16.5 Newton iterations a point and eight times tt's CPU.
     - blocks every loop row at ss
     - the deep n-well's junction to the substrate (diode_ps2dn, sized from the well as it will be drawn) is in
       ring_core, and the loop deck is solved with KLU; ss now runs at the cost of tt a point
     - the loop bench prints points, Newton iterations and ms a point at every corner
     - yes
   * - 12
     - The project's own runner loaded the kit's combined library, whose ss and ff keep nominal resistors and
       capacitors, so ``make loop`` disagreed with signoff and band presets read off a bench missed in the loop.
     - misses lock at the corners
     - every make target, quick check and bench runs through ``signoff sim``; the runner's own model path is
       gone; the loop takes band, trim and vctrl from the model fitted at its corner
     - ``make loop`` and ``signoff run`` run the same bench
     - yes
   * - 13
     - After injection started the divider offset crept by 0.23 ps a cycle with the early/late flop late on
       every cycle, and lock held by 0.27 ps against 5 ps.
     - lock_typical can fall with any change
     - a pump whose enable and boost leave its bias running (settled within 0.7% 50 ns after either changes);
       the trim comes from the model's calibration; the model traces the tail to its slowest closed-loop pole
       (0.65 MHz) and to a pulse 69 ps from the crossing at the preset code
     - charge_pump bench settling figures; loop bench ``drift_ps`` and ``late_fraction``
     - yes; see finding 13a
   * - 13a
     - In open-loop runs of the whole transistor deck at tt with injection on and the pump off, each pulse
       advanced the ring by about 8.5 ps whatever its place within 100 ps of the s1 crossing, where the
       injection bench gives a pull of 0.2 of the error. The injected loop then holds lock only through the
       pump, as in the first loop.
     - the injection does not lock the ring in the loop
     - much of the fixed kick was the solver's: at 50 points a cycle injection moved the free-running ring by
       940 ppm and at 200 points by 240 ppm, so the open-loop runs that set the short run's preset now run at
       its 200 points; the tt short run then follows the injected model within 18.8% (``signoff sim`` loop
       run on 7cb1585, schematic)
     - loop bench short run (``sign_ok``, ``step_error_pct``) and the step_agreement row
     - yes; met at tt, open at ss (222%, trim about two steps from the transistors' balance) and ff
   * - 14
     - Fallback acquisition from a 150 ps start swung past 250 ps both ways with a period near 0.5 us.
     - misses bw_fallback and step_agreement
     - the model puts the swing on the start at vhold together with the old pump's 300 to 500 ns bias start;
       the pump's bias now runs all the time
     - blocks bench bw_fb_mhz; loop bench settling run from a 150 ps phase error at the model's lock vctrl;
       acquisition from vhold in the model and in the settling runs of the CI run of 22a224b, on the same cells
       (``make loop-whole`` passes the loop bench's 60 minutes a run and has no result)
     - yes
   * - 15
     - pytest re-ran the block benches for 19 minutes and signoff waited 60 minutes on ss, 80 minutes in all.
     - the next landing can fail CI on time
     - quick checks run each block bench once, at tt, through ``signoff sim``; the loop is the two-run
       replacement at every corner
     - the clean-clone CI time in the README
     - yes
   * - 16
     - A quick check held the ring's range to 480 and 730 MHz, which the ring rows judge.
     - a second judge of one row
     - removed, with the quick check of the band overlap
     - none
     - n/a
   * - 17
     - Kvco spreads from about 75 MHz/V at ss to 145 MHz/V at ff, so the fallback bandwidth follows it.
     - misses bw_fallback at ff
     - not built; the model shows that a boosted pump current set from a measured Kvco keeps the fallback loop
       at 4.0 to 4.9 MHz
     - blocks bench ``bw_fb_mhz`` and ``bw_fb_mhz_kvco_pump_nN`` at every corner
     - the run exists; the row is open at ff
   * - 18
     - Drawing the ring can slow it more than its node capacitors give back, with power, Kvco and the
       bandwidths following.
     - misses rows after the drawing
     - the model refits from the benches at every run; figil_analog carries wire loads between blocks from a
       floorplan sketch, and the ring bench carries the same
     - ring, blocks and loop benches at every corner
     - yes for the schematic; the drawing is not made
   * - 19
     - The forced trim code had no source, and four codes flip both jitter and lock.
     - misses lock and period jitter
     - the model's calibration carries the fitted delays (pulse_gen, ref_pfd, the feedback path from the s1
       crossing to the divider's edge as the ring deck times it with the loop's loads, pump and flop offsets),
       and the loop takes its trim from it and prints the late fraction; the step error against the model
       still misses at tt and ff (step_agreement on the pending list)
     - blocks bench ``trim_n7``; loop bench ``trim`` and ``late_fraction``
     - yes
   * - 19a
     - A fault in the pump's N scaling moves no row, since every row is judged at N = 7.
     - the circuit fault would catch nothing
     - the planted fault removes one plate of C1, which moves bw_injection at N = 7
     - ``tests/faults/loop_filter_one_c1_plate.patch``, caught by the blocks bench
     - yes
   * - 20
     - The whole loop over 2.5 us at 200 steps a cycle took 23 to 27 minutes at tt, and over 60 minutes under
       load.
     - CI over its time
     - the loop bench runs the specification's two runs at every corner: the settling run with the oscillator
       stand-in fitted at the corner, and a short transistor run started in lock; the whole loop stays
       ``make loop-whole``
     - loop bench at every corner
     - yes
   * - 21
     - The quadrature budget had no margin.
     - misses the spacing rows
     - the budget is 4.0 ps root sum of squares with input pairs of at least 8 um2
     - quad bench
     - yes; the converter is far over its share
   * - 22
     - The fallback-only mode, a mode change by register, the crossings on the drawn ring and a review of the
       redesigned converter were not named.
     - parts of the specification untested
     - cocotb cases for the fallback-only mode and both mode changes; the review below
     - logic bench
     - yes; the crossings are not run

Review of the redesigned converter, pump and loop bench
-------------------------------------------------------

One reviewer read the specification, the plan and the changed parts (cml2cmos, charge_pump, ring_core,
figil_analog, the loop bench and its stand-ins) by reading and arithmetic, with the pulse generator's logs of a
sign-off run at the same commit, and showed six faults. None is fixed in this state of the design; each stays
open with the run that will show its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 16 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - R1
     - pulse_gen's strobe and ref_pfd replicas each drive a converter copy through a CML stage with 6.5 kohm
       loads, tuned for the first converter's 20 fF input. The 8 um2 pair puts about 55 fF there, so the strobe
       path lags by about 150 ps: the pulse generator bench gives a sample error of +148.5, +173.7 and +129.3 ps
       at tt, ss and ff, against -0.5 ps before. Calibration then balances with the pulse about 150 ps before
       the crossing.
     - misses period jitter and the spur at ff by arithmetic; lock at risk
     - give the replica stages the old time constant at the new load (about 2.2 kohm loads and 180 uA tails),
       and hold the sample error within half a trim step at every corner in a quick check
     - pulse_gen bench ``sample_error_ps``; loop bench ``dj_pp_ps`` and ``late_fraction``
     - fixed in the cell: the replica stages have 2.2 kohm loads (l = 2.13) and 180 uA tails (l = 5.6), and the
       pulse generator bench gives +18.9, +13.5 and +25.2 ps at tt, ss and ff against trim steps of 20.2,
       32.3 and 13.8 ps (the loop bench's fits in the clean-clone CI run of 62c67d8, schematic): 0.9, 0.4 and
       1.8 steps, so half a step is not reached; the quick check is not added. The tt short run of that CI
       run had the right count and sign, spur -62.1 dBc and 1.24 ps of period jitter
   * - R2
     - The short run's ``locked`` needs only the right count and a correction of the right sign, which the
       pump's proportional path gives alone: the run passes with the injection dead, as finding 13a shows it is.
     - a lock row can pass without injection
     - hold pump_en low for the first edges of the short run, run steps of both signs, and require a decay near
       the fitted injection strength
     - loop bench short run; step_agreement row
     - step_error_pct exists; the rest is not built
   * - R3
     - The settling run measures 0.4 us after injection starts, against the four tail time constants (1 us)
       that the model asks for, and the oscillator stand-in has no aligned push, so neither run sees the drift
       that a push of 4 to 9 ps a pulse would leave.
     - lock margin
     - move the jump to cycle 150 or later and give the stand-in the fitted aligned push
     - loop bench settling run
     - the jump is 1.1 us after injection starts (cycles 12 and 122 since the run starts from the model's
       lock vctrl); the aligned push is not built
   * - R4
     - The oscillator stand-in's differential slope at the crossing is 5.3 V/ns against about 1.8 V/ns on the
       ring, so the divider edge comes about 20 ps earlier than the fitted converter delay assumes.
     - lock margin
     - stand-in gain fitted from the ring bench's slope
     - loop bench settling run
     - not fixed
   * - R5
     - The quad bench has no wire loads between blocks, and identical loads hide routing skew; 8 fF of route
       difference between c0 and c2 costs about 4 degrees.
     - spacing margin
     - figil_analog's wire loads in the quad bench, a skewed case, and a matched-route rule for the converter
       outputs and phases
     - quad bench
     - not fixed
   * - R6
     - The ring corner table and the loop figures in the README were taken before the converter's redesign.
     - the record misleads
     - figures restated from this state's sign-off run
     - README
     - yes

Review of the self-calibrating loop
-----------------------------------

The loop with its logic and model was reviewed after a clean-clone CI run, with the cells read as netlists, the
quad bench's mismatch samples read edge by edge and figil_ctrl run under Icarus with planted mutants (findings
23 to 37), and the plan's changes after it were read once more (38 to 42). The last column gives the state of
the fix in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 18 12

   * - #
     - failing case
     - fix
     - covered by
     - state
   * - 23
     - Benches shared block deck logs through a cache under ``build/``, so a fault's rerun read the unfaulted
       design's logs.
     - no cache, lock or wait; each bench runs every deck that it fits or prints in its own folder
     - clean-clone CI with no ``deck_cache``; each fault's log lists its own ngspice runs
     - fixed
   * - 24
     - The block decks cost about 27 processor minutes a corner, so CI could not end on a 2-core machine.
     - each fit deck measures only what the fit and its quick check read; sweeps are ``*_sweep`` benches
     - ``.ci/run`` under ``/usr/bin/time -v``, recorded in the README
     - fixed
   * - 25
     - A failed ring band stored 0 MHz and passed range_low.
     - any failed, zero or missing band fails the ring bench and the fit
     - quick checks on a complete and a failed band table
     - fixed
   * - 26
     - Measures reused inside deck loops kept the previous pass's value.
     - each vector cleared before its measure; any failed measure not listed under ``* may fail:`` fails the run
     - the block decks at three corners
     - fixed
   * - 27
     - The converter's edge spread (20.8 ps one sigma) misses the spacing rows by five times.
     - one fully differential converter a stage with matched stages, delay at most 150 ps
     - quad bench
     - open
   * - 28
     - out_buffer's delay spread is 2.7 ps one sigma against 1.4 ps.
     - larger output devices
     - quad bench
     - open
   * - 29
     - Power has no room for the converter fix (pulse_gen 1.05 mW against 0.3 mW).
     - CMOS delay cells in pulse_gen, lighter dummies, gated hold buffer
     - loop bench ``power_mw``
     - open
   * - 30
     - The model's step response cancels every static term, so it cannot show the transistors' rest offset.
     - static terms in the model, compared in absolute picoseconds from the short run's preset
     - loop bench ``step_error_pct``
     - fixed in the model: PFD skew, pump offset at the lock vctrl in both modes and each code's own delay; the step comparison starts from the short run's preset in picoseconds (step_agreement result in ``signoff/pending``)
   * - 31
     - The injection strength is fitted where the loop does not run.
     - the injection bench drives the switch through pulse_gen's network at the searched band and vctrl
     - blocks bench ``beta`` beside the short run's decay
     - fixed: injection fitted through pulse_gen at the searched band and vctrl (beta 0.114, 0.081, 0.169 at tt, ss, ff), pulse_gen loaded with the ring's switch; the injected pump current was lowered to keep bw_injection
   * - 32
     - Calibration's tie-break and retry are never exercised.
     - exact codes and directed late counts in the logic bench
     - logic bench and its fault
     - fixed: exact codes, set late counts and a retry by register in the logic bench; the three mutants are caught
   * - 33
     - vctrl runs 0.47 V when the reference stops.
     - stop the pump within three divider edges of a missing reference edge
     - logic bench reference-stop case
     - fixed: the pump stops by the second divider edge; the reference-stop cases assert the bound and the relock
   * - 34
     - Releasing a forced trim keeps injection on; ``hold`` can glitch.
     - releasing a force calibrates again; hold and the force multiplexers from registers
     - logic bench directed cases
     - fixed: a changed forced code leaves injection and recalibrates or restarts; hold, band and trim from flops
   * - 35
     - The settling run replaces retime_ff by its input load.
     - keep the transistor flop, or list the stand-in
     - settling deck
     - listed: the stand-in flop stays in the settling run with its reason (``settling_retime_ff_stand_in``)
   * - 36
     - One expected failure covered the whole converter quick check; parts not built were missing from the
       pending list.
     - only delay and power are listed misses; every part not built is listed
     - ``tests/test_converters.py``; ``signoff/pending``
     - fixed
   * - 37
     - The transistor flop reads late at every strobe of the judged window at all three corners, so the
       figures are not judged after calibration.
     - judge the loop at the code that figil_ctrl's calibration reaches on transistors
     - loop bench ``late_fraction`` at the code and its neighbours
     - fixed in the loop bench: calibration read on the transistors in fallback lock, figures judged at that code; the model's miss is recorded under step_agreement
   * - 38
     - A reference-stop bound of 0.1 V cannot be met by a divider-clocked detector.
     - the bound is three divider periods' charge (0.19 V, 0.37 V in fallback)
     - logic bench
     - fixed (second divider edge)
   * - 39
     - The logic cannot calibrate inside either CI loop run.
     - the runs preload figil_ctrl's state from a bench wrapper
     - loop bench with d_cosim
     - fixed: bench/loop_ctrl.sv preloads figil_ctrl in the settling, short and whole runs
   * - 40
     - Later work allowed 60 minutes, which undoes the processor budget.
     - 200 processor minutes for every later work, with 15 kept for the extracted ring, 10 for the flow and 15
       for the noise benches
     - README's CI record
     - in force
   * - 41
     - Open runs place vctrl, not the loop's rest, so the late fraction there misplaces the trim.
     - read the late fraction in a closed loop, or with a vctrl placement error under 2 mV
     - loop bench
     - fixed: the late fraction is read in a fallback-locked transistor run with the pump on
   * - 42
     - A correction taken from the loop run it is compared with cannot fail.
     - corrections from block benches only
     - loop bench
     - in force: the model takes only block bench figures; the step comparison starts from the open-loop runs' measured ring frequency at the preset, which precede the short run

Review of the reference-loss detector, the lowered pump and the loop's logic
----------------------------------------------------------------------------

The change that brought the level-cleared reference-loss counts, the registered ``hold``, ``band`` and ``trim``,
the 100-cycle wait before calibration, the pump's injection-mode current of about 15 uA at tt, the model's
static terms and figil_ctrl in the loop decks through d_cosim was reviewed at fba6984. The review read
``rtl/figil_ctrl.sv``, ``bench/loop_ctrl.sv``, ``bench/loop.py``, ``bench/ctrl_gates.sp``,
``cells/charge_pump.spice``, ``model/``, ``doc/logic.rst``, ``doc/crossings.rst`` and ``signoff/pending``. It
ran the logic bench (``signoff sim signoff/figil.toml logic`` on fba6984: 48 cases, no failure, no unknown
output) and the model on the blocks bench's fits of the pump change (``signoff sim ... blocks`` at tt, ss and ff
on a2b5aa7, schematic). It read the waves of a tt loop run made from the main tree before fba6984 was committed,
which had the former injection-mode current of 25.2 uA and the same 45.6 uA in fallback (its calibration,
settling and short decks). It ran no ngspice deck of its own and no loop bench. Not read: ``bench/blocks.py``
beyond its lock-time call, ``bench/injection.sp``, ``bench/pulse_gen.sp``, ``crossings/``, the Python tests,
and the loop runs of fba6984 at the three corners, which had not finished.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 18 6

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 43
     - The calibration read on the transistors is taken while the fallback loop is still settling. In the tt
       calibration deck the divider offset runs from -35.9 ps to +9.3 ps and back to +5.6 ps over its 16
       cycles, still moving 0.6 to 1 ps a cycle at the end, and each code is read on two strobes. The logic reads
       after at least 100 cycles of fallback lock and 8 + 64 cycles a code. The reported code (5, against the
       model's 3) is a reading of the transient and not of the rest that the logic sees, and the miss recorded
       against the model is taken from it.
     - spur and jitter judged up to a code off; model misses recorded wrongly
     - preset the run at the fallback rest (vctrl and filter nodes from a settled fallback run) and start the
       reads only when the offset moves less than 1 ps over ten cycles; fail the run when it moves more than half
       a trim step across the reads
     - loop bench prints the offset drift at every code and the settled offset beside the model's
       ``rest_offset_fb``
     - partly fixed: the run starts 5 ps off and settles eight cycles before the reads; over the reads the offset moved 1.8 to 3.4 ps at tt, -2.3 to -3.6 ps at ff and 3.5 to 7.3 ps at ss (loop bench on 5b83983); the drift gate is not built
   * - 44
     - The model's static terms miss the loop's rest by about 10 ps at tt. The settling run of the same tt run
       rests at -2.3 ps (flat over its last 20 cycles, injection on), where the model's PFD skew (7.7 ps) and
       pump offset (5.0 ps, 4.4 ps boosted, at 0.785 V) give -12.1 to -12.7 ps; the calibration deck passes +5.6 ps while
       the model's fallback rest is -12.1 ps. Half a trim step at tt, it moves the predicted code and the short
       run's absolute comparison. The skew comes from ``pfd.sp``'s own drive and loads and the offset from a
       pump whose vctrl is held through 10 ohm.
     - step_agreement and the model's trim prediction
     - take the skew with ref_pfd from pulse_gen and fb from the divider as in place, and the offset into the
       released filter; print the loop's rest beside the model's sum at every corner
     - loop bench settling rest against ``rest_offset_inj``, within 3 ps
     - open
   * - 45
     - The logic bench's fitted tables (``tests/cases/fit_*.json``) come from the blocks bench on 7d7d5d0, before
       the pump change. They hold 25.2 uA in injection at tt (20.1 at ss, 31.5 at ff) against the 15.1 uA
       (11.9, 19.0) that the pump now gives, injection shares of 0.155 to 0.228 at tt against 0.084 to 0.143,
       and no static terms. The exact codes, the reference-stop bound (0.098 V with injection at tt) and the
       relock times are checked against a plant that no longer exists.
     - the logic's verification misses its plant
     - regenerate the tables from the blocks bench of the landing commit, and a test that fails when a table's
       pump currents or injection shares differ from the tt block benches by more than 5%
     - logic bench on the new tables
     - fixed: tables refit from the blocks bench on ec3dbf8
   * - 46
     - Injection returns without a settle after any relock. After a lost lock or a stopped reference the
       calibration is kept, and FALLBACK enables injection one cycle after the 32nd agreeing cycle; the 100-cycle
       wait applies only before a calibration. In the model on the pump change's fits (fallback acquisition
       from vctrl 0 to 0.1 V low and start errors of 0.5 to 4 ns) the phase error at that cycle reaches -18 ps at
       tt, -26 ps at ff and -73 ps at ss, outside the injection bench's range of +-50 ps, beyond which the model
       holds beta and keeps pulling. A pulse more than about 100 ps after the crossing pushes the ring on toward
       the next one, and the transistor fallback acquisition swung by 250 ps (finding 14).
     - slip or false lock at every relock with injection; not visible in the model
     - count the settle before every start of injection, forced or calibrated; fit the injection over +-150 ps
       of error and carry that table in the model
     - logic bench relock cases assert the phase error at the rise of ``inj_en`` within the fitted range
     - open
   * - 47
     - A reference stopped low during band search is not seen, since ``hold_q`` holds the low count clear. The
       count window spans the stop: ``window_req`` stays high in the stopped domain and ``edge_count`` runs on
       (to 255 after 2.5 us), so the trial bit is rejected, and a stop of 100 ns already adds about ten
       counts. The search can then keep a band out of reach, and WAIT times out after 1000 cycles before a new
       search. From the reference's return that is up to 2.9 + 10 + 11.1 us at ff (lock time from the blocks
       bench on a2b5aa7), 24 us against the 25 us in which lock must return.
     - relock at the 25 us bound; search result corrupted
     - keep the low count armed during the search with a limit of three edges (three edges need a divider
       period under 2.5 ns, and band 15 at N = 5 tops out at 3.9 ns at ff), so that restart starts the search
       again
     - cocotb case stopping the reference low inside a count window on the ff table, relock within 25 us
     - open
   * - 48
     - A forced band whose divider runs faster than 200 MHz fires the low count at every cycle once ``hold_q``
       falls (band 15 at N = 5 runs at 1189 MHz at vhold in the ff fit, 238 MHz at the divider). Each restart
       clears ``wait_count``, so the timeout never comes and no range failure is set: the IP sits with
       ``pump_en`` low and lock low until the register is written again.
     - lock-up without a status flag under a forced code
     - a three-edge low limit whenever lock is low, two edges only while locked (which still bounds the
       reference-stop charge)
     - cocotb case forcing band 15 at N = 5 on the ff table
     - open
   * - 49
     - The band pins now follow the search a cycle late (``band_drive``), while the settle count restarts at
       the cycle that ``band_q`` changes, so the count window opens 7 cycles after the pins change (plus the
       fb-domain synchroniser) against the plan's 8. vhold, which the replica sets for the band, settles in 89.2
       ns at tt and 163.3 ns at ss from the top (``budget:vhold_settling``); its settling after a band step is not
       measured.
     - a count off near band edges
     - start the settle count when ``band_drive`` changes, or size it from a measured band step
     - replica_bias bench with a band step; logic bench asserting 8 cycles from the band pins to the window
     - open
   * - 50
     - The injection strength fitted through pulse_gen's network, 0.114 at tt, 0.081 at ss and 0.169 at ff,
       puts the injection corner (beta f_ref / 2 pi) at 1.8, 1.3 and 2.7 MHz against the plan's 3 MHz at 0.2.
       With the ring at -95 dBc/Hz at 1 MHz, the unsuppressed ring noise above the corner grows from 3.2 ps to
       4.3 ps rms at tt (arithmetic on a 1/f^2 slope), and at ss the corner sits near the 0.86 MHz tracking
       bandwidth, where the plan's loop-gain formula no longer holds.
     - random-jitter margin; stretch row out of reach
     - restate the noise and injection budgets with the fitted beta at each corner; the noise estimate takes
       beta from the fit
     - blocks bench ``rj_inj_ps`` once built
     - open
   * - 51
     - Calibration leaves the pulse a flop offset off the crossing. The blocks bench on a2b5aa7 prints the
       crossing 21.9, 39.8 and 21.5 ps after the pulse at the calibrated code (flop offsets 13.0, 5.8 and 21.0
       ps), which kicks the ring by beta e / (1 - beta) = 2.8, 3.5 and 4.4 ps at every reference edge, over the 3
       ps line of the period-jitter budget at ss and ff, and more than half a trim step at ff (6.9 ps).
     - period-jitter and spur margin
     - take the flop's offset out of the strobe (an offset in the strobe replica), or budget it
     - loop bench ``dj_pp_ps`` at the calibrated code beside the model's misalignment
     - open
   * - 52
     - The short run on transistors did not start. In the tt run its deck failed gmin and source stepping and
       gave up after 1018 processor seconds with no time point, while the open-loop and calibration decks of the
       same netlist ran. The short deck differs from them by the d_cosim instance with its preload. Without it
       spur, period jitter, power, no_runt and step_agreement have no figure.
     - blocks the loop rows
     - find the part that breaks the operating point by running the short deck with the logic's pins from
       sources; cap the run's processor time so a failed start costs minutes
     - loop bench short run at three corners with points above zero
     - fixed: the logic's inputs are held low through the operating point, and the short run ran on 5b83983
   * - 53
     - The resized pump lands without its crossings: ``make crossings`` ran on eb095fd, before the units were
       lengthened to L = 5.25 um. The new offset table at ss is not monotonic in vctrl (12.3, -0.4, 4.5 and 19.3
       ps at 0.5, 0.65, 0.85 and 1.1 V), and the model interpolates it linearly at a lock vctrl of 0.62 V. The
       pump bench measures only N = 7, so the offsets at N = 5 and 6, with 5/7 and 6/7 of the current, are not
       known.
     - static-term error at ss and at N = 5 and 6
     - rerun the crossings on the pump, add vctrl levels around the lock vctrl at each corner, and measure the
       offset at N = 5
     - make crossings; charge_pump bench
     - open

Review of the drawn ring_core
-----------------------------

The change from 3a0c131 to 40e6bcf was read in ``cells/ring_core.spice``, ``layout/ring_core.py`` (in full),
``signoff/figil.toml``, ``signoff/ring_core.toml``, ``crossings/figil.toml``, the two new fault patches, the
Makefile, ``.ci/run``, the notes added to ``doc/failures.rst``, and ``bench/loop.py`` where its short run is placed.
Beside the change the review read ``cells/replica_bias.spice``, ``cells/figil_analog.spice``, the lines of
``cells/pulse_gen.spice`` on inj, ``bench/injection.sp``, ``bench/injection_sweep.sp``, the head of
``bench/ring.sp``, ``tests/test_oscillator.py``, ``tests/cases/fit_*.json`` and ``model/analysis.py``. In a scratch
clone of 40e6bcf it ran ``make gds`` and ``signoff extract signoff/ring_core.toml ring_core``, the same with
``tests/faults/ring_core_floating_finger.patch`` applied, Magic's antenna check with the kit's rules on the drawn
GDS, ``signoff sim signoff/ring_core.toml ring --corner tt`` on the extraction and on the schematic (both decks then
timed in ngspice one after the other), and an operating point of the extracted ring with the probes of
``bench/injection_sweep.sp``. It ran the model's band search and bandwidths and the logic bench's reset-to-lock
cases on the fits that ``signoff run signoff/figil.toml`` on f4f0477 (the design of 40e6bcf) wrote for its loop
bench at tt, ss and ff with the drawn ring extracted, and on the logic bench's own tables. It read the ring bench
logs of that run and of the runs that re-sized the ring (extracted), the loop runs on 44e0f79 (schematic) and the
runs behind ``tests/faults/replica_bias_fine_mirror_half.patch`` (schematic). It ran no loop, quad, blocks or
crossing bench and no ngspice deck longer than a minute, and that sign-off run had not finished its loop and quad
benches. ``rtl/``, the rest of ``bench/loop.py``, ``bench/quad.sp``, ``crossings/run.py`` and the Python tests other
than the ring quick checks were not read. Several of the cases looked for do not arise. Against the replica's 12
units the ring's 13 keep the load-to-tail ratio of every finger group (0.42), and the extracted swings at tt (0.330
to 0.413 V) follow the schematic's (0.339 to 0.420 V), so the common mode, the converters' input and the pulse's
overdrive are unchanged. Weighted by the outputs' phases, the extracted coupling loads s0p and s3p with 43.9 fF and
the other six with 43.0 fF, about 0.25 ps on a spacing. The floating-finger patch fails LVS for its own reason (each
stage's tail net splits in two, eight unmatched nets), and on the drawn ring's band steps (up to 40.7 MHz at tt) a
halved Kvco still leaves a negative overlap. The short run's first edge and its 20 ns vctrl move were set on the
schematic ring, and the bench stops on a missed preset rather than passing, so they are not listed.

The main line first took the drawing at the ring's former sizes, with the channel's tracks narrowed to 0.16 um
(37.5 to 37.7 fF an output, range_high_drawn 730.8 MHz at ss, extracted), and kept the ideal wire and well loads
in the schematic until the extraction ran in figil's benches. It now carries the re-sized ring, the wider switch
and the extraction in every bench of both configurations, through the merged netlist of the review below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 18 6

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 54
     - The drawn ring's node load cuts the injection strength by about 30%. The injection bench, driving the
       extracted ring through pulse_gen's network, fits beta of 0.080, 0.057 and 0.117 at tt, ss and ff, against
       0.114, 0.081 and 0.169 on the schematic (loop bench fits of the sign-off run of f4f0477, extracted, and the
       loop runs on 44e0f79, schematic). The injected loop's gain follows (1 - beta) / beta, so the model on those
       fits gives a tracking bandwidth of 1.30, 1.00 and 1.53 MHz at N = 7, over the row's 1.4 MHz at ff, with g
       at 0.81, 0.86 and 0.67 where the plan wants it well below 1. The injection corner (beta f_ref / 2 pi) falls
       to 1.28, 0.91 and 1.85 MHz, at or under the tracking bandwidth at tt and ss.
     - misses bw_injection at ff, which the pending list does not hold
     - set the injection-mode pump current for the fitted beta (in the same model 0.8 of today's current, about
       12.1 uA at tt, gives 1.06, 0.82 and 1.23 MHz), then restate the reference-stop bound and the noise budget
       of finding 50 with the new beta
     - blocks bench ``bw_inj_mhz`` at three corners on the extracted ring; the short run's decay beside beta
     - fixed: with the drawn inj net in the pulse_gen decks and pulse_gen's coupling at 63 fF, the 0.5 um switch gives beta 0.101, 0.070 and 0.148 and bw_inj 1.11, 0.89 and 1.25 MHz (blocks bench through ``signoff sim`` at each corner, extracted), with the pump unchanged (finding 68)
   * - 55
     - At ss vhold sits only about 2.5 MHz above the bottom of each band on the drawn ring, and band 8 runs at
       505.6 MHz at vhold and 503.1 MHz at 0.45 V (ring bench, extracted). At N = 5 its count over 64 cycles is
       64.7, so it reads 64 or 65 with the divider's phase. A reading of 64 keeps band 8, which cannot run at
       500 MHz (``lock_vctrl`` asks for 0.409 V on the ss fit of the sign-off run of f4f0477). The logic bench's
       reset-to-lock case on that fit read 65 and locked in band 7 in 8.15 us. A reading of 64 costs the
       1000-cycle wait and a new search, about 21 us from reset, and a second one passes 25 us. On the schematic
       the search kept band 7 at 0.486 V (logic bench table
       from ec3dbf8).
     - lock at N = 5 at ss can pass 25 us, by the divider's phase
     - keep a band only when its count is at most 63, which the 29.9 MHz overlap at ss covers against a count of
       7.8 MHz at N = 5, or hold vhold one count above the bottom at ss (``budget:vhold_count``)
     - cocotb search case on the drawn ring's ss table at N = 5 with band 8 read as 64 and as 65, lock within
       25 us
     - fixed with finding 80: a band is kept only when its count reads below 64
   * - 56
     - The drawn ring's Kvco is 72.1 to 76.9 MHz/V at ss and 113.1 to 124.2 MHz/V at ff (ring bench, extracted),
       against 90 to 110 in the plan and 73.0 to 83.2 at ss on the schematic (``budget:kvco``). The model on the
       ss fit of the sign-off run of f4f0477 gives a fallback bandwidth of 2.90, 2.91 and 2.95 MHz at N = 5, 6
       and 7, 0.10 MHz above the row's floor of 2.8 MHz, where the schematic gave 3.01 to 3.15 MHz.
     - bw_fallback margin at ss
     - index the fallback pump current by the measured Kvco, which the model already offers. On the same fits
       it gives 3.69 to 3.82 MHz at ss, 4.08 to 4.17 at tt and 4.43 to 4.48 at ff
     - blocks bench ``bw_fb_mhz`` and ``bw_fb_mhz_kvco_pump_nN`` at every corner
     - open
   * - 57
     - The ring quick check lists band 0's swing under 0.35 V as its one miss, but the expected failure sits on
       ``swing_min_v``, the smallest swing of all bands. On the drawn ring at tt bands 0, 1, 8 and 2 swing 0.330,
       0.340, 0.341 and 0.348 V (ring bench, extracted), so four bands are under the bound and a fifth would go
       unseen. ``tests:ring_swing_band0`` still gives band 0's schematic 0.340 V.
     - a listed miss hides others
     - check each band's swing with band 0 alone as the listed miss, or restate the bound from the converters'
       input range
     - ``tests/test_oscillator.py`` on the extracted ring at tt
     - open
   * - 58
     - The logic bench's tables (``tests/cases/fit_*.json``) come from the blocks bench on ec3dbf8, on the
       schematic ring. Against the fits on the drawn ring they hold beta of 0.114, 0.081 and 0.169 for 0.080,
       0.057 and 0.117, band 13 at N = 7 at ss where the search now ends in the top band 15, and no band that the
       search keeps out of reach (finding 55). The exact codes, the reference-stop bound and the relock times are
       checked against a plant that the sign-off no longer simulates, and the test that finding 45 asked for,
       failing on tables more than 5% off the block benches, is not built.
     - the logic's verification misses its plant
     - refit the tables from the blocks bench of the landing commit and add that test
     - logic bench on the new tables
     - partly fixed: the tables were regenerated from the blocks bench of ea83aba, and the 5% test is not built
   * - 59
     - The gates of the injection switch and of its dummies touch no diffusion anywhere in the IP (inj meets only
       pulse_gen's XCc and XRi, rest only the bias resistors and XCr). Magic's antenna check with the kit's rules
       on the drawn ring gives a ratio of 748 on met3 for inj (its 28.7 um riser down to the port) and 473 on
       met4 for rest, against 400, on gates of 0.075 and 0.225 um2. signoff does not check antennas, and the
       top-level route and pulse_gen's plate add to inj.
     - yield, and the threshold of the switch that sets beta
     - a kit diode on inj and on rest beside the island, drawn so that it is extracted (an n+ diode to the
       substrate stays reverse biased from the rest level to the 2.8 V peak), with its capacitance in the pulse
       generator bench's load
     - Magic's antenna check on ring_core with no violation, run beside ``make gds``
     - open
   * - 60
     - Each stage's whole tail current leaves the pair's source strap through one via2 cut (0.2 by 0.2 um at
       x = 6.0, y = 32.6 um in ``ring_stage``) into a 0.33 um met3 riser, and the main tail's share enters its
       strap through one more. The ring draws 1.93 mA at 700 MHz at tt, 0.48 mA a stage, and band 15 at vhold
       draws 2.43, 2.06 and 2.99 mA at tt, ss and ff (ring bench, extracted), 0.52 to 0.75 mA a stage, more at
       1.25 V. The kit's technology LEF allows 0.48 mA a via2 cut at a junction temperature of 90 C, and ss runs
       at 125 C.
     - reliability
     - at least three via2 cuts, or a row of them along the strap, at every tail drop and at the pair's drains,
       sized for band 15 at 1.25 V and 125 C
     - a current-density check on the tail and drain vias of the extracted ring
     - open
   * - 61
     - Two systematic spacing terms of the drawing reach no bench. The pair is drawn with XMa's eight fingers on
       the left and XMb's on the right, 4.72 um apart centroid to centroid, in the same orientation in all four
       stages, so a threshold gradient G gives every stage the offset 4.72 G. An equal offset Vos in every stage
       moves the 0-90 spacing by +2 Vos / slope and the 180-270 spacing by -2 Vos / slope, so at the ring's
       1.8 V/ns a gradient of 0.38 mV/um takes the whole half degree (1.98 ps) kept for systematic error. The
       eight outputs leave as labels at the channel's left end, 18 um of 0.2 um met2 from s0p's driver and 42 um
       from s2p's, 15 ohm more at 0.125 ohm a square, about 0.6 ps (0.15 degree) on 0-90 into the 40 fF of
       converter input that the plan gives, which the C-only extraction cannot show. figil_analog's floorplan
       puts the converters along two sides.
     - spacing margin
     - interdigitate the pair (ABBA) or mirror it in alternate stages, tap each output for its converters at its
       own stage, and extract once with ``parasitics = "rc"``
     - quad bench nominal on an RC extraction, and the skewed case of R5
     - open
   * - 62
     - ``bench/injection_sweep.sp`` reads the switch's gds and cgg as ``@m.xring.xmi1...``, a name that Magic's
       extraction does not keep. An operating point of the extracted ring answers "no such device" for it and
       gives the same switch as x239. Every figil bench now simulates the extraction, so the switch-resistance
       sweep that finding 1 names as its cover cannot measure.
     - a covering bench cannot run
     - measure the switch from its terminals, or give the sweep a copy of the switch as ``bench/pulse_gen.sp``
       does
     - ``make sweep-injection_sweep`` at tt on the drawn ring
     - fixed: measured from the terminals (``doc/failures.rst``, Switch probe lost in the extraction)
   * - 63
     - The simulated ring has no junction on its wells. The extraction ties dnw to vdd through XRd alone with
       27.5 fF of wiring, and pwell has 31.9 fF of wiring beside XCw, while the p-well's junction to the deep
       n-well (about 10 fF at 0.8 V, by the cell's own comment) and the deep n-well's to the substrate (88 um2,
       the former Xds) are in no netlist that a bench simulates. Coupling from the substrate and the supply into
       the switch's body, a line of the period-jitter budget, has no path in any run. The ss open-loop runs of
       the sign-off run of f4f0477 took 162.0 and 193.3 processor s against 183.9 and 212.2 s at tt for the same
       9874 points, so ss is not stiffer without the diode, but finding 11 still gives the ps2dn diode in
       ring_core as its fix, and the quad entry of ``signoff/figil.toml`` credits the well junction's capacitance
       for its run time.
     - model fidelity, and the record misleads
     - carry both junctions into the simulated ring (for example a netlist of the project's own under signoff's
       ``extracted`` key), or record one injection bench run with them added that shows beta unchanged, and
       restate finding 11 and the quad comment
     - injection bench with and without the two junctions
     - open
   * - 64
     - The extracted ring costs about 1.45 times the schematic's processor time a point. The ring_core
       configuration's ring deck at tt took 20.1 against 14.0 processor s in ngspice for the same 1381 points,
       and the loop bench's decks in the sign-off run of f4f0477 took 122.2 against 69.1 s (ring sweep), 92.2
       against 59.7 s (injection), 183.9 against 117.8 s and 212.2 against 150.0 s (open-loop runs) at nearly the
       point counts of the loop runs on 44e0f79. The extraction holds 308 transistors where the schematic has 128
       (every finger is its own device) and 675 capacitors. The loop bench's decks that hold the ring took
       1717 processor s at tt on 44e0f79, so the drawn ring adds about 39 processor minutes over three corners
       from that bench alone, before the quad, blocks and ring benches and the faults' reruns, against the 22
       minutes left under 200 (``budget:ci_processor``) and the 15 kept for the extracted ring. Both runs shared
       the machine with other runs, so the ratios are approximate.
     - CI over its processor budget on a 2-core machine
     - measure the clean-clone ``.ci/run`` on the drawn ring under ``/usr/bin/time -v`` and cut the loop bench's
       transistor runs (the calibration read's codes or one placing run) until the whole run is under 200
       processor minutes
     - the clean-clone CI time in the README
     - fixed by the merged extraction (``layout/merge_fingers.py``): figil's ring bench at tt in 72.7 against 109.6 processor s, see the README's CI time
   * - 65
     - The README's results and the pending list describe a ring that the sign-off no longer simulates. The
       README gives 362, 291 and 444 MHz, 1026, 812 and 1274 MHz and 37.9, 28.4 and 42.7 MHz for the range rows,
       beta of 0.114, 0.081 and 0.169 and bands 8, 13 and 5 from the schematic ring with 48 um tails, where the
       drawn ring gives 360.5, 288.8 and 447.1, 948.9, 749.8 and 1183.8 and 36.8, 29.9 and 40.8 MHz, beta of
       0.080, 0.057 and 0.117 and bands 9, 15 and 5 (ring bench and loop bench fits, extracted). Its 8.48 mW at
       tt is the schematic's, and the drawn ring needs about 0.2 mA (0.35 mW) more at 700 MHz (1.93 mA against
       about 1.73 mA, interpolated in the band currents of the ring bench on the branch's schematic without its
       wire loads, run outside CI). ``budget:range_n5_ff`` no longer holds (band 0 starts at 447.1 MHz at ff
       and N = 5 reaches band 1 at 0.575 V), the changed stage current that ``budget:ring_band_shift`` waits for
       has come, and ``budget:kvco``, ``budget:vhold_count``, ``budget:vhold_corners``, ``budget:ring_spacing_sigma``,
       ``tests:ring_swing_band0`` and the ring's crossing rows quote the schematic. Findings 18 and 22 still say
       that the drawing is not made and its crossings are not run. The area (5456.2 um2) and the outputs' wiring
       (38.9 to 39.0 fF) appear only in a failure note.
     - the record misleads
     - restate the README's results from a sign-off run on the drawing with each figure marked extracted or
       schematic, give area and wiring, drop ``budget:range_n5_ff`` and ``budget:ring_band_shift``, and restate
       the other rows and findings 18 and 22
     - README and ``signoff/pending`` read against the next clean-clone run
     - open


Review of the extraction in figil's benches
-------------------------------------------

The change that puts the drawn ring into every bench of both configurations was read as the merge of the re-sizing
trials into 57b2f9f, staged and unstaged: ``layout/merge_fingers.py`` with its test and case, the Makefile and
``.ci/run``, the three configurations and ``signoff/pending``, ``cells/ring_core.spice``, the inj lines of
``cells/pulse_gen.spice`` and ``cells/figil_analog.spice``, ``bench/injection.sp``, ``bench/injection_sweep.sp``,
``bench/pulse_gen.sp``, ``bench/pulse_gen_sweep.sp``, ``replace_cells`` and the deck options of
``bench/loop.py``, the ring and pulse generator quick checks, ``doc/failures.rst`` on the drawn ring, findings 50 to
65 and the README, with signoff's help and its handling of a project's netlist. The review compared Magic's and
the merged netlist device by device and net by net, reran the ring_core deck at tt and ss on both, tested nf
binning in plain and hsa ngspice, and checked the injection sweep's terminal method against a known resistor and a
switch alone, each in under a minute of one core. It ran no loop, quad, blocks, crossing or sweep bench, and did
not read ``layout/ring_core.py`` beyond the change, ``rtl/``, ``model/``, ``bench/blocks.py``, ``bench/ring.py`` or
``bench/quad.sp``. The merge itself was found sound: per-net diffusion areas and perimeters and the total width of
each device agree with Magic's netlist exactly, no two schematic devices are joined, the probed nodes all exist
after extraction, the layout fault is caught by LVS with a valid ``make layout`` build, and every finger group keeps
the replica's load-to-tail ratio of 0.42.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 18 6

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 66
     - The pending list kept the rows of the unsigned drawing, and ``ring_core:spec:range_high_drawn``, now met at
       752.5 MHz at ss, made the ring_core run end SIGNOFF FAIL with every check passed.
     - CI fails
     - drop the three rows of the drawing and restate the one on the crossings
     - ``signoff run signoff/ring_core.toml``
     - fixed
   * - 67
     - Part of the change was unstaged or untracked, so a commit of the index would leave ``make gds`` without
       ``layout/merge_fingers.py`` in a clean clone.
     - CI fails
     - commit the whole change and run ``.ci/run`` in a clean clone of it
     - the clean-clone CI run in the README
     - fixed
   * - 68
     - The pulse_gen decks copy the switch but not the 3.45 fF that the extraction puts on inj inside the ring, and
       ``bench/pulse_gen_sweep.sp`` lacked the 6 fF wire too. The pulse on the drawn ring peaked near 2.56 V at tt,
       under the quick check's 2.6 V, which passed on the copy.
     - a block check misses its load
     - both decks carry the drawn net's 3.45 fF and the wire, and pulse_gen's coupling is 63 fF, which restores
       2.636 V at tt, with the switch back at 0.5 um to keep the tracking bandwidth inside its row
     - pulse_gen and blocks benches at each corner (``doc/failures.rst``, Injection weak on the drawn ring)
     - fixed
   * - 69
     - The README said the drawing was not signed off and gave the schematic's results, and called the simulated
       netlist Magic's where both configurations simulate the merged one.
     - the record misleads
     - restate the README from the clean-clone run of the drawn ring
     - README against that run
     - fixed
   * - 70
     - Findings 54, 62 and 64 stood open although the change answers them, and the switch's comment gave a beta of
       0.2 against fits of 0.07 to 0.15.
     - the record misleads
     - restate their states and the comment
     - this table
     - fixed
   * - 71
     - No simulated netlist carries the p-well's junction to the deep n-well or the deep n-well's to the
       substrate, which finding 11 gave as its cure, and the quad entry credited the junction for its run time
       (finding 63).
     - model fidelity
     - bring the wells out and place the junctions where LVS and the benches both see them, or record an injection
       and an ss loop deck with them added by hand
     - injection bench with and without the junctions
     - open; the quad comment is restated
   * - 72
     - ``gds`` rebuilt the drawing every time and the merged netlist was written in place, so two make runs outside
       CI could rewrite the netlist while another read it, and an interrupted merge left a target up to date.
     - a stale or partial netlist outside CI
     - the drawing, Magic's netlist and the merged one are file targets, and the merge writes a partial file and
       renames it
     - ``make -n gds`` on a built tree does nothing
     - fixed
   * - 73
     - The drawn-ring figures in the failure notes came from runs on Magic's own netlist, and the claim that the
       merge keeps the model bin holds only in signoff's hsa mode (a 40 um nf = 8 device bins as 7 um and over in
       plain ngspice and carries 1.8% more current).
     - the record misleads
     - name the netlist of each figure, and say in the merge script that the bin follows the finger under hsa
     - ``doc/failures.rst`` and the README against the clean-clone run
     - fixed
   * - 74
     - No CI time was measured on the drawn ring, and ``.option srcsteps=0`` was justified on schematic runs alone.
     - CI over its budget unseen
     - time the clean-clone ``.ci/run`` of the landing commit and restate ``budget:ci_processor``
     - the README's CI time
     - fixed: the clean-clone CI run of dc12fc1 took 159.4 processor minutes and 36.7 minutes of wall time, with the injected runs at ss and ff starting without source stepping and every row met before still met
   * - 75
     - The schematic's finger counts differ from the drawing's (the main tail nf = 4 against six drawn stripes, the
       main loads and the band 2 and band 3 fingers likewise), so a ``--schematic`` run bins and sizes the
       diffusions otherwise than the extraction.
     - model fidelity of schematic runs
     - give each schematic device the drawn nf and widths
     - LVS, and the ring bench with ``--schematic`` against the extraction
     - open


Third review: the drawn ring, calibration on transistors, and the CI run of 042eddc
-----------------------------------------------------------------------------------

A clean-clone ``.ci/run`` of 042eddc was repeated on another machine of this kind, and four readers went over the
loop, the logic and model, the drawing, and the record. 24 planted slips were run against the logic bench. The run
took 325 processor minutes and 85.5 minutes of wall time where the same commit had taken 159 and 36.7, and gave
every loop figure of the README again. The last column gives the state at the commit that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 18 6

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 76
     - At the calibrated code the injection alone holds the divider at -45.1, -52.3 and -20.3 ps (tt, ss, ff)
       while the fallback loop rests near +2 ps, so the pulse sits 1.6 to 2.3 trim steps off the crossing. The
       early/late flop compares the s1 converter's output with a strobe through a converter copy.
     - the injection lands at the wrong place
     - a clocked comparator on s1p and s1n, fired by the pulse's own trimmed edge
     - ``pulse_offset_ps`` in the loop bench within half a trim step
     - open: the comparators tried for it slowed the ring or set it back at every strobe (review of the
       comparator on s1, and doc/failures.rst); the offset is -46.6, -58.4 and -21.4 ps at tt, ss and ff in the
       clean-clone CI run of 1ae6d0c
   * - 77
     - Strobe and data pass through separate converters of 14.5 to 25 ps sigma, so under mismatch calibration
       could miss by 60 to 94 ps at 3 sigma, which no run has simulated.
     - spur and period jitter over mismatch unknown
     - the comparator of 76 with an input pair of at least 4 um2
     - mismatch run of the calibration path, 30 samples at tt
     - open, with 76: with the flop, ``make calibration-mismatch`` on 6615944 puts the pulse centre at -79.0 to
       +29.3 ps from the crossing at 3 sigma over 28 samples, 2.7 trim steps (doc/calibration.rst)
   * - 78
     - The short run passes with the injection dead: the model with injection off moves toward zero from the
       same offsets and shrinks in ten cycles.
     - lock on transistors does not show the injection
     - pump off for the short run's first three edges, each move checked against beta
     - a quick check on the model's dead-injection trajectory (pending ``lock_without_injection``)
     - fixed: the pump is off over three edges and ``pull_ok`` is in ``locked``; worst ratios 1.27, 1.43 and
       1.40 at tt, ss and ff in the clean-clone CI run of 1ae6d0c, and the dead case fails its quick check
   * - 79
     - step_agreement misses because the two sides rest far apart, not because their dynamics differ.
     - a model row missed for a calibration cause
     - centre the pulse and measure each static term where it acts
     - step_error_pct with both rests at three corners
     - open: both sides' rests are printed beside ``step_error_pct``
   * - 80
     - At ss vhold sits 0.22 of a count above the bottom of the fine range. At N = 5 band 8 counts 64.7, is kept
       on a read of 64 and cannot run at 500 MHz, so a second search follows and lock takes 21.1 us.
     - lock time set by the divider's phase
     - band search keeps a band only when its count reads below 64, so its true count lies below the target and
       vctrl only rises from vhold. The target can then lie a band spacing and a count above the band at vhold,
       which the fine range covers at every corner and N (``test_fine_range_covers_every_searchable_band`` on
       the fits of ea83aba)
     - lock time at N = 5, 6, 7 of 9.51, 9.03, 8.92 us (tt), 8.13, 8.00, 8.11 us (ss) and 11.03, 10.95,
       10.42 us (ff), one search each (blocks bench in the clean-clone CI run of 746a7f3, model); cases
       ``count_above_target_*`` and ``count_below_target_*``
     - fixed
   * - 81
     - One via cut carries each stage's tail current and each output drop, and the supply enters on one narrow
       met3 riser with single via3 cuts.
     - an electromigration open stops the oscillator
     - cut arrays and strap widths from each path's current at ff and 125 C
     - a quick check that counts cuts in the GDS against each path's current
     - open
   * - 82
     - inj fails the antenna rule (ratio 708 against 400) with no diffusion on the net.
     - plasma damage moves the switch's threshold
     - antenna diodes on inj and rest
     - Magic's antenna check in ``make gds``
     - open
   * - 83
     - The deep n-well is tied only through XRd, a 0.48 kohm resistor.
     - a weak isolation tie
     - tie the well to vdd in metal and remove XRd
     - LVS and the ring bench
     - open
   * - 84
     - The record claims more than its runs show (power at every corner, the lock row's parts, older pending
       figures, the logic results, the DRC rule sets, missing README rows, lenient listed misses, wall-clock
       kills, a hard-coded plot label).
     - a designer is misled
     - restate each claim from its run
     - the list closed item by item
     - open, except that ``doc/logic.rst`` now gives a run of the present tree, the logic bench's runner
       fails when fewer cases ran than its module declares, and the wall-clock kills in ``figil/spice.py`` and
       ``bench/blocks.py`` are gone, leaving a stuck run to signoff's ``minutes``
   * - 85
     - The loop bench at ff is CI's critical path, about 65 minutes of wall time on the slower machine.
     - CI can miss its limit on a slow machine
     - one calibration run, shared placement runs, fit decks of about 60 processor seconds
     - the loop bench's processor seconds a run in the README
     - open: one calibration run at every corner, and the placing runs only at the calibrated code beside the
       settling run, with the loop bench at 2343 to 2663 processor s a corner and 33.7 minutes at ff in the
       clean-clone CI run of 6615944
   * - 86
     - With ``calibrated`` or ``band_valid`` left out of reset the reset test reported no unknown, because Icarus
       takes the else branch of ``if (x)``.
     - an unreset register ships
     - the reset test checks ``$isunknown`` on every flop of the design, listed from Yosys's netlist, from the
       first falling reference edge of the reset
     - ``tests/faults/logic_calibrated_no_reset.patch`` and ``logic_band_valid_no_reset.patch``, caught in
       ``tests/test_logic_checks.py`` and by ``make logic-slips``
     - fixed
   * - 87
     - Four slips passed the bench: N code 3 reaching ``n_sel``, fallback only ignored in calibration, a timeout
       that keeps ``band_valid``, and a settle of 2 cycles, which the plant's instant hold could not see.
     - logic slips ship
     - the harness refuses ``n_sel`` = 3, cases for each slip, and vctrl settling under hold at first order with
       the time constant of the replica_bias bench's settling figure at the corner
     - ``make logic-slips`` (``doc/logic.rst``)
     - fixed
   * - 88
     - The model's trim misses the transistors' by three codes at ff because its static terms are measured away
       from where they act.
     - the model cannot predict calibration
     - measure each term in place
     - ``budget:model_calibration`` within one code
     - open
   * - 89
     - Ten converters of today's kind, or bigger input pairs alone, cannot reach 4 degrees of quadrature.
     - the spacing rows stay five times over
     - one differential converter a ring stage, sized by each node's share of the sigma
     - the quad bench's shares over 30 samples, power at tt
     - open
   * - 90
     - The ring pairs are drawn AAAA/BBBB without dummies, and two outputs carry more load from their neighbours.
     - a systematic spacing error once the converters are mended
     - interleave the pairs and give every output riser the same neighbours
     - the quad bench's nominal spacing on the extraction
     - open

Findings 55 and 58 of the review of the drawn ring_core change with finding 80: 55 is fixed by the same rule, and
the tables of 58 were regenerated from the blocks bench of ea83aba on the drawn ring. The test that fails on tables
more than 5% off the block benches is still not built, so 58 stays partly open.

Review of the band search rule and the logic bench's repairs
------------------------------------------------------------

One reviewer read the specification, the plan, the third review and the change of ea83aba and 799820f (the rule
that keeps a band only below the target, the first-order hold in the plant, the logic bench's new cases), by reading
and arithmetic on the fit tables of ea83aba. It did not read the harness, the runner, the reset test or the patches
in full, and ran no simulation. It found the rule sound at every corner: the bands at N = 7 are those of the former
rule (9, 15 and 5 at tt, ss and ff), so the loop and blocks benches keep their band and vctrl, and a read below 64
does mean a true count below 64.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 18 6

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 96
     - The coverage test checked only the bands that the nominal search keeps, and the edge cases put the band above
       at 65.25 counts, so the farthest pull-up (a band spacing and a count above the kept band at vhold) was never
       exercised. The least reach over adjacent bands is 1.74 counts at ff and N = 7.
     - a coverage gap
     - ``analysis.band_reach_counts`` over every adjacent pair against one count plus the window error of 0.1, and
       edge cases with the band above at 63.75 counts, kept or passed over by the divider's phase
     - ``test_every_band_reaches_the_next_one_a_count_up``; ``band_search_*_edge_*`` chose the lower band in three
       of six cases and locked at up to 1.09 V
     - fixed
   * - 97
     - Under the new rule the fine range below vhold is never used for the first lock, so the plan's requirement
       of vhold one count above the bottom now works against the reach (20.9 to 23.0 MHz idle at ff). A crossing
       with a small overlap, such as ff_hot on the schematic (13.2 MHz), could leave no reach at all.
       ``budget:vhold_count`` and ``budget:vhold_corners`` still held the former requirement.
     - reach at a crossing; the record
     - the two rows become one on the least reach against 1.1 counts; lower vhold towards the bottom of the fine
       range in replica_bias
     - ``make crossings`` printing the least reach at ff_hot and ss_cold
     - open: the rows are restated as ``budget:band_reach``, replica_bias is unchanged and the crossings have not
       run on the rule
   * - 98
     - The plan, the README and ``doc/logic.rst`` still described the former rule, the second search at ss and
       results of 2c8e9ba, and the cosim line gave band 15 where a count of exactly 64 now passes over every bit.
     - the record misleads
     - restate each from a run of the present tree
     - ``make cosim``, the logic bench and the blocks bench, recorded
     - fixed in the README and ``doc/logic.rst``; the plan is outside the project's files
   * - 99
     - The 64.5-count cases caught the former rule only by the divider's phase: with it, both seeds of
       ``count_above_target_ss_n5`` read 65.
     - a slip passes by chance
     - every band decision of every case is checked against the count read (``search_faults``), the count cases
       try seeds until the band has been read both ways, and a slip keeps only counts of 62 or less
     - ``make logic-slips``: ``logic_keep_at_target`` and ``logic_keep_below_63`` caught by the count cases
     - fixed
   * - 100
     - The first-order hold does not have the shape of the replica bench's settling, which ends on the filter's
       100 ns tail: fitted time constants of 21.1, 37.6 and 9.4 ns against R C1 of 100, 134 and 74 ns. A two-node
       estimate gives 0.040 count in the first window at ss from 1.25 V, against the model's 0.067, and about 0.07
       count with a settle of 2 cycles, which the model makes 0.31, so the slip of a 2-cycle settle is caught by
       the model's shape. The plant also sets v1 = v2 under hold. These are the reviewer's estimates, not
       simulations.
     - the plant misjudges the settling
     - a hold resistance into both filter nodes fitted from the replica bench, which also prints the window's
       mean error from 1.25 V and from vdd, and a quick check of the model against it within 30%
     - replica_bias bench at three corners with that check
     - open
   * - 101
     - The kept band's lock point sits about a count higher than under the former rule, which leaves about 11 MHz
       less room for a ring that slows while locked (9.6 MHz above the worst ff lock point of 1.167 V), and ff at
       N = 5 now runs in band 0, the band of the smallest swing (0.332 V at vhold).
     - drift margin, swing at an operating point
     - state the room for drift while locked, and restate the swing miss as an operating point
     - the ring bench's swing at band 0 and 0.93 V at ff
     - open

Review of the clock gates and the flow bench
--------------------------------------------

One reviewer read the specification, the plan's logic and power sections and commit 988fd90 (the two clock gates
in ``figil_ctrl``, the flow bench with its power step) with ``bench/loop_ctrl.sv`` and the logic bench. It checked
every assignment of the gated flops by hand, ran the logic bench, the flow bench once and its own comparison of the
gated and ungated designs over 4.3 million reference cycles (about 245,000 of them injecting, with register writes
and 94 reference stops, no output differing), and repeated the power and timing analyses on the routed design. It
did not run the loop bench or d_cosim, look at glitch power in a timed simulation, or prove the equivalence
formally. It found the claim that the gate changes no behaviour true in every state that the logic can reach,
and the power of 0.40 mW at tt in lock sound: the divider at its phase in lock gives the same figure, and one fall
of agree in the 2 us window gives 0.49 mW.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 18 6

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 102
     - The short run preloads the injecting state with ``pump_q`` forced low until its first edge. Released there
       with agree high, the gated sequencer never loads it again, so ``pump_en`` stays low for the whole run. The
       ungated design raised it at that edge.
     - the short run loses its pump
     - ``bench/loop_ctrl.sv`` gives the released flop the level it holds while injecting
     - an Icarus run of the wrapper with the short run's parameters, agree high and low: ``pump_en`` high from
       the first edge; the loop bench at tt
     - fixed
   * - 103
     - Nothing in the logic bench checked the gate's enable: a copy with restart left out of it passed all 56 cases,
       and lock and injection then return after a reference stop without a relock.
     - a gating slip ships
     - the logic bench compares the gated design's outputs with the ungated design's (``FIGIL_NO_CLOCK_GATES``)
       at every falling edge over 200,000 random cycles, and the slip is planted
     - ``clock_gate_mismatches``; ``tests/faults/logic_gate_without_restart.patch`` gives 12,461 mismatches
     - fixed
   * - 104
     - The plan and the pending list still said that the flow's power report is held against the logic's 0.5 mW,
       and that report (1.17 and 1.72 mW at the slow and fast corners with the flow's default activity) would
       fail it. No row reads ``flow.power_mw``: the bench's exit decides it.
     - the record misleads
     - state where the power is judged (tt, in lock, from the routed netlist's activity) and that the bench fails
       above 0.5 mW
     - ``doc/logic.rst``, the README and the pending list
     - fixed in the project's files; the plan is outside them
   * - 105
     - CTS balances the ungated flops against the gated branches with about 0.94 ns of delay buffers at ss, so
       ``boost`` arrives 8.80 ns after the rising edge and meets the 1 ns budget by 0.20 ns but a 2 ns one not. In
       the loop bench's 2.5 ns reference step, dn starts up to 1.47 ns before the edge, earlier than that budget
       covers, ``mode`` goes to the PHY, not the pump, and the loop decks give the logic's outputs a flop's delay
       without the 1.6 to 1.9 ns of clock tree.
     - a budget argued for lock only
     - clock ``boost_q`` and ``mode_q`` ahead of the delay buffers and keep 2 ns, and put the routed latency into
       the decks' bridge delays
     - the flow bench's slack with a 2 ns budget
     - open
   * - 106
     - The flow bench did not run ``check_setup``, so flops that a gate left unclocked would not show in the slack
       table, and it read neither the slew, capacitance and fanout counts nor the antenna pin count. The good
       test reports came from before the gates.
     - a broken report could pass
     - ``flow/slack.tcl`` writes ``check_setup -verbose``, which must be empty, the bench reads those counts and
       fails on any, and the good reports are those of a run with the gates
     - ``tests/test_flow_report.py``
     - fixed
   * - 107
     - The gate's latch is closed while ref is high, agree and reg_we settle in that phase (gate setup slack 3.38 ns
       and hold 0.80 ns at ss), and restart is set only while the reference is missing.
     - none
     - none
     - none
     - no fault

Review of the comparator on s1 and the short run's pull check
-------------------------------------------------------------

One reviewer read the specification, the plan, the third review and the change that put a clocked comparator on
s1p and s1n in place of the early/late flop, strobed pulse_gen from its trimmed edge while the pulse is held off,
and gave the short run its pump-off pull check and its placement at the injected rest. The review was by
reading and arithmetic, and 108 was then measured on ring_core's ring deck. The comparator slowed the ring while
it evaluated, so it was taken out again and the flop restored. The loop bench's pull check and figures were kept,
and its placement went back to the rest at zero (doc/failures.rst, Short run started at the injection's own
rest). The last column gives the state at the commit that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 26 18 6

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - 108
     - The comparator's gate charge on s1 changes with its strobe, and the unclocked copies on s0, s2 and s3
       never see the change. Each 8/0.5 input device draws 29.6 fC when the strobe rises and holds more charge
       while the latch evaluates, for about 44% of every cycle in fallback and calibration and never while
       injecting. Estimated at 1% of ring frequency on average, a step at every start of injection.
     - the injected loop begins every lock with a frequency step that no CI run covers
     - a load on s1 that does not depend on the strobe, such as an always-biased preamplifier with its pair
       copied on s0, s2 and s3
     - ring_core's ring deck with the strobe held high and low: 740.9 against 758.7 MHz at tt (2.3%); with a
       preamplifier 719.35 against 719.25 MHz, but 5.2% slower than without it
     - confirmed; the comparator was not adopted
   * - 109
     - The loop bench places its injected runs from a free-running frequency measured with the strobe firing,
       while those runs have it idle, so with 108 they run about 1% fast and the injected rest it computes means
       nothing.
     - met lock rows turn red
     - measure the placing frequency in the comparator state of the run it places
     - the loop bench at three corners
     - follows 108; no effect with the flop, whose strobe runs in every mode
   * - 110
     - The pump-off judgement takes its rest from the placing runs, which assume that the pull exists. A dead
       switch passes when the ring at the placing vctrl drifts 2 to 6 ps a cycle (200 to 600 ppm at beta 0.1),
       since the rest then lies d/beta away and the short run moves by d. The quick check's dead trajectory is
       judged against the working run's rest and never passes through that path.
     - the proof that injection works can pass with the switch dead in a narrow case
     - judge a difference of moves that the ring's drift cannot supply, or take beta and the rest from placing
       runs on both sides of the rest
     - dead trajectories through the placing arithmetic at 0 to 450 ppm
     - fixed: with the rest moved to zero by vctrl a dead switch's placing drift is cancelled whatever it is, and
       the quick check builds both cases through that placement (the dead one moves 0.04 ps an edge and fails)
   * - 111
     - The comparator deck times its readings against a pin lag measured before the first strobe, and drives the
       pins from 800 ohm into 40 fF, so the balance it prints is early by 10 to 18 ps against the loop's node.
     - the calibration's aim measured unlike the loop
     - time each reading at the pins and drive them like the ring's node
     - the retime_ff deck at three corners
     - moot with the comparator not adopted
   * - 112
     - pulse_gen's deck leaves out figil_analog's 5 fF on strobe and 4 fF on ref_pfd, so the strobe budget and
       the model's ref_pfd delay are timed at a lighter load than the loop's.
     - the budgets are not measured at the loop's load
     - load both nets with the wire estimates
     - the pulse_gen bench at three corners
     - open for ref_pfd; the strobe of the flop's path is timed through its own converter copy
   * - 113
     - With late counts of 0 or 64 the walk keeps the code past the flip, so the pulse lands 0 to 1 trim step
       beyond the balance in the walk's direction (up to 20.3, 32.5 and 13.9 ps at tt, ss and ff), and half a
       step is met only by chance.
     - the acceptance figure depends on where the balance falls
     - dither the strobe by half a step on alternate strobes and keep the code that reads 32, in the logic,
       calibrated_code and the model
     - pulse_offset_ps at three corners and logic cases with counts of 0, 32 and 64 at adjacent codes
     - open
   * - 114
     - The short run starts at the injected rest less 40 ps, and above a rest of about +40 ps the reference
       would lead at the first edge, which the PFD pairing needs the other way round.
     - lock_corners can fail through the placement
     - start at the lower of the rest and zero, less 40 ps
     - the loop bench's start_offset_ps at three corners
     - moot: the short run is placed with its rest at zero again and starts at -40 ps
   * - 115
     - step_error_pct divided the model's largest miss by the absolute first offset, which is no longer the step
       once the run starts from the injected rest.
     - a model row judged by where the rest lies
     - divide by the step from the rest
     - the loop bench at three corners
     - moot: the rest is moved to zero again, so the first offset is the step
   * - 116
     - The comparator's mismatch row judged half the rise-fall difference, which leaves out the spread of its
       sampling delay and of pulse_gen's strobe path.
     - the calibration path's spread not held in CI
     - print the whole error of each sample in one deck and put the row on it
     - the row over 30 samples
     - moot with the comparator not adopted
   * - 117
     - Calibration aims at the switch's conductance centroid, 6 to 12 ps from the crossing that injection leaves
       unmoved.
     - a systematic share of the trim budget
     - aim the strobe at the injection deck's zero-move crossing
     - pulse_gen and injection benches at three corners
     - open for any strobe
   * - 118
     - The comparator deck printed the end of its scan as a balance when the balance lay outside it.
     - a check that cannot run passes
     - print failed at either end of the scan
     - the deck with a shortened scan
     - moot with the comparator not adopted
   * - 119
     - The record cited a calibration document that no tree held, lacks rows 91 to 95 of the review of the plan
       changes, and kept pending entries of the flop while the comparator was in the tree.
     - the record claims what no run shows
     - restate the record from the runs
     - the record read against the tree
     - fixed with the flop restored, except rows 91 to 95, which stay in the plan's review
   * - 120
     - The band is held from the search, untracked over temperature and supply; the bandwidth rows give the loop
       gain's unity gain. Neither was stated.
     - integrator misreads
     - state both in README and ``doc/logic.rst``
     - read against figil_ctrl.sv and the limits
     - yes
