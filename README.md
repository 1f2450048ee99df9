# FIGIL

FIGIL is an injection-locked clock multiplier for the DDR PHY of a SKY130 memory-controller chip at 1.8 V. It
multiplies a 100 MHz reference by 5, 6 or 7 and hands the PHY four CMOS phases at 0, 90, 180 and 270 degrees,
with a lock flag and a mode flag. A four-stage differential ring with PMOS triode loads runs at N times the
reference. Once a reference cycle a short pulse turns on an lvt NMOS switch across the outputs of ring stage s1,
which pulls that stage's crossing to the pulse and so removes most of the ring's accumulated phase error. A
charge-pump loop holds the ring's free-running frequency at N times the reference, so each correction stays
small. On loss of lock the same loop runs as a plain charge-pump PLL with injection off and the pump current
doubled.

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

Every block is a hand-written SPICE subcircuit under `cells/`, on the PDK's devices, and `cells/figil_analog.spice`
connects them. The control logic (`figil_ctrl`) is not built yet, and in the loop bench its codes and control
bits come from bench sources. The loop model under `model/` is a sampled loop with one sample a reference edge,
fitted at each corner by the blocks bench (`bench/blocks.py`) from the block benches.

## Results

The closed loop below is the transistor loop of `bench/loop.py` at tt, every block as its schematic, with the
control bits from bench sources (see the run plan under Running). The block figures come from the block benches
at tt (`make bench-NAME`), also schematic. The bandwidths come from the loop model fitted to those benches at
each corner, and no figure comes from an extracted layout.

| figure | limit | tt | run |
|---|---|---|---|
| loop locked (lock_typical) | 1 | 1 (drift 4.73 ps against 5 ps, -22 ppm) | `signoff run`, loop at tt, schematic |
| reference spur with injection | -32 dBc | -34.9 dBc | `signoff run`, loop at tt, schematic |
| period jitter, peak to peak, with injection | 20 ps | 25.9 ps, not met | `signoff run`, loop at tt, schematic |
| supply power, four phases into 20 fF, with 0.5 mW for the logic | 10 mW | 7.08 mW (6.58 mW analog) | `signoff run`, loop at tt, schematic |
| narrowest output pulse across the change to fallback | 70% | 97.5% | `signoff run`, loop at tt, schematic |
| lowest and highest ring frequency, smallest band overlap | 480, 730, 20 MHz | 397, 1113, 36.1 MHz | ring bench at tt, schematic |
| Kvco over the bands | 90 to 110 MHz/V | 98 to 114 MHz/V, not met | ring bench at tt, schematic |
| injection strength beta, switch resistance at the crossing | about 0.2 | 0.205, 2.9 kohm | `make bench-injection`, schematic |
| largest terminal pair of the injection switch (tt, ff) | 1.98 V | 1.80 V, 1.885 V | `make bench-injection`, schematic |
| pump current at N = 7, without and with boost | 25, 50 uA | 25.2, 50.4 uA | `make bench-charge_pump`, schematic |
| divider ratio at 1.1 GHz | 5, 6, 7 | 5.000, 6.000, 7.000 | `make bench-divider`, schematic |
| PFD lock window | about 1 ns | 1.15 ns | `make bench-pfd`, schematic |
| injection pulse width, trim step | 150 to 250 ps, 20 ps | 191 ps, 20.2 ps | `make bench-pulse_gen`, schematic |
| converter delay, 700 MHz | 60 to 150 ps | 384 ps | `make bench-cml2cmos`, schematic |
| spacing errors 0-90, 90-180, 180-270, mean +- 3 sigma over 30 samples | +-4 deg | -20.5 to 20.6, -21.7 to 25.9, -28.9 to 27.7 deg, not met | `signoff sim ... quad --samples 30`, schematic |
| largest spacing error without mismatch (tt, ss, ff) | 4 deg | 0.03, 0.06, 0.09 deg | `signoff sim ... quad`, schematic |
| tracking bandwidth with injection, N = 7 (tt, ss, ff) | 0.7 to 1.4 MHz | 1.01, 1.02, 1.09 MHz | `signoff sim ... blocks`, model fitted to schematic benches |
| fallback bandwidth, N = 7 (tt, ss, ff) | 2.8 to 5.6 MHz | 4.72, 3.47, 5.91 MHz, not met at ff | `signoff sim ... blocks`, model fitted to schematic benches |

The loop acquires in fallback and then settles with injection. Its lock at tt is thin: under signoff's tt models
the divider drifts by 4.73 ps over the window against the 5 ps of the lock criterion, and `make loop`, which loads
the PDK's combined tt section, gives 5.3 ps from the same deck. The drift and the 25.9 ps of period jitter both
depend on the preset trim code, which the delay calibration of the logic will set: the same run at code 8 gave
8.6 ps of drift and 5.7 ps of period jitter. Every other row of the specification (quadrature, random jitter,
lock time, bandwidths, the model's agreement, the logic and its flow) is open, each with its reason in
`signoff/pending`.

The ring bench (`signoff sim signoff/figil.toml ring`, schematic) sweeps every band with the loop's own loads on
the ring. Its range rows hold at every corner except range_low at ff, where band 0 starts at 503 MHz. Kvco
spreads well beyond its 90 to 110 MHz/V with the corner.

| corner | lowest, MHz | highest, MHz | smallest overlap, MHz | Kvco, MHz/V | vhold, V |
|---|---|---|---|---|---|
| tt | 397 | 1113 | 36.1 | 98 to 114 | 0.570 |
| ss | 309 | 855 | 26.5 | 73 to 84 | 0.483 |
| ff | 503, not met | 1422 | 37.2 | 121 to 145 | 0.635 |

`doc/plots/tuning_curves.png` shows every band's frequency against vctrl from the ring bench at tt.

`doc/plots/lock_transient.png` shows the divider's phase error and vctrl over the `make loop` run at tt
(`make plots` draws it again from that run).

The tt loop run costs 3.9 to 4.6 ms a time point over 241,000 points, 16.5 to 19 minutes of wall time on one core (alone, and beside the ss and ff runs in signoff); the whole
transistor deck has about 900 MOSFETs.

The loop deck is solved with KLU. With the deep n-well's junction to the substrate in ring_core, the ss loop now
finishes: `signoff sim signoff/figil.toml loop --corner tt,ss -j 2` on a loaded machine took 9.27 ms a point at
tt (3.54 Newton iterations a point) and 9.01 ms a point at ss (3.22), about 38 minutes each. The tt figures of
that run agree with the table above (locked, 4.62 ps of drift, -34.8 dBc, 26.1 ps, 7.07 mW). At ss the loop does
not lock from its preset band (see `signoff/pending`), but the spur (-35.7 dBc) and the narrowest pulse (88.2%)
meet their rows.

## Running

The main job is the closed transistor loop at the typical corner:

    make loop

The tests are the measurement code's tests on synthetic edge trains and the block benches' quick checks:

    make test

The loop run holds vctrl at vhold, then releases it and locks in fallback from a reference phase error of
150 ps, enables injection at 0.7 us with the pump lowered, measures over the last 20 reference cycles before
1.5 us, delays the reference by 2.5 ns and follows the change back to fallback for 20 more cycles. A short
open-loop run before it places the reference against the divider's edges. `make loop-behavioural` runs the same
plan with every block replaced by its stand-in under `bench/behavioural/`, and `make bench-NAME CORNER=ss` runs
one block bench (for example `bench-divider`).

## Sign-off

The project needs the `signoff` command of this machine. `signoff run signoff/figil.toml` runs every bench of the
configuration at the specification's corners and holds each figure to its row; only its last line, SIGNOFF PASS,
means signed off. Rows and parts that are not met or not built yet are listed with their reasons in
`signoff/pending`, which CI prints. The loop bench runs at tt, ss and ff side by side, and the ss run is the
longest: it did not finish within the bench's 60 minutes on this machine, so its rows stay open. `.ci/run` installs what the project uses, runs `make test`, runs `signoff run`
on every configuration in `signoff/` and prints that list.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit a block, and `figil_analog.spice`, which connects them |
| `bench/` | block benches (`*.sp`), the blocks bench `blocks.py`, the closed-loop bench `loop.py` and the stand-ins in `behavioural/` |
| `figil/` | the bench runner (`spice.py`) and the clock measurements (`measure.py`) |
| `model/` | the sampled loop model: its fit (`fit.py`, `extract.py`), the plant that figil_ctrl's bench steps (`loop.py`) and the bandwidths, margins, step responses and codes (`analysis.py`) |
| `tests/` | pytest tests; `tests/cases/` holds the synthetic edge trains and their generator |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the design review table, the failure notes and the plots with their scripts |

The Python packages come from PyPI as listed in `requirements.txt` (numpy, scipy, matplotlib, control, pytest).
