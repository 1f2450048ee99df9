# FIGIL

FIGIL is an injection-locked clock multiplier for the DDR PHY of a SKY130 memory-controller chip at 1.8 V. It
multiplies a 100 MHz reference by 5, 6 or 7 and hands the PHY four CMOS phases at 0, 90, 180 and 270 degrees,
with a lock flag and a mode flag. A four-stage differential ring with PMOS triode loads runs at N times the
reference. Once a reference cycle a short pulse turns on an lvt NMOS switch across the outputs of ring stage s1,
which is meant to pull that stage's crossing to the pulse and so remove most of the ring's accumulated phase
error. A charge-pump loop holds the ring's free-running frequency at N times the reference. On loss of lock the
same loop runs as a plain charge-pump PLL with injection off and the pump current doubled.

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

## Results

Every figure below is schematic and comes from signoff's own corners. "CI run" means the clean-clone `.ci/run`
on commit 53ac4e4 (56 minutes, see Sign-off); the run on d2b114a, whose code differs only in comments, gave the
same figures. No figure comes from an extracted layout, because ring_core is not
drawn.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest ring frequency (range_low) | 480 MHz | 362 | 290 | 446 | ring bench, CI run |
| highest ring frequency (range_high) | 730 MHz | 1027 | 811 | 1276 | ring bench, CI run |
| smallest band overlap | 20 MHz | 36.7 | 26.7 | 39.1 | ring bench, CI run |
| Kvco over the bands | 90 to 110 MHz/V (plan) | 93 to 108 | 71 to 82 | 114 to 135 | ring bench, CI run |
| spacing errors 0-90, 90-180, 180-270, 3 sigma span, 30 samples | +-4 deg | -20.5 to 20.5, -21.7 to 25.8, -28.8 to 27.6, not met | | | quad bench, CI run |
| largest spacing error without mismatch | 4 deg | 0.03 | 0.06 | 0.10 | quad bench, CI run |
| tracking bandwidth with injection, N = 7 | 0.7 to 1.4 MHz | 1.02 | 1.03 | 1.17 | blocks bench, model fitted in the CI run |
| fallback bandwidth, N = 7 | 2.8 to 5.6 MHz | 4.45 | 3.38 | 5.64, not met | blocks bench, model fitted in the CI run |
| lock time from reset, worst of N = 5, 6, 7 | 25 us | 8.2 | 7.8 | 9.3 | blocks bench, figil_ctrl against the fitted model, CI run |
| band, trim and vctrl that search and calibration reach, N = 7 | | 8, 3, 0.774 V | 13, 4, 0.628 V | 5, 2, 0.688 V | blocks bench, model, CI run |
| feedback delay, s1 crossing to divider edge, in the band that search reaches | | 619.4 ps | 822.9 ps | 473.1 ps | ring deck in the fit, CI run |
| pulse_gen sample error, trim step | half a step (plan) | +18.9, 20.2 ps | +13.5, 32.3 ps | +25.2, 13.8 ps | pulse_gen bench in the loop bench's fit, CI run |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic bench, CI run |
| settling run locked, drift over 20 cycles | 1, 5 ps | 1, 0.20 ps | 1, 0.13 ps | 1, 0.13 ps | loop bench, stand-in oscillator, CI run |
| short run: right count, correction toward zero | 1, 1 | 1, 1 (-35.4 to -13.3 ps) | 1, 1 (-31.2 to -1.6 ps) | 1, 1 (-18.1 to +10.7 ps) | loop bench, transistors, CI run |
| loop locked (lock_typical at tt, lock_corners) | 1 | 1, met | 1, met | 1, met | loop bench, CI run |
| short run: spur, period jitter | -32 dBc, 20 ps | -45.9 dBc, 7.31 ps | -45.2 dBc, 7.62 ps | -39.4 dBc, 15.4 ps | loop bench, transistors, CI run |
| short run: power with 0.5 mW for the logic, narrowest pulse over the jump | 10 mW (tt), 70% | 8.49 mW, 97.4% | 7.72 mW, 96.4% | 9.89 mW, 97.6% | loop bench, transistors, CI run |
| step response, model against transistors | 20% | 53.6, not met | 12.5 | 91.1, not met | loop bench, CI run |

The loop locks at every corner. The settling runs with the oscillator stand-in hold the divider within 0.13 to
0.20 ps over 20 cycles, and the short transistor runs keep the count and move the offset toward zero. Spur,
period jitter, the narrowest pulse over the 2.5 ns jump and power are met at every corner. Two changes brought
ss and ff in (CI run of 22a224b): the model's calibration takes the feedback delay from the ring deck, which
loads the converters and the divider as in the loop (at ss it was 60 ps longer than the converter and divider
benches' sum, and the short run's sign was wrong), and the settling run leaves out the output path, whose
converters had made the transistor reference path's delay scatter by 8 to 11 ps from cycle to cycle at ff at
50 points a ring cycle (the ff settling deck of the CI run of 4db1373 run again outside signoff on its own
header, schematic). Without it the settling run now steps at 70 points a ring cycle. The
step response still misses the model at tt and ff: the short runs come to rest 13 ps early at tt and 11 ps
late at ff where the model decays to zero, and at tt the figure was 12.0% with the block benches' feedback
delay, spur -66.3 dBc and 0.79 ps of period jitter (CI run of 4db1373); step_agreement stays open
(`doc/failures.rst`).

The quick checks of `make test` in the CI run gave 195 passed and 2 listed misses (xfail).

`doc/plots/tuning_curves.png` shows every band's frequency against vctrl at tt from the ring bench of the CI
run (schematic). `doc/plots/lock_transient.png` shows the settling runs (oscillator stand-in, other blocks
schematic) at tt, ss and ff from that run. Both come from the scripts under `doc/plots/` (which `make plots`
runs), given those runs' logs.

## Running

Every bench runs through signoff's own corners. One block bench at one corner:

    make bench-divider CORNER=ss

The loop bench at one corner, as sign-off runs it, and the whole transistor loop outside CI:

    make loop CORNER=tt
    make loop-whole CORNER=tt

The loop bench first fits the model to the block benches at its corner (the same fit as the blocks bench) and
takes band, trim and vctrl from the model's band search and calibration. The calibration takes the feedback delay
(s1 crossing to divider edge) from the ring deck, which loads the converters and the divider as in the loop, timed
at vhold in every band. It then makes the specification's two runs, side by side. The settling run
replaces ring_core, replica_bias and the early/late flop by the stand-ins under `bench/behavioural/`, fitted at
the corner (the flop by its input load alone), holds vctrl at the model's lock vctrl until the pump starts,
locks in fallback from a 150 ps phase error, enables injection at 0.12 us and measures lock over the 20 reference
cycles before 1.22 us, 1.1 us after injection starts, at 70 points a ring cycle. Acquisition from vhold is left
to the model; the settling runs of the CI run of 22a224b, on the same cells, acquired from vhold at every corner
(drift 0.18, 0.43 and 0.16 ps). It leaves out the output path (the converters on s0, s2 and s3 and the
out_buffers), which behind the stand-in's outputs acts on nothing that the loop sees, and counts the ring's
cycles on c1p. The short run has every block as transistors, at 200 points a cycle. Four open-loop runs place vctrl: two
without injection put the free-running ring, by a secant, where an aligned pulse holds it at 700 MHz, one with
injection corrects that by one Kvco step for the pulses' pull, and the last starts as the short run does and
gives the reference's shift. The run starts with the divider 40 ps ahead of the reference, a priming reference edge a
period before the first, injection on and the pump lowered. It checks one divider edge a reference cycle and seven
output edges a divider cycle, and that the offset moves toward zero, measures spur, period jitter and power over
six cycles, and then delays the reference by 2.5 ns and follows the change to fallback for four cycles.
`loop.locked` is 1 when the settling run holds lock and the short run shows the right count and a correction of
the right sign. figil_ctrl is not in these decks yet; their control bits come from bench sources that follow its
sequence.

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

`make cosim` runs figil_ctrl in ngspice through d_cosim (Icarus), clocked by bench sources.

## Sign-off

The project needs the `signoff` command of this machine. `signoff run signoff/figil.toml` runs every bench of the
configuration at the specification's corners and holds each figure to its row, and `signoff/ring_core.toml`
holds ring_core alone, whose layout is not drawn. Only the last line, SIGNOFF PASS, means signed off. Rows and
parts that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.
`.ci/run` installs what the project uses, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints that list.

`.ci/run` starts figil's sign-off first. Its loop bench's fits at the three corners fill the cores and its
settling runs after them are the longest path, so `make test` and the other configurations start once the
three fits are written (or figil's run has ended), on the cores that the settling and short runs leave; the
tests' block decks at tt then come from the deck cache that the tt fit filled. Everything runs at one priority.

The clean-clone `.ci/run` on 53ac4e4 (8 cores, empty HOME, no `../shared` beside the clone, so signoff's lock
check was not applicable) took 56 minutes and ended with exit 0: figil SIGNOFF OPEN (spec stage 48.6 minutes,
its two faults caught in 7.5 after it) and ring_core SIGNOFF OPEN. pytest ran in 4.0 minutes once figil's fits
were written (195 passed, 2 listed misses). The clean-clone run on d2b114a with `../shared` beside it (lock
PASS in both configurations) ended the same way with the same figures, but took 60 minutes and 10 seconds
(printed as 60): its fits took 21.3 to 24.1 minutes against 18.6 to 20.3, its spec stage 51.8 minutes and its
faults 7.8. So the run sits at the 60 minutes aimed at, with no margin for a slower machine (budget:ci_time in
`signoff/pending`). The longest chain is the loop bench's: the fits, with the quad samples sharing the cores,
then the ff short run beside the settling runs (1196 to 1374 s of ngspice's analysis time in the two runs),
then the filter fault, which runs the pump, pfd and replica_bias decks again at every corner (the pump's 400
to 440 s the longest).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit a block, and `figil_analog.spice`, which connects them |
| `rtl/` | figil_ctrl in SystemVerilog |
| `bench/` | block benches (`*.sp`), the ring and quad benches, the blocks bench `blocks.py`, the loop bench `loop.py`, the stand-ins in `behavioural/` and the logic bench in `logic/` |
| `figil/` | the bench runner (`spice.py`) and the clock measurements (`measure.py`) |
| `model/` | the sampled loop model: its fit (`fit.py`, `extract.py`), the plant that figil_ctrl's bench steps (`loop.py`) and the bandwidths, margins, step responses and codes (`analysis.py`) |
| `tests/` | pytest tests; `tests/cases/` holds the synthetic inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the specification's limits and the pending list |
| `doc/` | the design review table, the failure notes, the logic's description and the plots with their scripts |

The Python packages come from PyPI as listed in `requirements.txt` (numpy, scipy, matplotlib, control, pytest,
pytest-xdist, cocotb). Icarus Verilog, Yosys, ngspice and the SKY130 PDK come with the machine.
