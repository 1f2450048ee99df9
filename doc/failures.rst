Design failures
===============

Each entry is a failure met while the first cut was built and the loop closed at the typical corner, with its
cause and the fix that was taken. Figures are from schematic simulation unless a note says extracted.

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

Whole loop out of CI's time
   The whole transistor loop at tt, 1.7 us at 200 steps a cycle, ran past the bench's 60 minutes on this machine
   beside six other simulation jobs (``signoff sim signoff/figil.toml loop --corner tt``, with the converter and
   pump before their redesign). The loop bench now runs the specification's two runs at every corner, and the
   whole loop is ``make loop-whole``.

Source stepping in the loop decks
   Where gmin stepping fails on a loop deck, ngspice went on to source stepping, which failed as well, before the
   transient operating point found the start. At ff that took 300 to 370 processor s of each run with injection
   and the logic (open_injected 480.7 s against 170.1 s of transient, open_lock 500.6 s, short 892.7 s, clean-clone
   CI run of 57b2f9f, schematic), and the clean-clone run came to 214.4 processor minutes. The ff open_lock deck to
   2 ns took 352 s as it was and 28 s without source stepping. The loop decks now set ``srcsteps=0``; the transient
   operating point then follows the failed gmin stepping and found the start in every run. gmin stepping succeeds
   at tt in every run but the settling run, so the tt runs start as before.

Quad deck on the drawn ring
   The first clean-clone run with the drawn ring in every bench (950ab75) ended with exit 1 after 44.9 minutes and
   219.0 processor minutes. The quad deck at ss counted no fourth cycle by 14 ns, because band 7 at 1.05 V, set for
   700 MHz on the schematic at tt, runs near 530 MHz at ss on the drawn ring, and one tt mismatch sample spent
   2085.6 s before its transient, in source stepping after gmin stepping failed, against 23 to 40 s for the
   others. The deck now runs at band 9 and 0.78 V, where band search lands at tt on the drawn ring (717.4, 564.6
   and 898.5 MHz at tt, ss and ff), for 17 ns, and without source stepping, which brought that sample to 30.7 s
   (``signoff sim signoff/figil.toml quad`` at each corner, extracted).

Ring deck over its time under CI's load
   With about 17 simulation jobs on 8 cores, the loop bench's ring deck took 17 to 19 minutes at tt and passed
   its 30-minute limit at every corner (clean-clone ``.ci/run`` of 7ccb868). Each ngspice run now has a limit
   for a stuck run only, and the ring deck was cut to the figures that its readers use (below, under Block
   decks over the processor budget).

Quad samples at a 4 ps step
   Each quad deck took about 15 processor minutes at a 4 ps step cap, 23 Newton iterations a point. At a
   10 ps cap the spacing errors moved by under 0.02 degree and a deck took 4.3 processor minutes, and with
   the well junction below mended 24 s for the nominal tt deck. The quad bench steps at 10 ps.

Well junction stalling every ring deck
   The clean-clone ``.ci/run`` of 4100b9e ended after 98 minutes with exit 1: the ring_core bench of the
   quick checks passed its 60 minutes at nice 10. Its cost had one cause shared with the quad and injection
   decks. The isolated p-well's junction to the deep n-well was the kit's pw2dn diode, which has next to no
   series resistance, on a node fed through 100 kohm: the injection deck's free-running run (the deck that
   signoff composed at tt, run alone outside signoff) took 7183 points at 25.8 Newton iterations a point, with
   1646 points rejected, in 209 s. With only that diode left out it took 513 points at 3.8 iterations a point
   over its first 10 ns, against 1185 at 21; without the substrate diode instead it still took 10.6. The
   junction is now its capacitance, 10 fF at its 0.8 V of reverse bias from the model's cj and cjsw at tt
   beside the 200 fF of the well's MIM capacitor, and the well's junction to the substrate stays the kit's
   diode. The free-running run then took 2033 points, none rejected, in 10 s; the whole injection deck ran
   in about 45 s against about 12 minutes, with beta 0.191 against 0.195 and the ring at 676.1 against
   675.7 MHz, and the nominal tt quad deck in 24 s against 258 s, with the largest spacing error 0.032
   against 0.033 degree (``signoff sim signoff/figil.toml quad --corner tt --samples 0``, schematic). The
   ring deck, whose options already loosened the absolute tolerances, was not slowed by it.

Block decks over the processor budget
   The block decks took about 27 processor minutes a corner for some twenty fitted numbers, and two benches
   fitted three corners each. A deck cache under ``build/`` shared their logs between benches, so the
   quick checks and a fault's copy read results that another run had made, and the filter fault's rerun
   read twelve logs of the unfaulted design. The cache, its lock files and the waits on it are gone: every
   bench runs each deck that it fits or prints in its own folder, and each fit deck measures only what the
   fit and its quick check read, with the sweeps that no fit reads moved to ``*_sweep`` benches that
   ``make sweep-NAME`` runs.

   Cutting them found four measurement faults. The ring deck counted each band while the bias network still
   rang after the start, up to 0.28% off the settled frequency; each band run now starts on the ring's own
   cycle and reads within 0.12% of a 25 to 50 ns settled run. replica_bias took vhold as the average over
   380 to 400 ns, still 0.56 mV above the settled value at tt because of the filter's 100 ns zero; it now reads
   the held operating point, which lengthened the hold settling time (89.2 ns at tt, 163.3 ns at ss). The
   retime_ff offsets left a 3 ps gap just where the flop's threshold falls at every corner; they now step by
   1 ps there and a quick check requires the band between the two levels to be at most 1.5 ps wide. The pfd
   deck at a 50 ps step moved pulse widths by up to 23 ps until ``trtol=1`` and ``reltol=3e-4`` brought every
   width within 0.94 ps of a 10 ps run. Processor seconds at tt, each bench through ``signoff sim`` alone,
   before and after: pulse_gen 144.5 and 38.1, charge_pump 133.3 and 4.6 (its transient cases moved to the
   ``charge_pump_steps`` bench that only the quick checks run, 67.7), the ring sweep 316.3 and 47.8,
   replica_bias 80.8 and 7.0, retime_ff 59.8 and 21.9, pfd 52.8 and 14.3, injection 21.2 and 17.4.

Device bypass
   ngspice's device bypass (``.option bypass=1``) cut the analysis time of the ff settling deck above by 23%
   (242 against 316 s, the same points), but vctrl fell from its 0.635 V preset to 0.1 V when hold opened
   before the pump's first cycle, where the run without it held 0.62 to 0.68 V. The cause was not looked
   for; no deck uses the option.

Bench slips while the settling run lost its output path
   The first ff run of the loop bench without the output path stopped after its open-loop run: that run
   counted the ring's cycles on clk0, which no buffer drove any more. The open-loop and settling runs now
   count on c1p. A first edit of the ring deck's vhold pass left an ``if`` without its ``end``, and ngspice
   ran nothing ("incomplete or empty netlist"); the bench failed on it, as it should, and the block was closed.

Short run's preset off the lock frequency at ss
   In that run the ss short run kept the right count but its divider offset went from -24 to +31 ps, so
   ``sign_ok`` was 0. The open-loop run with injection at the fitted vctrl gave -2565 ppm, and the fitted Kvco's
   correction of 22 mV gave +687 ppm. Injection holds a ring that is 687 ppm fast (7 ps a cycle) about 50 ps
   late of the PFD's zero with the fitted share of 0.13, and the pump takes longer than the run's 12 cycles to
   move it. At tt the same step gave -381 and -266 ppm, and the short run's offset went from -38 to +10 ps
   (``sign_ok`` 1). In 7cb1585 the short run's preset came from three open-loop runs, the second step
   following the secant through the first two where its slope lay within half to twice the fitted Kvco.

   That did not mend ss, and the third run is taken out again for the time it costs. With the secant the ss preset ran 12 ppm from 700 MHz, and the offset still went from
   -24 to +54 ps in the short run, with the early/late flop reading late on every cycle (``late_fraction`` 1;
   ``signoff sim signoff/figil.toml loop --corner ss`` on 7cb1585, schematic). The cause is the trim, not the
   preset: injection holds the ring where the pulse sits, and at ss the model's calibrated code (6) puts that
   place some 50 ps from the PFD's zero, where the flop is not balanced, so the fitted delays of finding 19
   disagree with the transistors at ss by about two trim steps (32 ps each). The ff short run went the same
   way, from -11 to +39 ps with the flop late on every cycle. At tt the same run gave -38 to +3 ps, spur
   -70.4 dBc, 0.50 ps of period jitter and a step error of 18.8% against the model.

Short run's preset after the ring deck's change
   The ring deck now counts each band on its own settled cycle, which moved the fitted band frequencies by up
   to 0.3% and the model's lock vctrl at tt from 0.774 to 0.786 V. With the preset as it was (one injected
   run, one fitted-Kvco step, a second injected run for the shift) the tt short run's preset ran 582 ppm fast,
   its offset first moved from -38 to -42 ps, and ``sign_ok`` was 0 (``signoff sim signoff/figil.toml loop
   --corner tt`` on 74e27a8, schematic). The cause is the pulses' pull over the counted cycles: with injection
   on, a vctrl step moves the ring by a half to a quarter of what Kvco gives near the lock range and by more
   outside it. Three placements were run at all three corners on the tree of 74e27a8 (loop runs of
   ``signoff sim`` at each corner, schematic):

   * a secant through two injected runs: tt and ss locked (preset 206 and 15 ppm), ff put the ring 9900 ppm
     slow, and 3900 ppm slow with the secant's slope held within half to twice Kvco;
   * a secant through two runs without injection, aimed at F_OUT (1 + t_inj / T_REF): the free-running ring
     came within 4 to 55 ppm of its aim at every corner; tt and ff locked, and the ss offset moved from -23 to
     -33 ps with the injected ring 1408 ppm fast;
   * the same, then a whole fitted-Kvco step from an injected run: tt locked, and the ss and ff offsets ran
     through zero from -24 and -20 ps to +25 and +23 ps.

   The preset now takes half that step, between the two. The early/late flop read late on every strobe of
   every one of these runs (``late_fraction`` 1), so where injection holds the ring is set by the trim that the
   model gives, not by calibration on the transistors, and the preset only moves the short run's rest point
   within a trim step.

Settling run's drift at ff from the reference path's timing
   The ff settling run on 7cb1585 missed lock by its drift, 6.09 ps peak to peak over the last 20 cycles,
   though its divider offset had no trend after cycle 85 (between -10 and +2 ps). Read from its waves, the
   divider's period stays within 1 ps of 10 ns over those cycles, while ref_pfd's edge, which the reference
   source places exactly every 10 ns, moves by -2.5 to +3.1 ps from cycle to cycle; at tt both are periodic to
   0.01 ps and clk0 sits a fixed 1164.5 ps after ref_pfd. At ff the oscillator stand-in is not yet exactly
   periodic, so the 28.6 ps steps (50 a ring cycle) fall differently in each cycle on the transistor
   reference path (ref_buffer and pulse_gen's replica stages), and its timing error shows as drift. Linear
   and cubic interpolation of the edges gave the same offsets within 0.2 ps. Not mended: a finer step over
   the window, or a tighter truncation tolerance, is the next attempt, at a cost that was not measured. In the
   clean-clone run of 4db1373 the ff settling run missed by 9.15 ps, with ref_pfd's period off 10 ns by -8.4
   to +9.8 ps over the window and the divider's by -0.9 to +2.3 ps.

   Mended by the step. The ff settling deck of that run, run again outside signoff on its own header over
   300 ns with injection from 104 ns, gave a reference path delay (ref_in to ref_pfd) that moved by 11.2 ps
   peak to peak at 50 steps a ring cycle, 5.3 ps at 71 and 0.17 ps at 100 (0.00 over its last 15 cycles);
   the open-loop deck gave a mean of 1224.5 ps at 50, 1217.5 at 100 and 1214.3 at 200. At 50 steps ngspice
   rejected 2594 of 14916 points and took 76128 Newton iterations, at 100 it rejected 108 of 21477 and took
   90044, about 1.2 times the work; trtol=1 at 50 steps took 152686 and the gear method 109933. The settling
   run now steps at 100 points a ring cycle. To pay for it, it leaves out the output path (the converters on
   s0, s2 and s3 and the six out_buffers, 138 of about 820 transistors): behind the stand-in's outputs, which
   are sources, and the ideal supply, they act on nothing that the loop sees, and the run counts the ring's
   cycles on c1p. With both changes the ff settling run locked with 0.16 ps of drift over 20 cycles in 1632 s
   of ngspice's analysis time beside six other runs (``signoff sim signoff/figil.toml loop --corner ff``,
   schematic), against 1985 s in the CI run.

Met rows left on the pending list
   The clean-clone run of 4db1373 ended SIGNOFF FAIL for figil because spur, period jitter and no_runt, which
   stood pending while the ff loop bench ran out of time, were met at every corner in it (-47.9 dBc, 6.43 ps
   and 96.0% at their worst), and signoff fails a pending row under which nothing fails. The three rows are
   removed.

Feedback path slower in the loop than its block benches at ss
   To find which fitted delay puts the model's trim off at ss, the ss open-loop deck of the clean-clone run of
   4db1373 (``open_fitted``, composed by the loop bench from signoff's ss header, at the model's band 13,
   trim 6 and vctrl 0.618 V) was run again outside signoff with injection off and the s1 outputs, c1p, c1n,
   strobe and ref saved. In the loop the s1 converter takes 591.6 ps from the s1 crossing to c1p and the
   divider 223.9 ps from c1p to fb, against 571.4 and 191.6 ps in the converter and divider benches that the
   model is fitted to, and ref_pfd comes 1858.2 ps after ref against 1842.6 in the pulse_gen bench. In a loop
   locked in fallback the s1 crossing therefore sits at 1034.5 ps after ref, against the model's 1071.5 ps:
   37 ps, more than one trim step (32.3 ps) of the two seen in the short run; the strobe's and the flop's
   shares were not measured in this run. The block benches drive the converter and the divider with ideal edges and load them
   unlike the loop. The next attempt takes the feedback delay from the ring deck, which loads the
   converters and the divider as in the loop, in place of the two block benches' sum.

   Done: the ring deck now times, in every band, the delay from the s1 crossing to the divider's rising edge,
   with the divider's output loaded by the PFD's input inverter and the 5 fF wire of ``figil_analog``, and the
   model's calibration takes it in place of the two benches' sum. At ss band 13 it gave 822.9 ps at vhold
   (788.7 before fb had its load), against 815.5 in the loop deck and 763.0 from the two benches. The model's
   trim went from 6 to 4 at ss, from 5 to 2 at ff and from 6 to 3 at tt. In loop runs of signoff sim at each
   corner, whose figures the clean-clone CI run of 22a224b repeated, the ss loop then locked (settling drift
   0.43 ps; short run from -31.2 to -1.6 ps with the right count and sign, step error 12.5%), and so did ff
   (0.16 ps; -18.1 to +10.7 ps, step error 91.1%), but the tt short run came to rest at -13.3 ps and its step
   error rose from 12.0 to 53.6% (spur -45.9 dBc against -66.3, period jitter 7.3 ps against 0.8). The delay
   is timed at vhold (0.57 V at tt) and the loop locks at 0.77 V, so the deck was run with the delay timed at
   0.85 V too: it moved by about 1 ps (619.4 against 620.3 ps at tt band 8, 822.9 against 821.7 at ss band 13,
   in the fits of loop runs of signoff sim on a tree with that second timing, schematic),
   so vctrl is not the cause, and that second timing was taken out again. Read from the short runs' rest
   points (tt: +6 ps at trim 6, -13 at trim 3; ff: +19 at trim 5, +11 at trim 2), the balance lies near trim 5
   at tt and below trim 2 at ff, so the fitted delays still disagree with the transistors there by one to
   three trim steps; the loaded feedback delay is kept because it is the loop's own path (within 7 ps of the
   loop deck at ss) and it brought the ss short run to the right sign. Not mended: the reference path's and the flop's
   delays in the loop were not timed at tt or ff (step_agreement stays on the pending list).

Preset dropped by the transient start
   The whole deck's operating point fails by gmin and source stepping, and ngspice's transient start then drops
   every ``.ic``: an open-loop run preset to 0.62 V began with vctrl at 0.10 V. The bench now pulls vctrl, the
   filter's inner nodes and one ring stage to their presets through 100 ohm until 3 ns (0.3 ns on the ring), and
   every run reads vctrl back 1 ns later and fails if it is more than 5 mV off.

Stand-in deck stuck in its transient start
   Under signoff's start-up file (``ngbehavior=hsa``), the decks with the oscillator stand-in failed their
   operating point by gmin and source stepping and then stayed in ngspice's transient start for more than
   15 minutes at tt and ff. The cause: the stand-in's phase turned during that transient start, which then
   never settled; with the stand-in's frequency set to zero the same deck started at once. The stand-in now
   holds its phase still until 0.1 ns (an internal source), and the runs with it keep their operating point.
   The first fix, skipping the operating point (``uic``), is gone: it started the pump's bias and dummy node
   from zero, and the tt settling run then swung vctrl between 0.28 and 1.30 V without locking (band 8,
   trim 6, run outside signoff with its settings on the fit of the clean-clone CI run of 2e98380).

Early/late flop metastable in the settling run
   With its operating point back, the tt settling run held the divider within 1.7 ps of the reference from
   0.93 us on, until the early/late flop, which samples at the balance that calibration sets, went metastable:
   the solver's step fell to femtoseconds, the offset wandered to -15.6 ps and the run missed lock with
   12.4 ps of drift. In the settling run the flop is now its input load alone (nothing there reads late), and
   the same run locked with 2.85 ps of drift (run outside signoff with its settings, on the fit of
   ``signoff sim signoff/figil.toml blocks --corner tt``). An XSPICE divider stand-in was tried too: its
   events tripled the run's points, so the divider stays on transistors.

Pump enabled into a free vctrl
   In the short run, vctrl fell by 25 to 35 mV within 0.3 ns of its release and then by 0.35 V in 7 ns. The
   cause: the divider had run before the first reference edge and left the PFD's dn flop set, and with the
   reference 40 ps ahead of the divider that left-over dn paired each reference edge with the next cycle's
   divider edge, so the pump ran down for most of every cycle. The short run now starts with the divider
   40 ps ahead, adds a priming reference edge a period before the first, and lets hold go half a period
   before the first edge, with the preset on vctrl for 1 ns more to take the hold switch's charge.

Short run a divider period out of step
   The open-loop run that gives the short run's reference shift ran at 50 points a cycle, the short run at
   200. The divider's first count after the operating point took five output periods in one and six in the
   other, so the short run started 1.4 ns from its intended offset. The open-loop runs now start from the
   short run's controls and run at its step, and the divider's edges then agree.

Time step and the ring's frequency
   At 50 points a cycle the free-running transistor ring in the loop deck ran 1764 ppm below 700 MHz at the
   fitted vctrl of tt, and at 200 points 621 ppm below; injection moved it by 940 ppm at 50 points and by
   240 ppm at 200. Much of the fixed kick of the next entry is therefore the solver's, at the open-loop runs'
   coarse step. The open-loop runs that set the short run's preset now run at the short run's step. The ring
   bench still runs at 50 points a cycle, so the fitted bands sit about 0.1% low.

Short run's first move away from lock
   With the count right at tt, ss and ff, the short runs' divider offset first moved further from zero, by 16,
   3 and 9 ps over four cycles, before the pump brought it back (-52 to -34 ps at tt over 18 cycles), so
   ``sign_ok`` was 0 at every corner. Injection pulls the ring toward its own alignment, which the pulse
   generator's replica stages put about 150 ps from the PFD's zero (review R1). Those stages now have
   2.2 kohm loads and 180 uA tails, and the pulse generator bench gives a sample error of +18.9, +13.5 and
   +25.2 ps at tt, ss and ff.

Pump started before the first reference edge
   With pump_en high from the start, the PFD's state from the solver's start ran the first-cut pump for 20 ns
   before the first reference edge, and vctrl fell from 0.73 to 0.10 V. The short run now raises pump_en 1 ns
   before the first edge, as the sequencer does after it has held vctrl.

Injection started far from the crossing
   A short run started with the divider 150 ps ahead of the reference put the pulse about 215 ps after the s1
   crossing, far outside the injection bench's range of +-50 ps, and the divider offset ran from -181 to
   -669 ps in 20 cycles without turning back. The short run now starts 40 ps from lock.

Injection does not pull the ring in the loop deck
   In open-loop runs of the whole transistor deck at tt (injection on, pump off, trim 7, the cells before the
   converter and pump redesigns), the s1 crossing moved by about -8.5 ps a cycle whatever its place, from 24 ps
   after the pulse centre to 104 ps before it, and the divider offset moved the same way. The injection bench
   gives a pull of 0.2 of the error and a 4.3 ps move for an aligned pulse on the same ring. In the loop deck
   each pulse therefore acts as a fixed kick, which the pump must hold the ring slow against, as in the first
   loop (a 24.6 ps kick each reference cycle). The cause is not found. The two benches differ in the pulse
   source (pulse_gen against a MIM-coupled source), in the repetition of the pulses and in the ring's bias
   settling; each is to be tried in turn. The short run's ``sign_ok`` rests on the pump's correction, and its
   ``step_error_pct`` compares the injected model with the transistors.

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
   270 ps excursion of the divider phase after injection starts. The pump now keeps its bias lines connected and
   only steers units between vctrl and the dummy node (see Charge pump enable and boost).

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

Pump offset in time after the lower injection current
   Lowering the injection-mode current from about 25 to 15 uA left the net charge of an equal up and dn pair
   about where it was (0.88 fC against 0.96 fC at ss, 1.71 V, -40 C), so as a time offset it grew by about 1.6
   times, to 59 ps at 0.85 and 1.1 V against the quick check's 50 ps (make crossings on 77aceea, schematic). The
   charge comes mostly from the idle units' net current into the dummy node; the fix is open
   (``crossings:charge_pump:ss_cold``).

Boost units scaled by width alone
   To centre the fallback bandwidth over the corners the boost units were first narrowed by 0.82 at their 4 um
   length. At that length a narrower pfet carries relatively more current and a narrower nfet less, so the
   boosted up and dn currents came 4% apart, and the idle boost units' imbalance on the dummy node raised the
   unboosted offset from 4 to 18.6 ps (charge_pump bench through signoff sim at tt, schematic). Shrinking both
   width and length by about 0.9, with the sink 0.4% wider, keeps them matched and the offset at 4.05 ps.


Charge pump enable and boost
----------------------------

Figures in this section are from ``signoff sim signoff/figil.toml charge_pump`` at tt, schematic, with the
old cell run on the same bench where a before-and-after is given.

Pair charge off after pump_en and boost
   With pump_en and boost switching the bias lines and the reference resistor, a lock-like pulse pair was still
   up to 176% away from its settled charge 300 ns after pump_en rose, and 64 to 119% away 50 ns after boost fell
   or rose. Every unit now has a base and a boost source and sink that are biased all the time, and the controls
   only choose which of them may be switched onto vctrl. The same pairs are within 0.7% of their settled charge
   50 ns after each change.

Series enable switches lost charge
   The first cut put an enable switch between each source and its steering node and another from the source to
   the dummy node. The source's drain then sat behind the switch's resistance, held the charge of each turn-on
   edge past the end of the pulse and handed it to the dummy node. The equal-pulse offset went from -11 to
   -22 ps and a boosted up-leading pair came 21 to 25% short. Gating the switch drives of each group of units
   instead keeps the drain on the steering node, and the offset is +4 ps.

Pump-off drift through the steering nodes
   With the pump off, the steering switches still followed up and dn, so each idle steering node carried charge
   between the dummy node and vctrl on every pulse. With pulses running, vctrl moved by 2 to 8 mV/us on the old
   cell. The gated drives keep every switch to vctrl open while its unit is idle, and the drift is about
   0.001 mV/us.

Charge windows read the solver's zigzag
   Under trap the current through the zero-volt source at the pump pin zigzags by about 0.4 uA from point to
   point between pulses, so a 10 ns integral moved by up to 0.45 fC with where its window began, which read as a
   false 4 to 10% settling error. The bench now counts charge on 1 pF capacitors fed by current-controlled
   sources, whose voltage the solver integrates under its own step control.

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

Calibration against a converter copy
   The flop compares the s1 converter's output with a strobe sent through a copy of that converter, so the
   calibration balances the flop and not the injection. In the clean-clone CI run of 042eddc the injection alone
   held the divider 47, 54 and 22 ps (tt, ss, ff) from the pump's rest at the calibrated code. This is still
   the design in place, because the comparators tried in its stead (below) slowed the ring or set it back at
   every strobe.

Comparator on s1 slowing the ring
   A clocked comparator (StrongARM latch with 8/0.5 um input devices) on s1p and s1n themselves, strobed from
   the trimmed edge while the pulse is held off, with matched unclocked copies on s0, s2 and s3, was built and
   run. Its input devices draw 30 fC a strobe and carry more gate charge while it evaluates, and the ring ran
   2.3% slower with its strobe held high than low (740.9 against 758.7 MHz, ring_core's ring deck at tt, band 9
   at 0.8 V, schematic, on a copy of fb15ea1). Strobed for about 44% of each cycle in fallback and idle while
   injecting, it would step the ring by about 1% at every start of injection. Its idle copies alone also took the
   top band at ss to 729.4 MHz against the 730 MHz of range_high (blocks bench's ring deck at ss on fb15ea1,
   extracted). An always-biased preamplifier in front of the latch held the load steady (719.25 and
   719.35 MHz with the strobe low and high) but slowed the ring by 5.2%. The comparator was not adopted, and
   the flop stays until the ring has speed to spare at ss.

Comparator biased by its own output latch
   In that comparator's first cut the latch devices were 0.3 um long and a set-reset latch hung straight on its
   output nodes. The latch resolved only after both integrating nodes had fallen, the race then moved to the
   output nodes, and the set-reset latch's state loaded one of them more than the other. Rising and falling
   crossings balanced 36 ps apart, with every decision in between repeating the last one. Equal inverters
   between the output nodes and a NOR latch brought the two within 1 ps (retime_ff bench through signoff sim at
   tt on the trees before and at cc5faf3, schematic).

Strobe against the centroid over corners
   For that comparator the strobe must lead the switch's conductance centroid by the comparator's sampling
   delay. A strobe delayed by inverters and a MOS load alone, set at tt to +0.3 ps, missed a 2 ps budget by
   +8.4 ps at ss and -5.6 ps at ff, because the centroid carries the pulse width's RC. A res_high_po into a gate
   capacitor in the strobe path, like the width's, gave +1.6, -0.1 and -0.6 ps (pulse_gen and retime_ff benches
   through signoff sim at each corner on cc5faf3 and fb15ea1, schematic).

Strobe setting the ring back
   The comparator's clocked input pair changes its gate charge when its tail switches, and that charge comes
   from the ring's own nodes, so each strobe moves the ring's phase. With the
   comparator and its copies on all four stages, one strobe in the ring deck's 11 ns count took the top band at
   tt from 969.3 to 965.8 MHz with a 150 ps strobe, which is about 40 ps of phase a strobe. A double-tail
   latch, whose integrating nodes only ramp down together, did the same (969.4 against 966.2 MHz with a
   250 ps strobe, and 949.6 MHz with the strobe held high). Source followers between s1 and the latch cut the
   loss to about 17 ps a strobe (914.2 against 912.8 MHz) and still slowed the ring by 4.1%. At one strobe a
   reference cycle in fallback and none while injecting, any of these would set the ring about 0.35% apart in
   the two modes (ring_core's ring deck, band 15 at 1.25 V, through signoff sim at tt on copies of 1d9e806
   with the comparator of fb15ea1 restored, extracted ring; replica_bias's band units at 1.15 times binary and
   XMu at 11 um, except in the followers' runs, which kept replica_bias as it is).

Preamplifier on s1 slowing the ring
   An always-biased, cascoded preamplifier (the 4 um2 pair, a resistor tail and 3 kohm loads) in front of the
   double-tail latch kept the ring's frequency within 0.02 MHz whether the strobe was low, pulsed or high, so
   it neither kicks the ring nor loads it differently in the two modes. Its pair's gate charge, however, slowed
   the top band by 8.2% at tt (917.4 against 999.5 MHz with the flop) and 8.0% at ss (725.2 against
   788.0 MHz), and by 6.6, 5.4 and 4.5% with the tail at about 15, 8 and 4 uA. At those currents the pair
   works in weak inversion with its source lifted by the ring's common mode and its threshold raised by body
   effect, so the preamplifier has little gain and a slow output. With the tail at 8 uA the retime_ff bench found no balance within its scan with the strobe moved 200 ps either way (the same trees,
   and the retime_ff bench through signoff sim at tt with lead from -200 to 200 ps).

   The ring's speed can come from replica_bias without a new drawing. With its band units at 1.3 times binary,
   XMu at 11.5 um and XRf at 30 um, and a preamplifier of about 15 uA on every stage, the top band at ss reached
   781.2 MHz and the band overlaps were 28.9 to 40.4 MHz, but the higher Kvco (120 to 126 MHz/V at ff) took
   bw_injection at ff to 1.431 MHz against 1.4 (ring and blocks benches through signoff sim at each corner on a
   tree of the same kind). A comparator on s1 therefore needs about 8% of ring speed at ss beyond the 730 MHz of
   range_high, a Kvco that the pump's bandwidth rows still allow, and a preamplifier that follows s1 closely at a
   current that four copies can afford. None of these is in place, and the flop stays.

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

Control logic
-------------

Lock rule flagged every lock
   The testbench's own check of the lock detector counted the agree sample taken at the edge that released
   vctrl, which still belongs to a held cycle, so every lock in the first run was reported as early. The check
   now takes the 32 samples that end at the edge where lock rises, and the cycles before them must have hold
   low.

vctrl droops while a lost reference is detected
   When the reference stops, the PFD's dn output stays on and the pump drains vctrl until ``pump_en`` falls at
   the sixth divider edge (four counted edges behind a two-flop synchroniser). Against the nominal fit the ring
   fell from 700 to 653 MHz in that time, and the loop relocked in fallback about 0.5 us after the reference
   returned. The synchroniser was kept at first, because a count taken from its first stage would risk a
   metastable clear of lock. The detector has since been replaced (see Pump left running after a lost
   reference below).

Double clocking through adc_bridge
   With thresholds at a third and two thirds of vdd, every 100 ps reference edge passed through the unknown
   state, and Icarus took both 0 to x and x to 1 as rising edges. The band search in the d_cosim deck ran twice
   as fast as it should (first decision at 0.45 us instead of 0.80 us). The clocks now cross one threshold at
   vdd/2.

Input events dropped by d_cosim
   With that single threshold on every bridge input, ngspice 45 warned "simulated event is in the past" on
   nearly every time step (136,000 times in 2 us) and dropped those input events. The static inputs now go
   through a bridge of their own with separate thresholds, and the warnings are gone. Setting
   ``irreversible=0`` on the d_cosim model also silenced them, but then every output stayed low.

Pump left running after a lost reference
   The reference-loss detector counted four divider edges behind a two-flop synchroniser, so dn ran for five
   divider periods after the last reference edge and the model's vctrl fell by 0.47 V at tt, more than a band's
   spacing. Two fb-clocked counters cleared by the reference's level need no synchroniser and stop the pump at
   the second divider edge, and lock, injection, boost and pump_en are masked by restart, which falls only after
   the sequencer has cleared them, so lock does not pulse when the reference returns.

Calibration straight after a released trim
   Releasing a forced trim of 13 started a calibration eight cycles after injection stopped, before the
   fallback loop had settled, and it kept code 8 where the settled loop gives 9 (logic bench against the
   nominal model). The logic now waits 100 reference cycles in fallback before every calibration.

Logic outputs at zero in the loop decks
   XSPICE starts every d_cosim output at zero and Icarus sees reset's first level without an edge, so in the
   first settling deck with figil_ctrl the divider began at N = 5 and band 0 for half a nanosecond. Its first
   edges then fell one ring period away from those of the open-loop run that places the reference, the PFD
   started with a long dn pulse and vctrl fell by 0.13 V in a nanosecond. Reset is now a pulse from high, and the
   pins hold the preloaded logic's levels until 1.5 ns, when the bench checks that the logic drives the same.

Dead injection passing the short run
   The first quick check of the pump-off moves took the model's dead trajectory at the vctrl that the working
   injection's placement gives. With the pulse 31 ps off the crossing (the fitted model at tt) that vctrl left the
   free ring drifting by beta times that distance an edge, in the same direction as the pull, so the dead run
   moved 3.6 ps an edge against 3.8 ps with injection and passed. A dead switch is placed from its own placing
   runs, which move by the ring's drift alone, and that placement cancels the drift: the check now builds both
   trajectories through the bench's placement, and the dead one moves by 0.04 ps an edge and fails
   (tests/cases/make_short_run_pull.py on fit_tt.json, model).

Short run started at the injection's own rest
   Started 40 ps from the injected rest at the placing vctrl, without the vctrl step that brings that rest to
   zero, the short run's first edges showed the pull on any pulse position, but its window sat at the
   injection's rest rather than where the pump holds the loop. At ss the window measured -73.2 dBc and 1.59 ps of
   period jitter with the divider still 25 ps from settling and the pump's rest 58 ps away (loop bench through
   signoff sim at ss on a5491cc, extracted), figures that the locked loop does not have. The placement at zero
   offset was restored.

Short run moving away at the calibrated trim
   With the short run judged at the trim that calibration reaches on the transistors (4 at tt, one above the
   model's 3), the divider's offset first moved from -41.5 to -43.9 ps and only then decayed, to -17.2 ps over 18
   cycles (loop bench in the clean-clone CI run of 57171cd, schematic), so the sign check failed and the loop was
   not counted as locked at tt. Two causes were found in smoke runs of the short deck on the tt run's header. The
   ring's period settles from the operating point over about 50 ns (1422.0, 1427.9 and 1428.3 ps over the first
   three reference cycles against 1428.8 ps after them, vctrl held), which moved the offset by about -4 ps
   between the first two edges of a run whose first edge came near 25 ns. And the preset (the secant, plus half a
   fitted-Kvco step read from the injected ring's frequency) left injection alone resting near -55 ps, past the
   run's start, so the pulses pulled the offset away from zero while the pump dragged vctrl down by about 3 mV
   over 18 cycles. The short run now starts at the fifth reference edge, and two injected open-loop runs read
   where the pulses alone hold the divider (the rest, the mean offset plus the mean move over beta: -43.1 ps at
   tt, -53.8 at ss and -37.0 at ff) and move vctrl by the frequency step that brings that rest to zero. Started
   at the fifth edge, the logic let go at the first edge read agree from the priming edge's pairing with the
   divider edges of the 50 ns before any reference and left injection at tt and ss, so it is let go at the edge
   after. The short run then moves toward zero from the first edge at every corner, from -42.5 to -2.1 ps at tt,
   -43.9 to -4.7 ps at ss and -36.8 to -1.9 ps at ff (loop bench through signoff sim at each corner on 44e0f79,
   schematic).

Divider count moved by the vctrl preset
   With vctrl moved after the placing runs, the ss and ff short runs stopped at their preset check: vctrl read
   0.6292 V against 0.6441 V at ss. Their divider's first, irregular count had ended two ring periods later than
   in the placing runs (first divider edges at 5.27 and 15.21 ns against 2.44 and 12.35 ns at ss), so the
   reference sat 2.8 ns off the divider and dn was on when the preset let go. A 3.8 mV lower preset was enough to
   change that count at ss, while 3.4 mV at tt left it alone. The short run now holds the placing runs' vctrl
   until 20 ns, after that count has ended, and then moves to its own preset; the shift takes the divider's
   edges after 20 ns earlier by the new frequency's share of the time since.

Operating point lost with the logic in the deck
   The first short run with figil_ctrl in it stopped before its first time point (loop bench through signoff sim
   at tt on the tree before fba6984): "Too many analog/event-driven solution alternations". The whole deck's
   operating point flips the divider and flops across the bridge threshold from one iteration to the next. The
   logic's inputs are now held low until 1 ns, inside its reset, so no event changes during the operating point.

Trtol tightened by the logic's bridges
   ngspice lowers trtol from 7 to 1 for a deck with XSPICE devices, and the settling run with the logic then
   rejected about 80 points a reference cycle against 3 without it (loop bench through signoff sim at tt, the
   same run). The bridges are the only XSPICE devices, so the decks set xtrtol to 7, as the transistor decks ran
   before.

Calibration read while the fallback loop settled
   The first calibration run started the divider 20 ps ahead of the reference and read each code on two strobes
   from the fifth cycle on; the offset overshot to +9 ps and still moved by about 1 ps a cycle at the end, a swing
   near a trim step over the codes read (same run). It now starts 5 ps ahead and settles for eight cycles first;
   over the reads the offset then stayed within 1.8 to 3.4 ps at tt and -2.3 to -3.6 ps at ff, and moved from 3.5
   to 7.3 ps at ss (loop bench in the clean-clone CI run of 57171cd).

Pump enabled on the first reference edge
   With the logic leaving band search on the first reference edge of the settling deck, the pump started with
   the dn flop still set by the divider edge before it, and vctrl fell by 0.15 V before the first reference edge
   reset the PFD. The reference is now primed one period earlier, with the logic held in band search, so the
   PFD is idle when hold opens.

A band kept that cannot reach the target
   At ss and N = 5 band 8 counts 64.7 at vhold, which sits 0.22 of a count above the bottom of the fine range.
   On a read of 64 the search kept it, the loop could not run at 500 MHz, and the wait timed out into a second
   search: 21.1 us from reset (blocks bench in the clean-clone CI run of dc12fc1). A band is now kept only when its
   count reads below 64, so its true count lies below the target and vctrl only rises from vhold. The same bench
   gave 8.13 us at ss and N = 5 with one search (signoff sim on ea83aba, and the clean-clone CI run of 746a7f3).

Logic power over its allowance
   Through the stock flow the logic drew 1.79 mW at the fast corner and 1.22 mW at the slow one in the flow's
   report with its default activity, and 0.91 mW at tt in lock from the routed netlist's simulated activity, against
   0.5 mW (bench/flow.py and its power step run by hand outside signoff on the tree before 988fd90). The flops' clock pins and the clock tree took nearly
   all of it, with no data moving. Two clock gates now hold the sequencer, the registered controls and the
   registers still while the loop injects, which brings the logic to 0.40 mW at tt in lock (flow bench in the
   clean-clone CI run of 746a7f3).

Falling-edge outputs late after the clock gates
   With the gates in, the tree builder balanced the ungated flops against the gated branches with about 1 ns of
   delay buffers, and boost, launched on the falling edge, missed its 2 ns output budget by 0.41 ns at the slow
   corner (bench/flow.py run by hand outside signoff on the tree of 988fd90 before its constraint change). boost and mode now have a
   1 ns budget, which is still ahead of the pump's pulses in lock (review finding 105 keeps the faster path open).

Pump held off by the gated sequencer in the short run
   The loop decks force the logic's state at a preload and release pump_q at the pump's first edge. With the
   sequencer's clock gated while injecting with agree high, the released flop kept its forced zero, and an Icarus
   run of the wrapper with the short run's parameters kept pump_en low for 100 edges (review finding 102). The
   wrapper now gives the released flop its injecting level.

Cosim deck left unknown by the gated sequencer
   ``make cosim`` took rst_n low from time 0, which Icarus sees without an edge, so no flop was reset. The
   ungated sequencer had overwritten its unknown state at the first edges, but with the state unknown the gate's
   enable is unknown too, so the flops never clocked and the band read back as 7.5, an unknown code, to the end
   of the run (``make cosim`` on f2d8dea). The deck now resets with a pulse from high, as the loop decks do.


Loop model
----------

The figures in this section come from the loop model fitted to the block benches at tt (schematic), the fit that
the blocks bench makes at that corner, unless they are named as transistor figures.

Slow tail after injection starts
   The first transistor loop crept by about 5 ps over 20 reference cycles 0.45 to 0.8 us after injection started,
   with the early/late flop late on every cycle at the preset trim code 4. The model shows the same. In a loop
   locked in fallback the s1 crossing lies 781 ps after the reference edge, and the pulse at code 4 comes 69 ps
   before it. Once injection starts, every pulse pulls the crossing about 21 ps earlier (a share of 0.24 at that
   error, plus the 4.3 ps that even an aligned pulse moves it in the injection bench). The ring must then run
   0.25% slower, so vctrl has to fall by 17 mV, and only the pump can move it, at the injected loop's reduced
   gain. The sampled loop with injection has a unity gain of 1.0 MHz, carried by the filter's proportional path,
   but its slowest closed-loop pole is real and lies at 0.65 MHz (a time constant of 244 ns), near
   g f_z' / (1 + g) with g = 0.51 and f_z' = 1.74 MHz. The tail of the phase error decays with that pole, not with
   the bandwidth. From a fallback lock at code 4 the model drifts by 7.5 ps over cycles 45 to 65 after injection
   starts and by 4.5 ps over cycles 60 to 80. At code 7, where the model's calibration stops, the drift is 2.1
   and 1.2 ps, and at code 8 it is 0.7 and 0.3 ps.

   The fix is to let the delay calibration set the trim before injection starts, so that the pulse lies within
   a trim step of the crossing and vctrl moves by about 5 mV instead of 17 mV. The lock window must then open no
   earlier than four tail time constants (1 us) after injection starts. A faster tail needs a larger g f_z', which
   the bandwidth row limits, so it is not proposed.

Fallback acquisition rings
   From a 150 ps start the first transistor loop's phase error swung past 250 ps both ways with a period near
   0.5 us. The fitted fallback loop alone does not ring. Its unity gain is 4.7 MHz with 56 degrees of margin, its
   closed-loop poles are a complex pair with a damping of 0.91 and a real pole, and from a pure 150 ps step the
   error undershoots once, to -24 ps, and stays within 5 ps of its final value after 25 cycles. The transistor
   run is not a pure phase step. It releases vctrl from vhold (0.570 V), while lock in band 7 needs 0.601 V, so
   the ring starts 3.3 MHz slow and loses 47 ps a cycle. It also starts the pump with pump_en, whose bias takes
   300 to 500 ns to come up. With the same vctrl start and a pump current rising as 1 - exp(-t / 500 ns), the
   model's error runs to +524 ps, swings back to -82 ps and returns to +17 ps, a period of 0.53 us. With the
   pump at full current from the start, the same vctrl start peaks at +177 ps and does not swing back. The model
   therefore puts the period and most of the swing on the pump's slow start, and the rest of the negative swing
   on the charge that the pump's bias kick delivers, which the model does not hold.

   The fix is a pump whose bias keeps running while pump_en and boost are low, so that its current is right at
   the first pulse. The loop bench should start at the model's lock vctrl (vctrl_n7 of the blocks bench), so that
   its start is the phase step that the step_agreement row compares, or the model must be given the same vctrl
   start.

Fallback bandwidth over its row at ff
   The blocks bench computes both unity-gain frequencies of the sampled loop at its corner. The table comes from
   `signoff sim signoff/figil.toml blocks` at tt, ss and ff, with the model fitted to the schematic block benches.

   ====== ==== ======= ============== ============ =============== ====
   corner N    band    Kvco, MHz/V    injection,   fallback, MHz   fallback,
                                      MHz          (margin, deg)   Kvco pump
   ====== ==== ======= ============== ============ =============== ====
   tt     5    2       100            0.92         4.43 (55.8)     4.43
   tt     6    4       104            0.96         4.57 (55.9)     4.32
   tt     7    7       108            1.01         4.72 (56.0)     4.46
   ss     5    6       80             0.97         3.35 (57.1)     4.07
   ss     6    9       80             0.97         3.36 (57.1)     4.08
   ss     7    12      83             1.02         3.47 (57.3)     4.03
   ff     5    0       121            1.03         5.70 (54.0)     4.77
   ff     6    1       124            1.06         5.80 (54.0)     4.85
   ff     7    3       126            1.09         5.91 (54.1)     4.94
   ====== ==== ======= ============== ============ =============== ===========

   At ff the fallback loop is 0.31 MHz (5.5%) over the specification's 5.6 MHz at N = 7, and 0.10 and 0.20 MHz
   over at N = 5 and 6. The pump's current times the filter resistor holds within 6% over the corners (1.02,
   0.97 and 1.07 V), as planned, so the fallback bandwidth follows Kvco. The injected loop stays in its row
   because the injection strength rises with Kvco over the corners (a share of 0.13 at ss, 0.21 at tt and 0.28
   at ff) and its gain falls as (1 - beta) / beta.

   The proposed fix sets the boosted pump current from a measured Kvco, as I = I_design (100 MHz/V) / Kvco in
   steps of 1/16, and leaves the injection current alone, since indexing it too would raise the ss injected
   bandwidth to 1.29 MHz. The last column gives the model's fallback bandwidth with that pump, 4.03 to 4.94 MHz
   with at least 52.9 degrees of margin. A table indexed by band cannot do it, because the band that reaches
   700 MHz moves against Kvco over the corners (band 3 has 101 MHz/V at tt and 126 MHz/V at ff). figil_ctrl can
   measure Kvco during band search by counting the divider over 512 reference cycles at vhold and at a second
   held level 0.4 V higher, which resolves Kvco to about 3% at N = 7 and adds about 10 us to the lock time. The
   option is `index_by_kvco` of `model.analysis.bandwidths`, and the blocks bench prints it as
   `bw_fb_mhz_kvco_pump_nN`.

Injection strength fitted off the loop
   The injection deck drove the ring's switch through an ideal 32 fF at band 7 and 0.85 V, which overstated
   beta by about 1.7 times (0.21 against 0.114 at tt), so the injected bandwidth read 1.05 MHz and passed. Driven
   through pulse_gen's own network at the band and vctrl that the search reaches, the fit gives 1.87 MHz at tt,
   1.51 at ss and 2.03 at ff (blocks bench through signoff sim, model fitted to schematic benches), and the
   injection-mode pump current was lowered to bring it back inside the specification's range.

Step comparison started at the transistor vctrl
   Starting the model's short run at the transistors' preset vctrl gave a 147% step error at tt, because the
   fitted band line runs about 2100 ppm off the transistor ring there and the injected offset settles where the
   pulse's move cancels the ring's own frequency error, about 9 ps for each 100 ppm at beta 0.11. The model is
   now started at the vctrl where its line runs at the transistor ring's free-running frequency at the preset,
   which the open-loop runs measure before the short run.

Injection deck vectors lost between runs
   A vector made with let after a tran belongs to that run's plot and is gone after reset and the next tran
   ("vector lead is not available"). Every such vector is now made before the first tran.


Quadrature
----------

Converter edge moved by its own offsets
   Only the rising edge of each converter sets a phase, and in the first cut that edge moved by 69 ps (one
   sigma, 12 converters in two mismatch runs at tt, each on an ideal 700 MHz ring node, schematic) while the
   mean of the rising and falling delays moved by only a few picoseconds. An offset at a node that slews
   slowly moves the two edges in opposite directions, so the mean hides it. In the first cut that node is the
   push-pull output, which swings between the rails with tens of microamperes and gates of 230 mV.

Second pair with a mirror load
   An 8 um2 standard-vt input pair, source followers and a second pair with a PMOS mirror load gave 16 to 50 ps
   on the rising edge and 550 to 800 ps of delay in runs of the same kind. The mirror output again slewed across most
   of the supply, the followers' 10 uA sinks could not pull the second pair's gates down, so the followers
   followed only the peaks, and a standard-vt second pair left its tail in triode. A complementary
   self-biased amplifier and a differential cascode latch did not switch at all, because an nfet and a
   standard pfet at L = 0.15 need about 1.6 V together and the latch's PMOS held its state.

Transimpedance inverter on the mirror output
   A resistor from the first inverter's output to its input holds the mirror output at that inverter's own
   threshold, so it no longer slews across the rails. With lvt followers, a 1 um2 second pair and two
   inverters after it the rising edge moves by 17 ps and the delay is 385 ps, and the converter swings fully
   at 1.1 GHz at ss, 1.71 V and -40 C (cml2cmos bench, 615 to 670 ps there). With one inverter after it the
   edge moved by 11 ps, but the output lost a third of its swing into the divider at that corner. The
   remaining spread is expected to come from the second pair and its minimum-length PMOS mirror (about 18 mV
   of offset by the kit's matching figures) over the slow fall of the followers. The delay, spread and power
   bounds stay a listed miss.

Ring node capacitors
   The 8 um2 pair and its Miller capacitance load each ring output by more than the 32 fF of MIM node
   capacitance that can be given back. With the node capacitors removed, band 7 runs at 681 MHz at vctrl
   0.85 V where it ran at 733 MHz with the first-cut converters (quad bench at tt, schematic). The ring_core
   bench at tt now gives 368 to 1047 MHz over the bands against 397 to 1118 MHz, so the band table sits about
   7% lower, and the quad bench uses vctrl 1.05 V.

Spacing rows missed
   The first cut gave 67, 110 and 88 degrees at 3 sigma over 15 mismatch samples, and two of its converters
   stopped switching. With the converter above, the quad bench over 30 mismatch samples at tt (schematic) gives
   3 sigma spans of -20.5 to 20.6, -21.7 to 25.9 and -28.9 to 27.7 degrees for spacing_90, spacing_180 and
   spacing_270, and every converter switches in every sample. Of each spacing's sigma of 27 to 37 ps, the
   converters' delay differences give 27 to 36 ps, the ring 2.7 to 3.6 ps and the out_buffers 3.6 to 4.7 ps.
   Without mismatch the largest spacing error is 0.03, 0.06 and 0.09 degrees at tt, ss and ff, so
   spacing_corners is met.

Drawn ring
----------

Bands low on the drawn ring
   Magic's extraction of the first drawing put 40.4 to 40.7 fF of wiring on each ring output, where the schematic
   had carried 5 fF of estimate, and the ring ran about 11% slower: range_high_drawn read 719.7 MHz at ss against
   730 (extracted, ``signoff run signoff/ring_core.toml`` on 69b37de), and figil's ring bench gave bands from
   331.4 to 909.3, 266.1 to 719.2 and 410.5 to 1133.4 MHz with smallest overlaps of 31.3, 24.1 and 29.9 MHz at tt,
   ss and ff (extracted, ``signoff sim signoff/figil.toml ring --corner ...`` with the layout key set). About a
   third of that wire lay in the channel that carries the eight outputs between the stages; the rest lies beside
   the pair's and the loads' own fingers. The channel's tracks are now 0.16 um wide between 0.14 um shields 0.3 um
   away and run only from the first riser on any track to the last, and the injection switches of stages 1 and 3
   are turned round, so that neighbouring risers of two switches carry outputs 45 degrees apart rather than 135.
   That took each output to 37.5 to 37.7 fF and range_high_drawn to 730.8 MHz at ss (extracted, ring_core's
   ``signoff run`` in the clean-clone CI run of 0a2943d), met by 0.1%. The ring's sizes made up the rest. The main
   tail is 13 units against the replica's 12, 52 um with a 21.84 um load, which lifts every band and the lowest
   most, and the band 1 and band 2 fingers are 4% over binary, because band 2 fell short of its weight and made the
   step from band 7 to band 8 the widest (25.0 MHz of overlap at ss without it). The bands now run from 360.9 to
   950.0, 289.1 to 750.6 and 447.6 to 1185.3 MHz with smallest overlaps of 36.8, 29.9 and 40.8 MHz and Kvco of
   93.2 to 100.7, 72.1 to 76.9 and 113.2 to 124.3 MHz/V at tt, ss and ff (extracted, figil's ring bench through
   ``signoff sim`` at each corner), and range_high_drawn reads 952.2, 752.5 and 1184.8 MHz (extracted,
   ``signoff run signoff/ring_core.toml``, which ended with DRC, LVS and pex passed and the layout fault caught).

Ideal elements in the ring's netlist
   LVS takes no ideal element, so the 5 fF wire estimates on the outputs, the 10 fF on vbn and vbp and the 10 fF
   standing for the p-well's junction to the deep n-well are out of ``cells/ring_core.spice``, and the deep
   n-well's ps2dn diode to the substrate too, because Magic extracts that diode only under the photodiode marker,
   which merges the isolated p-well into vss. A first try took them out while figil's benches still simulated the
   schematic: that ring ran about 2% faster at ss, and band search at ss kept band 13, which needs vctrl 0.447 V
   at N = 7, below the 0.45 V bottom of the fine range, so the blocks and loop benches stopped there (clean-clone
   CI run of 0a2943d, stopped after the ring bench, schematic). The loads went back until figil's benches
   simulated the extraction, which carries the wire that they stood for; with the re-sized ring the search at ss
   now lands on band 15 at 0.572 V (blocks bench through ``signoff sim`` at ss, extracted).

Extraction's processor time
   Magic writes every gate stripe of a multi-finger transistor as a device of its own, so the drawn ring came
   out as 308 transistors against the schematic's 128, and each is a BSIM4 evaluation at every time point: the
   ring deck of the blocks bench took 165.9 processor s at tt against 75.6 on the schematic, the injection deck
   104.4 against 63.2 (``signoff sim signoff/figil.toml blocks --corner tt``, extracted, beside other runs), and
   trials outside the main line put the loop bench at 1.35 to 1.45 times the schematic's processor time a point,
   about 40 processor minutes more in CI than the 200 allow. ``make gds`` now merges the stripes that share
   model, gate, bulk, length, width and both diffusion nets into one device with nf set to their count and the
   areas and perimeters summed on each net (``layout/merge_fingers.py``), the reduction that LVS makes too, and
   copies every resistor, MIM and parasitic capacitance; that netlist, 136 transistors, is the one that
   ``extracted`` names in both configurations, and signoff checks that it matches the schematic and holds
   Magic's capacitance. figil's ring bench at tt read 360.87 to 949.93 MHz with 36.778 MHz of overlap on it in
   72.7 processor s, against 360.85 to 949.97 MHz and 36.771 MHz in 109.6 s on Magic's own netlist (both
   extracted, ``signoff sim`` at tt, the second beside other runs).

Injection weak on the drawn ring
   The same 39 fF on each output cut the injection strength at the searched band and vctrl to 0.080, 0.057 and
   0.117 at tt, ss and ff, against 0.114, 0.081 and 0.169 on the schematic, and the model's tracking bandwidth with
   injection at N = 7 rose to 1.30, 1.00 and 1.53 MHz, over the 1.4 MHz limit at ff (extracted, ``signoff sim
   signoff/figil.toml blocks --corner ...``). The switch and its three dummies were widened to 0.65 um, which gave
   beta of 0.104, 0.079 and 0.145 and 1.09, 0.82 and 1.27 MHz (the same bench, extracted). That cure was wrong,
   because the pulse_gen decks, which copy the switch as the load of inj, left out the 3.45 fF that the extraction
   puts on inj inside the drawn ring. With it the pulse peaked at 2.5625 V at tt, under the 2.6 V of the pulse
   generator's quick check (pulse_gen bench through ``signoff sim`` at tt), and the injection deck, which drives the
   drawn ring, had been fitting beta on that low pulse. pulse_gen's coupling capacitor is now 63 fF against 50,
   which restores the peak to 2.633, 2.525 and 2.725 V at tt, ss and ff. At 0.65 um beta then rose to 0.132, 0.095
   and 0.186, and the model put the tracking bandwidth at 0.86, 0.68 and 0.96 MHz, under the 0.7 MHz floor at ss
   (loop bench fits through ``signoff sim``, stopped after the fit, extracted). The switch and its dummies are back
   at 0.5 um, and the blocks bench reads beta of 0.101, 0.070 and 0.148, a tracking bandwidth of 1.11, 0.89 and 1.25
   MHz and a fallback bandwidth of 3.97, 2.96 and 5.04 MHz, with the pulse at 2.636 V at tt (extracted, the blocks
   and pulse_gen benches through ``signoff sim`` at each corner).

Switch probe lost in the extraction
   The injection sweep read the switch's gds and cgg through ``@m.xring.xmi1``, a name that Magic's extraction
   renumbers, so ngspice stopped at the probe and the sweep measured nothing on the drawn ring. The deck now
   measures from the terminals at the ring's balanced operating point, with inj at rest and then held at the pulse's
   peak: the on-resistance is the inverse of the change in the real part of s1's differential admittance at 1 MHz,
   and the capacitance is that of the inj pin at 100 MHz, its wire included. At tt it reads 3312 ohm with a 2.654 V
   peak and 3.9 and 4.3 fF (extracted, ``signoff sim signoff/figil.toml injection_sweep --corner tt``). On the
   schematic it reads 2443 ohm with a 2.781 V peak, where the device's own gds at the same point gives 2193 ohm
   (``--schematic``).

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

Converter timed by the differential crossing (attempt 2)
   The second design drops the single-ended gain stage. An 8 um2 standard-vt pair and a 2 um2 second pair,
   both resistor-loaded and fully differential, drive two self-biased inverters through 50 fF MIM capacitors.
   About 1 Mohm from each inverter output to its input holds that input at the inverter's own threshold, a
   weak cross-coupled pair keeps the two sides together, and the output is taken after one more inverter.
   In the cml2cmos_spread bench (eight converters on ideal 700 MHz ring nodes, 10 mismatch samples at tt,
   schematic) the rising edge moves by 4.5 to 5.4 ps one sigma against 20 to 25 ps for the first redesign.
   The differential crossing after the first pair moves by 2.0 ps, after the second pair by 3.4 ps, and
   between the inverter outputs by 2.8 ps, so the single-ended output inverter adds the rest.

Latch stronger than the inverters
   With the main inverters at L = 0.3 and the cross-coupled pair at minimum length, the latch held its state
   against the 0.3 V coupled into the inverter inputs, and one converter of each pair did not switch. At
   minimum length for both, the latch still fought the inverters and the edge sigma rose from 6 to 9 ps. The
   latch now has L = 0.5, which only aligns the two sides.

Slow stages and small inverters
   With 44 uA in each pair and 7 k and 10 k loads the converter took 480 ps and its edge moved by 9 to 10 ps.
   Twice the current at half the load gave 350 ps and 6 ps. The main inverters set the next share: at 1 um
   and 2 um (nfet, pfet) the edge moved by 11 ps, at 2 um and 4 um by 6 ps, and at 4 um and 8 um by 5 ps,
   because a wider inverter drives its output past the output inverter's threshold faster. A 100 fF coupling
   capacitor loaded the second pair more than it added swing and gained nothing.

Start-up memory of the coupling
   The feedback resistor and coupling capacitor hold the inverter inputs for about 50 ns, so a level held for
   10 ns in pulse_gen does not drift back across the threshold. The converter therefore settles slowly after
   the ring starts, and in the cml2cmos_spread bench the converters whose input first rose lag those whose
   input first fell by 8 ps at 5 ns and by 5 ps at 20 ns. A 340 kohm resistor halved the settling time but
   made the lag 15 ps at 5 ns. The quad bench measures from 6 ns, so part of its spacing_180 mean comes
   from this lag and not from a steady-state error.

Power
   The two 88 uA pairs alone take 320 uW, and the cml2cmos bench at tt gives 590 uW at 700 MHz into
   out_buffer against 180 uW, with 347 ps of delay against 60 to 150 ps. Both stay a listed miss. The
   converter swings fully at 1.1 GHz and through a 10 ns held level at tt and at ss, 1.71 V and -40 C, where
   it takes 498 ps, and its duty cycle is 49 to 50% (cml2cmos bench, schematic).

Spacing rows with the crossing-timed converter
   Over 29 of the 30 mismatch samples at tt (quad bench, schematic; sample 28 had not finished) the 3 sigma
   spans are -4.5 to 5.3, -6.7 to 5.7 and -6.3 to 6.0 degrees for spacing_90, spacing_180 and spacing_270,
   against -20.5 to 20.6, -21.7 to 25.9 and -28.9 to 27.7 with the first redesign. Of each spacing's sigma of
   6.6 to 8.3 ps the converters give 7.1 to 8.6 ps, the ring 3.2 to 3.7 ps and the out_buffers 2.9 to 4.0 ps,
   so the buffers are now a visible share and must be sized up next. Without mismatch the largest spacing
   error is 0.22, 0.22 and 0.14 degrees at tt, ss and ff, against 0.03, 0.06 and 0.09 before, most likely
   from the start-up lag above, so spacing_corners stays met. The three spacing rows stay a listed miss.

Second converter not adopted
   Ten copies of the crossing-timed converter would take about 5.9 mW, 3.2 mW more than the first redesign,
   which puts the loop's supply power over its 10 mW row by the figures above. The cell in ``cells/`` is
   therefore still the first redesign, and the second design with its cml2cmos_spread bench is kept in the
   history, in the merge of the branch that holds commit 1c8ab13. Its stage currents must come down without
   giving back the edge spread before it can replace the first.
