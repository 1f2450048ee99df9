# FIGIL

FIGIL is an injection-locked clock multiplier for the DDR PHY of a SKY130 memory-controller chip at 1.8 V. It
multiplies a 100 MHz reference by 5, 6 or 7 and hands the PHY four CMOS phases at 0, 90, 180 and 270 degrees,
with a lock flag and a mode flag. A four-stage differential ring with PMOS triode loads runs at N times the
reference. Once a reference cycle a short pulse turns on an lvt NMOS switch across the outputs of ring stage s1,
which is meant to pull that stage's crossing to the pulse and so remove most of the ring's accumulated phase
error. A charge-pump loop holds the ring's free-running frequency at N times the reference. On loss of lock the
same loop runs as a plain charge-pump PLL with injection off and the pump current at three times its injection-mode
value.

```
 ref_in --> ref_buffer --> pulse_gen ---------- inj ---------> ring_core (s0..s3) --> cml2cmos x8
                            |  |  \ strobe                        ^ vbn vbp         |  |  |  |
                            |  |   v                              |                 |  |  |  +-> dummies (s3)
                            |  |  retime_ff <-- d ----------------|-----------------+  |  +----> out_buffer x4 --> clk0..clk270
                            |  |     | late                       |                    |           (s0, s2)
                            |  |     v                       replica_bias <-- vctrl    v
                            |  +-- ref_pfd --> pfd <-- fb -- divider (5/6/7) <-- s1 converter
                            |                   | up dn agree          ^ n_sel
                            v                   v
                       figil_ctrl          charge_pump (boost, hold, pump_en, n_sel) --> loop_filter --> vctrl
```

Every analog block is a hand-written SPICE subcircuit under `cells/`, on the PDK's devices, and
`cells/figil_analog.spice` connects them with wire loads estimated from a floorplan sketch. The control logic
`figil_ctrl` (`rtl/figil_ctrl.sv`, described in `doc/logic.rst`) holds the registers, the start-up sequencer, band
search, delay calibration, lock detection and the fallback. The loop model under `model/` is a sampled loop with
one sample a reference edge, fitted at each corner from the block benches.

ring_core is the one drawn block. `layout/ring_core.py` draws it with klayout.db: four stages drawn alike side by
side, the eight outputs in a shielded channel between the pairs and the loads so that each carries the same wire,
the injection switch and its three dummies in an isolated p-well inside a deep n-well, and the bias resistors and
MIM capacitors at the side (`doc/plots/ring_core_layout.png`). `make gds` draws it into `build/gds/ring_core.gds`,
has `signoff extract` write Magic's netlist of it, and merges the gate stripes of each device in that netlist into
one device (`layout/merge_fingers.py`), which cuts 308 transistors to 136 and the ring's simulation time to about
the schematic's. Every bench of both configurations simulates that merged extraction. The drawing measures
5426.8 um2 and passes DRC in the kit's KLayout deck and in Magic's full rules and LVS against
`cells/ring_core.spice` (ring_core's `signoff run` in the CI run below).

## Results

Every figure below comes from signoff's own corners. "CI run" means the clean-clone `.ci/run` on commit 6615944
(see Sign-off), which gave every row's figure of the run on 1ae6d0c again. Extracted figures simulate the merged extraction of the drawn ring with every other block as its
schematic, and model figures come from the loop model fitted to those block benches at the same corner. Beside
them, the schematic figures of the clean-clone CI run of 57b2f9f show what the drawing changed.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest ring frequency (range_low) | 480 MHz | 361.1 | 290.0 | 446.7 | ring bench, extracted, CI run |
| highest ring frequency (range_high) | 730 MHz | 950.6 | 752.3 | 1183.9 | ring bench, extracted, CI run |
| smallest band overlap | 20 MHz | 36.8 | 30.0 | 41.0 | ring bench, extracted, CI run |
| top of band 15 on ring_core alone (range_high_drawn) | 730 MHz | 952.9 | 753.1 | 1185.6 | ring_core's ring bench, extracted, CI run |
| Kvco over the bands | | 93.2 to 100.8 MHz/V | 72.2 to 77.0 | 113.1 to 124.4 | ring bench, extracted, CI run |
| spacing errors 0-90, 90-180, 180-270, 3 sigma span, 30 samples | +-4 deg | -21.8 to 20.1, -22.5 to 26.6, -22.4 to 20.6, not met | | | quad bench, extracted, CI run |
| injection strength beta at the searched band and vctrl | | 0.101 | 0.070 | 0.148 | blocks bench, extracted, CI run |
| tracking bandwidth with injection (unity gain of the loop gain), N = 7 | 0.7 to 1.4 MHz | 1.11 | 0.89 | 1.25 | blocks bench, model, CI run |
| fallback bandwidth (unity gain of the loop gain), N = 5, 6, 7 | 2.8 to 5.6 MHz | 3.88, 3.95, 3.97 | 2.90, 2.92, 2.96 | 4.96, 5.02, 5.04 | blocks bench, model, CI run |
| lock time from reset, worst of N = 5, 6, 7, one band search each | 25 us | 9.5 | 8.1 | 11.0 | blocks bench, figil_ctrl against the fitted model, CI run |
| band that search reaches, N = 7 | | 9 | 15 | 5 | blocks bench, model, CI run |
| trim that calibration reaches on the transistors, model's trim | | 4, 3 | 5, 4 | 4, 1 | loop bench, fallback-locked transistor run, extracted, CI run |
| late fraction at that trim, one code below, one code above | | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | loop bench, extracted, CI run |
| settling run: locked, drift over 20 cycles, lock flag, fallback after the jump | 1, 5 ps | 1, 0.01 ps, 1, 1 | 1, 0.29 ps, 1, 1 | 1, 0.0005 ps, 1, 1 | loop bench, stand-in oscillator, figil_ctrl, CI run |
| short run: offset at the first edge and at the window, the model's at the window | toward zero | -42.7, -6.3, +2.9 ps | -43.6, -10.7, +7.3 ps | -35.3, +0.5, -0.9 ps | loop bench, extracted, figil_ctrl, CI run |
| short run, pump off over three edges: worst ratio of a move to the fitted pull | 0.5 to 1.5 | 1.27 | 1.43 | 1.40 | loop bench, extracted, CI run |
| injection's rest at the placing vctrl, pump's rest at the calibrated code | | -45.1, +1.5 ps | -52.3, +6.0 ps | -20.3, +1.1 ps | loop bench, injected open-loop runs and the calibration run, extracted, CI run |
| pulse offset: the injection's rest less the pump's | half a trim step | -46.6 ps (-2.3 steps) | -58.4 ps (-1.8) | -21.4 ps (-1.5) | the same |
| the model's fallback rest | | -11.9 ps | -5.0 ps | -17.9 ps | loop bench, model fitted at the corner, CI run |
| step response, model against transistors, pump off over three edges in both | 20% | 26.3, not met | 41.1, not met | 12.9 | loop bench, extracted, CI run |
| loop locked (lock_typical at tt, lock_corners) | 1 | 1 | 1 | 1 | loop bench, extracted, CI run |
| short run: spur | -32 dBc | -50.5 (schematic -47.2) | -55.4 (-51.2) | -50.4 (-45.0) | loop bench, extracted, CI run; schematic, run of 57b2f9f |
| short run: period jitter | 20 ps | 4.46 (schematic 6.18) | 2.78 (4.18) | 4.22 (7.84) | the same |
| short run: narrowest pulse over the jump | 70% | 97.6 (schematic 97.4) | 96.4 (96.2) | 97.4 (97.3) | the same |
| short run: power with 0.5 mW for the logic | 10 mW (tt) | 8.80 mW (schematic 8.48) | 8.11 mW | 10.28 mW | loop bench, extracted, CI run |
| loop bench processor time a corner | | 2584 s | 2343 s | 2663 s | loop bench's processor_s, CI run (3135, 2804 and 3443 s on 1ae6d0c) |
| logic bench: failed cases, unknown outputs and registers after reset, gated against ungated outputs | 0 | 0 of 56, 0, 0, 0 | | | logic bench, figil_ctrl against the model plant, CI run |
| logic through the stock flow: routing and antenna violations | 0 | 0 | | | flow bench, routed netlist, CI run |
| logic: worst setup slack, slow and fast corner, 5% derate | 0 ns | 0.150, 2.213 ns | | | flow bench, routed netlist with extracted parasitics, CI run |
| logic: worst hold slack, slow and fast corner, 5% derate | 0 ns | 0.187, 0.117 ns | | | flow bench, routed netlist with extracted parasitics, CI run |
| logic: power in lock with injection at tt, routed netlist's simulated activity | 0.5 mW | 0.40 mW | | | flow bench, routed netlist with extracted parasitics, CI run |
| logic: cell area | | 7928 um2 | | | flow bench, routed netlist, CI run |

Spur, period jitter, power and the narrowest pulse are judged at the trim that calibration reaches on the
transistors, and are met at every corner on the extracted ring, where spur and period jitter come out lower than
on the schematic; the cause was not studied. figil_ctrl raises the
lock flag in the settling and short runs at every corner and falls back after the 2.5 ns jump, and the short run
corrects toward zero from its first edge, so the loop is locked at every corner. With the pump off over its first
three edges each move lies within 0.5 to 1.5 times the fitted pull, so the injection itself pulls the transistor
ring. The calibrated pulse still sits 1.5 to 2.3 trim steps early of the ring's crossing, because the early/late
flop compares the s1 converter's output with a strobe through a converter copy. Clocked comparators on s1 itself
set the ring back at every strobe, and an always-biased preamplifier in front of one slowed the ring by 4.5 to
8.2% (ring_core's ring deck through signoff sim at tt on copies of 1d9e806, extracted ring), so none was adopted
(`doc/failures.rst`; `budget:pulse_offset`). Under mismatch the flop's path puts the pulse centre -79.0 to
+29.3 ps from the crossing at 3 sigma over 28 samples at tt, 2.7 trim steps (`make calibration-mismatch` on
6615944, schematic; `doc/calibration.rst`). The model, with the pump held off over the same three
edges, misses the step response by up to 41%, and its fallback rest lies 11 to 19 ps from the transistors'. It
predicts the calibrated trim within one code at tt and ss and misses it by three at ff. Band search keeps a band only when its count reads
below the target, so at the temperature and supply of the search the kept band always reaches the target from
vhold and lock comes after one search at every N and corner. The band is not tracked after the search
(`doc/logic.rst`, Sequence). The whole transistor loop of `doc/loop_whole.rst` ran on the schematic ring.

figil_ctrl passes the stock OpenROAD flow for sky130hd (`flow/`, the flow bench): routed with no violation and no
negative slack at the slow and fast corners with a 5% derate. Two clock gates keep most of its flops still in
lock, and its power in lock with injection is judged at tt from the routed netlist's simulated activity, against
the 0.5 mW that the loop's power row adds for the logic (`doc/logic.rst`, Implementation).

The quick checks of `make test` in the CI run gave 304 passed and 5 listed misses (xfail).

`doc/plots/tuning_curves.png` shows every band's frequency against vctrl at tt and `doc/plots/lock_transient.png`
the settling runs at tt, ss and ff, both from the clean-clone CI run of bdf158b (schematic, before figil_ctrl was
in the decks). Both come from the scripts under `doc/plots/` (which `make plots` runs), given those runs' logs.

## Running

Every bench runs through signoff's own corners. One block bench at one corner:

    make bench-divider CORNER=ss

The loop bench at one corner, as sign-off runs it, and the whole transistor loop outside CI:

    make loop CORNER=tt
    make loop-whole CORNER=tt

Where calibration puts the pulse over 30 fixed-seed mismatch samples at tt, outside CI (`doc/calibration.rst`):

    make calibration-mismatch

The loop bench first fits the model to the block benches at its corner (the same fit as the blocks bench) and
takes band and vctrl from the model's band search. figil_ctrl runs in the loop's decks under Icarus through
ngspice's d_cosim (`bench/loop_ctrl.sv`), its bridges set from the kit's gates at the corner
(`bench/ctrl_gates.sp`: an inv_1's threshold, a dfrtp_1 behind a buf_2 for the delay and edges at a control pin).
A loop run cannot hold the microseconds of search, lock and calibration, so the wrapper preloads the logic's state
with a testbench force that it releases at a reference edge. The bench then runs:

1. Two open-loop runs without injection, which place the free-running ring by a secant.
2. Calibration on the transistors: a fallback-locked run (pump on and boosted, injection off) from the ring's
   vctrl for 700 MHz, in which the trim steps through the seven codes around the model's code (within 0 to 15),
   two strobes each, after eight cycles of settling. The late fractions give the code that the logic's calibration
   reaches from the middle code; a second run reads further codes when the first does not hold that code and both
   neighbours. The bench prints the code (`trim`), the late fraction there and at both neighbours, and the model's
   code (`model_trim`).
3. The settling run, with ring_core, replica_bias and the early/late flop replaced by the stand-ins under
   `bench/behavioural/` and the output path left out, at 70 points a ring cycle. The logic waits for lock with
   band and trim forced by register at the calibrated code: it counts its 32 agreeing cycles, raises lock,
   injects, and falls back after the 2.5 ns jump 1.1 us after injection starts.
4. The short run, every block on transistors at 200 points a cycle, with the logic preloaded injecting at the
   calibrated code from the fifth reference edge, after the ring's start-up has settled. It runs beside the
   settling run. Two injected open-loop runs at the calibrated code before it read where the pulses alone hold the
   divider (the injection's rest) and move vctrl by the frequency step that brings that rest to zero, where the
   pump at rest holds the loop; they also give the reference's shift. The pump is held off over the run's first
   three edges, and each of those moves must lie between 0.5 and 1.5 times the fitted beta's pull toward zero,
   where the placement moved the rest, widened by what the placing runs' pulls left unexplained (`pull_ok`). A
   dead switch fails it, since its placing runs then move by the ring's drift alone and the placement cancels that
   drift. The run checks the count and the sign of the correction, compares the divider's offset with the model
   started from the same preset in picoseconds, measures spur, period jitter and power over six cycles, and
   follows the fallback after the jump.
   `pulse_offset_ps` is the injection's rest less the pump's rest at the calibrated code, the distance of the
   calibrated pulse from the ring's crossing as the divider sees it.

Every open-loop run that places a run with the logic carries the same preloaded logic with the pump off, because
the divider's first count after the operating point ends alike only in decks that step alike and hold the same
vctrl until it ends. `loop.locked` is 1
when the settling run holds lock with the logic's lock flag high and falls back after the jump, and the short run
keeps count, corrects with the right sign, shows the injection's pull with the pump off and holds the lock flag.
The stand-in oscillator of the settling run and the 100 ppm and 5 ps lock figures there show the loop's and the
logic's settling, not the injection; the transistor short run shows the count, the sign, the injection's pull and
the lock flag. `make loop-whole` runs the whole transistor
loop instead, with the logic calibrating from two codes away (`doc/loop_whole.rst`).

Every bench stands alone: the blocks bench and the loop bench each run every block deck that their fit reads,
in their own run folder, the ring bench runs `bench/ring.sp` itself,
and a fault's rerun recomputes everything that it reads. Each fit deck measures only what the fit and its quick
check read. The sweeps that the datasheet wants and no fit reads are benches of their own, named `*_sweep`,
which no row reads and `make sweep-NAME CORNER=...` runs (for example `make sweep-pulse_gen_sweep`). Every
ngspice run that a command bench makes prints its processor seconds and time points, and the blocks, loop and
ring benches print their totals (`processor_s`, `points`).

The tests are the measurement code's and the model's tests, the logic bench's own checks and the block benches'
quick checks, each bench once at tt through its own `signoff sim` run:

    make test

`make cosim` runs figil_ctrl in ngspice through d_cosim (Icarus), clocked by bench sources. `make flow` runs the
flow bench as sign-off does, and `make logic-slips` runs the logic bench on a copy of figil_ctrl with each planted
slip of `tests/faults/logic_*.patch` (`doc/logic.rst`). `make crossings` runs each block's shortest bench at four
crossed corners outside CI (`doc/crossings.rst`).

## Sign-off

The project needs the `signoff` command of this machine. `signoff run signoff/figil.toml` runs every bench of the
configuration at the specification's corners, with ring_core as the merged extraction of its drawing and every
other block as its schematic, and holds each figure to its row. `signoff/ring_core.toml` holds ring_core alone on
its drawing: DRC, LVS against `cells/ring_core.spice`, the check that the merged netlist matches the schematic and
keeps Magic's capacitance, and the top band's ring bench on that netlist. Only the last line, SIGNOFF PASS, means
signed off. Rows and parts that are not met or not built yet are listed with their reasons in `signoff/pending`,
which CI prints.
`.ci/run` installs what the project uses and starts `make test` and `signoff run` on every configuration in
`signoff/` at once, then prints that list and its wall time. Its processor time is measured from outside, as
`/usr/bin/time -v bash .ci/run`.

The clean-clone `.ci/run` on 6615944 (8 cores, empty HOME, `../shared` beside the clone, one stray ngspice run of
the calibration path's mismatch run on one core over its first 25 minutes) ended with exit 0 in 38.7 minutes of
wall time and 187.4 processor minutes (`/usr/bin/time -v`: 11118 s user and 126 s system). figil ended SIGNOFF
OPEN (18 of 24 spec items met, lock PASS, all three faults caught), ring_core SIGNOFF PASS, and the tests gave 304
passed and 5 listed misses. The loop bench's corners took 33.5 (tt), 30.6 (ss) and 33.7 (ff) minutes of wall time.
Each bench's processor time in the run on 6615944, beside the run of 1ae6d0c (51.4 minutes, 227.6 processor
minutes):

| bench | tt | ss | ff | processor minutes (1ae6d0c) |
|---|---|---|---|---|
| loop (fit, gates, four open-loop runs, calibration, settling and short runs) | 2584 s | 2343 s | 2663 s | 126.5 (156.4) |
| of which the fit's block decks | 315 s | 290 s | 361 s | 16.1 (17.5) |
| of which the two free-running runs | 246 s | 248 s | 255 s | 12.5 |
| of which the two injected placing runs at the calibrated code | 465 s | 370 s | 472 s | 21.8 (29.4, with those at the model's code) |
| of which the calibration run | 377 s | 362 s | 367 s | 18.4 (28.7) |
| of which the settling run (148 cycles, figil_ctrl in the deck) | 584 s | 561 s | 656 s | 30.0 (29.9) |
| of which the short run | 429 s | 443 s | 407 s | 21.3 (24.3) |
| blocks (fit and the logic's lock time) | 317 s | 292 s | 353 s | 16.1 (18.4) |
| ring | 84 s | 75 s | 100 s | 4.3 (4.6) |
| flow (stock OpenROAD flow and the power step) | 258 s | | | 4.3 (5.0) |

The free-running and placing runs are each run's processor seconds as the loop bench notes them, and the
calibration, settling and short runs are ngspice's transient time. The placing runs now run only at the calibrated
code, after calibration and beside the settling run, and the calibration run reads seven codes at the ends of the
trim range too, so ff no longer needs a second sweep. A second clean-clone run on 379fb30, whose code differs from
6615944 only in how `figil/spice.py` and the calibration path's mismatch run read a signoff sim run's logs, with
nothing else running, gave the same figures with exit 0 in 41.4 minutes and 195.3 processor minutes (11592 s user
and 125 s system), the loop bench at 2683, 2427 and 2841 processor s and 34.8, 31.4 and 36.6 minutes at tt, ss and
ff. A clean-clone run on 7c36a9d, which differs from 1038814 only in README.md and doc/, with nothing else running,
gave the same figures and tests with exit 0 in 98.7 minutes and 472.5 processor minutes (28154 s user and 198 s
system), the loop bench at 6588, 5853 and 6987 processor s and about 81, 72 and 86 minutes at tt, ss and ff: the
loop bench and the whole run took about 2.5 times the processor time of the run on 6615944 for the same work. The
whole run is still over the 150 processor minutes and the loop's longest corner over the 20 minutes of wall time
that CI's limit asks for (`budget:ci_processor`). Machines of this kind, and one machine under CI's load, differ by
up to three times in speed.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit a block, and `figil_analog.spice`, which connects them |
| `rtl/` | figil_ctrl in SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration and constraints for figil_ctrl, and the power step's testbench and script |
| `layout/` | the drawing of ring_core, the one drawn block |
| `bench/` | block benches (`*.sp`), the ring and quad benches, the blocks bench `blocks.py`, the loop bench `loop.py` with its logic wrapper `loop_ctrl.sv` and gate deck `ctrl_gates.sp`, the calibration path's mismatch run `calibration_mismatch.py`, the stand-ins in `behavioural/` and the logic bench in `logic/` |
| `figil/` | the bench runner (`spice.py`) and the clock measurements (`measure.py`) |
| `model/` | the sampled loop model: its fit (`fit.py`, `extract.py`), the plant that figil_ctrl's bench steps (`loop.py`) and the bandwidths, margins, step responses and codes (`analysis.py`) |
| `tests/` | pytest tests; `tests/cases/` holds the synthetic inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the specification's limits and the pending list |
| `doc/` | the design review table, the failure notes, the logic's description, the crossed corners, the whole-loop record, the calibration record and the plots with their scripts |
| `crossings/` | the crossed-corner configuration outside `signoff/` and its runner |

The Python packages come from PyPI as listed in `requirements.txt` (numpy, scipy, matplotlib, control, pytest,
pytest-xdist, cocotb). Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, KLayout, Magic, ngspice and
the SKY130 PDK come with the machine.
