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
on commit 62c67d8, which was stopped after 132 minutes (see Sign-off); "loop run" means
`signoff sim signoff/figil.toml loop --corner C` on 7cb1585, which read the same block deck logs and set the
short run's preset by a secant through a third open-loop run (taken out since, as it did not mend ss). The
spacing figures are from the CI run on 2e98380 at the quad bench's former 4 ps step, as the quad bench did not
finish in the later one. No figure comes from an extracted layout, because ring_core is not drawn.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest ring frequency (range_low) | 480 MHz | 362 | 290 | 446 | ring bench, CI run |
| highest ring frequency (range_high) | 730 MHz | 1027 | 811 | 1276 | ring bench, CI run |
| smallest band overlap | 20 MHz | 36.9 | 26.6 | 38.6 | ring bench, CI run |
| Kvco over the bands | 90 to 110 MHz/V (plan) | 93 to 108 | 71 to 82 | 114 to 135 | ring bench, CI run |
| spacing errors 0-90, 90-180, 180-270, mean +- 3 sigma, 30 samples | +-4 deg | -21.9 to 18.0, -20.4 to 19.7, -18.7 to 21.5, not met | | | quad bench, CI run on 2e98380; the same to 0.1 degree at the 10 ps step (signoff sim quad on 68f7633) |
| largest spacing error without mismatch | 4 deg | 0.03 | 0.06 | 0.09 | quad bench, CI run on 2e98380 |
| tracking bandwidth with injection, N = 7 | 0.7 to 1.4 MHz | 1.00 | 1.03 | 1.13 | blocks bench, model fitted in the CI run |
| fallback bandwidth, N = 7 | 2.8 to 5.6 MHz | 4.47 | 3.38 | 5.64, not met | blocks bench, model fitted in the CI run |
| lock time from reset, worst of N = 5, 6, 7 | 25 us | 5.7 | 6.5 | 6.4 | blocks bench, figil_ctrl against the fitted model, CI run |
| band, trim and vctrl that search and calibration reach, N = 7 | | 8, 6, 0.769 V | 13, 6, 0.618 V | 5, 5, 0.689 V | blocks bench, model, CI run |
| pulse_gen sample error, trim step | half a step (plan) | +18.9, 20.2 ps | +13.5, 32.3 ps | +25.2, 13.8 ps | pulse_gen bench in the loop bench's fit, CI run |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic bench, CI run |
| settling run locked, drift over 20 cycles | 1, 5 ps | 1, 0.02 ps | 1, 0.45 ps | 0, 6.09 ps | loop bench, stand-in oscillator, CI run (ff: loop run) |
| short run: right count, correction toward zero | 1, 1 | 1, 1 | 1, 0 (offset -24 to +54 ps) | 1, 0 (-11 to +39 ps) | loop bench, transistors, loop run |
| loop locked (lock_typical at tt, lock_corners) | 1 | 1, met | 0 | 0 | loop bench, loop run |
| short run: spur, period jitter | -32 dBc, 20 ps | -70.4 dBc, 0.50 ps | -46.7 dBc, 6.8 ps | -42.6 dBc, 11.9 ps | loop bench, transistors, loop run |
| short run: power with 0.5 mW for the logic, narrowest pulse over the jump | 10 mW, 70% | 8.50 mW, 96.8% | 7.72 mW, 96.2% | 9.89 mW, 97.2% | loop bench, transistors, loop run |
| step response, model against transistors | 20% | 18.8 | 222 | 503 | loop bench, loop run |

The loop locks at tt: the settling run with the oscillator stand-in holds the divider within 0.02 ps over 20
cycles, and the short transistor run keeps the count and brings its offset from -38 to +3 ps, close to the
model's injected response (18.8% at most apart). In the CI run the same tt rows were met with the two-run
preset (spur -62.1 dBc, 1.24 ps, 8.50 mW, 19.3%). At ss the short run keeps the count but runs away to
+54 ps with the early/late flop late on every cycle: the model's calibrated trim is about two steps from the
transistors' balance there (`doc/failures.rst`). At ff the settling run did not end within the loop bench's
90 minutes in the CI run; in the loop run it took 36 minutes of processor time and missed lock by its drift
(6.09 ps against 5), and the short run, like ss's, kept the count but ran from -11 to +39 ps with the flop
late on every cycle. lock_corners and step_agreement are therefore missed at ss and ff; spur, period jitter,
no_runt and power are met in the loop runs at every corner, but not yet in one sign-off run.

The quick checks of `make test` in the CI run gave 187 passed, 2 listed misses (xfail) and 4 errors, the
ring_core bench's checks, whose run passed signoff's default 30 minutes at the lower priority; that bench now
has 90 minutes.

`doc/plots/tuning_curves.png` shows every band's frequency against vctrl at tt from the ring bench of the CI
run on 62c67d8 (schematic). `doc/plots/lock_transient.png` shows the settling runs (oscillator stand-in, other
blocks schematic) at tt and ss from that CI run and at ff from the loop run on 7cb1585. Both come from
the scripts under `doc/plots/` (which `make plots` runs), given those runs' logs.

## Running

Every bench runs through signoff's own corners. One block bench at one corner:

    make bench-divider CORNER=ss

The loop bench at one corner, as sign-off runs it, and the whole transistor loop outside CI:

    make loop CORNER=tt
    make loop-whole CORNER=tt

The loop bench first fits the model to the block benches at its corner (the same fit as the blocks bench) and
takes band, trim and vctrl from the model's band search and calibration. It then makes the specification's two
runs, side by side. The settling run replaces ring_core, replica_bias and the early/late flop by the stand-ins
under `bench/behavioural/`, fitted at the corner (the flop by its input load alone), holds vctrl at vhold, locks
in fallback from a 150 ps phase error, enables injection at 0.4 us and measures lock over the 20 reference cycles
before 1.5 us, at 50 points a ring cycle. The short run has every block as transistors, at 200 points a cycle.
Two open-loop runs with injection on place vctrl where the ring runs at 700 MHz, and the run starts with the
divider 40 ps ahead of the reference, a priming reference edge a period before the first, injection on and the
pump lowered. It checks one divider edge a reference cycle and seven output edges a divider cycle, and that the
offset moves toward zero, measures spur, period jitter and power over six cycles, and then delays the reference
by 2.5 ns and follows the change to fallback for four cycles. `loop.locked` is 1 when the settling run holds lock
and the short run shows the right count and a correction of the right sign. figil_ctrl is not in these decks
yet; their control bits come from bench sources that follow its sequence.

The block decks that the fit reads run once a corner and tree: the blocks bench keeps each deck's log under
`build/deck_cache/`, named by a hash of all that the run reads (the deck, signoff's corner header, the cells it
reaches, the start-up file and ngspice's version), and the loop bench, the ring bench (`bench/ring.py`, which
runs `bench/ring.sp` this way) and a fault's copy read the log where it exists, or wait while another bench
makes it.

The tests are the measurement code's and the model's tests, the logic bench's own checks and the block benches'
quick checks, each bench once at tt. The quick checks of the ten block decks that the fit reads take their
figures from one `signoff sim signoff/figil.toml blocks --corner tt` run; the others run their own bench:

    make test

`make cosim` runs figil_ctrl in ngspice through d_cosim (Icarus), clocked by bench sources.

## Sign-off

The project needs the `signoff` command of this machine. `signoff run signoff/figil.toml` runs every bench of the
configuration at the specification's corners and holds each figure to its row, and `signoff/ring_core.toml`
holds ring_core alone, whose layout is not drawn. Only the last line, SIGNOFF PASS, means signed off. Rows and
parts that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.
`.ci/run` installs what the project uses, runs `make test`, runs `signoff run` on every configuration in
`signoff/` and prints that list.

`.ci/run` runs `make test` beside the sign-off runs, with the tests and the ring_core configuration at nice 10
so that figil's loop bench, the longest chain (its fit, then its two runs side by side), takes the cores first.

The clean-clone `.ci/run` on 62c67d8 (8 cores, beside one to three other ngspice jobs for most of its time and
six in its last 30 minutes) was stopped after 132 minutes, so it did not give a verdict. By then pytest had ended after 50 minutes with 4 errors (above), the
ring_core configuration had failed because its ring bench passed 30 minutes at the lower priority, the loop
bench at ff had passed its 90 minutes in its settling run, one quad sample had passed 30 minutes, and the
filter fault's copy was running every block deck again, because the deck cache's key named the tree's root.
Those four are changed (90 minutes for the starved benches, 60 for each quad run, a key without the root),
and the quad deck's step limit is now 10 ps: `signoff sim signoff/figil.toml quad --corner tt` on 68f7633 ran
its 31 tt runs in 18.6 minutes (4.3 processor minutes a run against about 15) with the same spacing spans
within 0.1 degree. The rest of the work is unchanged: the settling run at ff takes
about 36 minutes of processor time alone and each corner's block fit about 50. No clean-clone `.ci/run` has
been run on this state, so a whole run within 60 minutes on 8 cores is not shown, and it is listed in
`signoff/pending` (budget:ci_time).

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
