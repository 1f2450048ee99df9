Design failures
===============

Each entry is a failure met while the first cut was built and the loop closed at the typical corner, with its
cause and the fix that was taken. Figures are from schematic simulation.

Loop
----

Loop still settling in its window
   With injection enabled at the middle trim code, the injection pulse holds the s1 crossing some tens of
   picoseconds away from the point where the PFD sees zero error. The pump loop then moves vctrl slowly, with the
   injection's reduced gain, until the two agree, and 0.6 to 0.8 us after injection starts the divider still
   drifts by 5 to 20 ps over 20 reference cycles against the 5 ps of the lock criterion. Runs at trims 8, 7, 6
   and 4 gave 8.6, 14.1, 8.2 and 5.3 ps (the runs at 7 and 6 started from a lost preset), and signoff's own tt
   models gave 4.73 ps at code 4, which meets the criterion with little margin. The fix is the delay calibration
   of the logic, which sets the trim where the early/late flop balances, together with a pump that starts
   without its 300 to 500 ns bias transient.

Preset lost at the operating point
   The whole loop's DC operating point does not converge by gmin or source stepping, and ngspice's transient
   start dropped the initial condition on vctrl in some runs (vctrl began at 0.1 V). The bench now holds vctrl at
   vhold through the pump's hold switch until the pump starts, as the sequencer does, so the start no longer
   depends on the solver.

Behavioural ring did not start
   The stand-in ring's quadrature state started at zero, which is an equilibrium of its amplitude control, so
   it never oscillated. An initial condition on the state inside the stand-in starts it.

Reference source rejected
   The reference's piecewise-linear source had edges past the end of the run, so ngspice warned of
   non-increasing time points and dropped them. The edge count now stops at the end of the run.

Closed loop too slow to run
   The first whole transistor loop took 22 ms a time point, with Newton needing 17 iterations a point at the
   default current and voltage tolerances (1 pA, 1 uV). Every block alone needed 3 to 4. Raising them to 100 pA
   and 10 uV, far below the pump's 3.6 uA unit and the ring's 0.4 V swing, brought it to 4.5 iterations and
   3.9 ms a point, and the run plan was shortened to 1.25 us.

Oscillator
----------

Threshold of the standard PMOS
   pfet_01v8 has a threshold near 1.0 V in this PDK, so loads and mirrors built from it left the swing servo
   80 mV out of regulation and the V-to-I saturated at 1.2 V. Every analog PMOS is now pfet_01v8_lvt.

Ring did not start
   A W = 8 um pair with its source near 0.8 V had 0.87 V of Vgs from body effect and a stage gain near 1. The
   pair is now W = 40 um in eight fingers.

Deep n-well diode in the solver
   The pw2dn junction diode tied straight to the supply source took 35 Newton iterations a point and ten times
   the CPU, because the model has almost no series resistance. The deep n-well is now tied to vdd through a
   short res_high_po.

Replica drain ringing
   With no capacitance on the replica's drain node the swing servo rang under trapezoidal integration (19
   iterations a point). 40 fF of MIM on that node stops it.

Replica drop against ring swing
   The ring pair never steers fully, so the ring's swing is about 0.42 of the replica's drop, and a 0.40 V drop
   gave a 0.26 V ring swing. The replica drop is now 0.98 V.

V-to-I mirror length
   L = 0.5 um mirror devices let channel-length modulation raise Kvco by 25% across vctrl. They are now 2 um
   long.

Hold buffer
   A one-stage OTA could not sink the 17 uA the filter resistor draws after hold is asserted and took 234 ns to
   settle. A two-stage buffer settles in 83 ns at tt.

Charge pump and loop filter
---------------------------

Proportional kick cancelled in the closed loop
   In the first closed transistor loop vctrl dipped about 400 ps after each reference edge and rose about
   800 ps after it, so the pump's proportional kick was mostly cancelled and the fallback loop rang with a
   period near 0.6 us. The nodes between each current source and its steering switches followed vctrl while a
   switch was on and handed that charge to the dummy side afterwards, which cost 35 to 45% of a pulse pair's
   net charge, unevenly between the directions. Every device on those nodes is now small and the up switch runs
   saturated, which brings the lock-like pulse pairs within 15% of their expected charge at tt.

Slow start after pump_en
   pump_en switches the units' bias lines, whose gates load the bias nodes when they reconnect, and the currents
   take 300 to 500 ns to settle. The loop bench therefore allows 0.66 us of fallback acquisition before
   injection is enabled. boost switches the reference resistor and kicks the same bias, which is seen as a
   270 ps excursion of the divider phase after injection starts. Keeping the bias lines connected and steering both units to the dummy node while the
   pump is off would remove the delay; it is not built yet.

Minimum length of the lvt PMOS
   pfet_01v8_lvt at L = 0.15 um has no model bin ("could not find a valid modelname"). Its minimum is 0.35 um,
   so the steering switches use that.

Dummy-node follower range
   A single five-transistor follower could not hold the dummy node over vctrl 0.45 to 1.25 V, since the lvt
   NMOS needs about 0.5 V of Vgs at 3 uA. An n-input and a p-input follower in parallel cover the range.

False mismatch after long pulses
   A single-sided pulse of several nanoseconds drove the dummy node to a rail, and the idle sinks' gate
   capacitance kicked vbn and vcn for about 100 ns, which read as 4 to 7% mismatch at 0.45 V. 1 pF of bypass
   on vbn and vcn, stronger follower tails and 1 pF on the dummy node fixed it.

Leakage with the pump off
   With only the bottom sink device off, the idle sinks' inner nodes charged from vctrl (-1.7 mV/us). Turning
   the cascode gates off then let the floating cascode sources fall to -0.28 V and turn the cascodes on
   (-4.8 mV/us). A clamp from each cascode source to vss while its unit is off brought the drift to 0.01 mV/us.

Second filter capacitor too large in place
   0.2 pF of MIM alone became about 0.27 pF at vctrl with the pump output and the V-to-I gate, which moved the
   filter pole from 21 to 15 MHz. The MIM was cut to 0.145 pF.

PFD and reference buffer
------------------------

Lock window too short at ff
   The first window delay of 1045 ps at tt fell to 724 ps at ff, shorter than a 0.5 ns lead, because a
   mid-trip receiver on the RC ramp spread the delay by about 37%. The receiver now trips low and the resistor
   is longer, which centres the window between the 0.5 ns and 1.5 ns cases.

Up edges slow with the real pump
   The pump's up input is about 25 fF, not 5 fF, which gave 25 ps of up/upb skew and an 81 ps rise. Larger up
   drivers behind a tapered stage bring the skew to 10 ps and the rise to 49 ps.

Reference buffer edges
   Strong Schmitt feedback (565 mV of hysteresis) and a small last stage gave a 63 ps rise. Feedback devices at
   L = 0.5 um (about 0.3 V of hysteresis) and a last stage of n 10 / p 24 um give 40 ps.

Divider
-------

Dip on a held-high flop output
   The last TSPC stage pulled q down before its precharged node fell, helped by clock feedthrough, for a dip of
   0.6 to 1.1 V. A narrower last-stage NMOS, a wider evaluate NMOS and the first stage's clock PMOS on the vdd
   side brought it to 0.3 to 0.55 V.

No self-start
   An all-inverting shift chain with a single gate on the first flop keeps a 0000/1111 loop. One inverted term in
   the first flop's gate makes every one of the 16 states join the count cycle within five clocks.

Converters
----------

Slow mirror loads
   A symmetric OTA with lvt PMOS diode and mirror loads took 350 to 650 ps, because the diode nodes cut off and
   recover by subthreshold current. Resistor loads, a level shift and a push-pull stage replaced it.

Converter still slow
   The first-cut converter takes about 330 ps at tt and 560 ps at ss and loses its swing at 1.71 V and -40 C
   above 700 MHz. An AC-coupled pair into a self-biased inverter reached 231 ps at tt with full swing at every
   corner, but its output sits at mid-rail while the input is static, which upset the divider's start and the
   early/late flop in their benches, so it was not taken. The delay and power bounds remain a listed miss.

Junction areas
   Adding ad/as/pd/ps raised the converter delay from about 261 to 331 ps, so sizing must include them from the
   start.

Early/late flop offset
   retime_ff first showed a systematic offset of +3 to +15 ps from unequal loads (clk drove the tail directly and
   a dummy output was unloaded). Matched inverter chains on d and clk and a dummy loaded like the tail bring it
   under 2 ps.

Pulse generator
---------------

Trim not monotonic
   With 0.42 um switches the steps ran from 15 to 81 ps and code 7 to 8 went backwards by 20 ps, because the
   switch resistance hid each unit capacitor until the node slowed. 1 um switches and capacitor lengths fitted
   per bit give steps of 17 to 22 ps at tt.

Pulse width out of range at ss
   An inverter-only width chain gave 293 ps at ss and its centre drifted against the RC-like CML crossing. Part of
   the width is now a res_high_po into a gate capacitor, which gives 191 to 235 ps over the corners.

Strobe converter edge
   A converter copy wired for a rising output left up to 83 ps of rise/fall skew in the calibration. The copy is
   now wired like the data converter and followed by an inverter carrying retime_ff's d load.

Ring bench
----------

Bias ringing after the start
   Every point of the band sweep starts the ring from its operating point, and the bias network then rings for
   about 20 ns and moves the frequency by up to 1% (band 0 at tt ran near 400 MHz at 10 ns and near 395 MHz at
   22 ns). Ten cycles counted from 3 ns read up to 0.5% high, which is about 4 MHz/V of Kvco in the top bands.
   The count now starts at 8 ns and spans at least 20 ns.

Stepped vctrl in one run
   A staircase of vctrl in one transient for each band was tried, to save the start of every point. The
   frequency followed each step with a time constant of 10 to 20 ns, so each step needed longer than a fresh
   start, and every level is a run of its own.

Count past the end of the run
   At ff the count of band 13 at 0.45 V was set from its first two periods, which ran about 1% fast, and its last
   crossing fell after the end of the run. The vhold run after it took its length from the failed value and
   stopped on a division by zero. The count now leaves 5% of the window spare, and each run takes its length
   from the lowest frequency measured so far at that level.

Deep n-well at ss
   Over the first 10 ns of the ss loop, Newton took 16.5 iterations a point and rejected 338 points, because
   the deep n-well under the injection switch, tied to vdd through a short res_high_po and to nothing else,
   zigzagged under trap. The well's junction to the substrate (diode_ps2dn, 88 um2 and 38 um, estimated from
   the well as it will be drawn) is now in ring_core, and the same 10 ns take 3.11 iterations a point with no
   rejected point, against 3.25 at tt. The whole ss loop with KLU then finished at 9.0 ms a point, against
   9.3 at tt in the same run.

Kvco across the corners
   With the loads of the loop, the ring bench gives Kvco of 98 to 114 MHz/V at tt, 73 to 84 at ss and 121 to
   145 at ff, against 90 to 110 in every band. The earlier 81 to 91 at ss and 110 to 136 at ff were taken on
   the PDK's combined corners, which keep nominal resistors and capacitors. No fix is built yet, so the spread
   is a listed miss.

Lowest band at ff
   Band 0 runs at 503 MHz at ff with vctrl at 0.45 V, above the 480 MHz that range_low allows, while tt and ss
   reach 397 and 309 MHz. Band 0 must be slowed at ff without losing the top of the range at ss (855 MHz
   against 730). That change belongs to ring_core and replica_bias, so range_low at ff is a listed miss.

vhold across the corners
   vhold is 0.570 V at tt, 12 MHz above the bottom of each band, but 0.483 V at ss, only 2.6 to 2.9 MHz above
   it, which is less than the one count (10.9 MHz) that band search relies on. At ff it is 0.635 V, 22 to
   26 MHz above. It is a listed miss of replica_bias.
