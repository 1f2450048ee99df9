Crossed corners
===============

The block benches are held to their quick checks at tt, and signoff's ss and ff corners pair the slow
transistors with heat, low supply and high passives, and the fast ones with cold, high supply and low
passives. ``make crossings`` runs each block's shortest bench once at four corners that break those pairings,
through ``signoff sim`` on ``crossings/figil.toml``. The configuration sits outside ``signoff/``, so CI does not
run it. It reuses the decks of ``signoff/figil.toml`` by path and simulates the schematics, but for ring_core, whose
extraction it simulates as that configuration does (``make gds`` first).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - typical
   * - ff_hot
     - ff
     - 1.71
     - 125
     - typical
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low
   * - ff_rc_high
     - ff
     - 1.89
     - -40
     - high

The last two keep the supply and temperature of signoff's ss and ff corners and swap the passives.

Running
-------

::

    make crossings                          # run folder build/crossings
    make crossings CROSSINGS_OUT=path       # another run folder

``crossings/run.py`` starts every bench at every corner as its own ``signoff sim`` run, at most four at once,
each with one ngspice thread. The ring is taken from the ring command bench (``bench/ring.py``), whose 48 runs
cover every band at 0.45 V, at its vhold and at 1.25 V, where the ``ring_sweep`` deck makes 80. The other
blocks use their deck benches (injection, replica_bias, cml2cmos, out_buffer, retime_ff, divider, pfd,
ref_buffer, charge_pump, loop_filter and pulse_gen).

Each run's printed figures then go to the block's quick checks in ``tests/`` in place of a tt run, one pytest
session a corner, through the plugin ``crossings/judge.py``. A failed run fails every check that reads it, as in
``make test``. A check that reads a bench which the crossings do not run is reported as not judged, which
leaves 18 of the charge pump's 24 checks, because they read ``charge_pump_steps``. The checks are applied as
written, so bounds that were set for a 1.8 V supply are not scaled. Checks marked xfail stay listed misses.

The run folder holds one ``signoff sim`` folder per bench and corner, ``summary.md`` with the verdicts, key
figures and the reason of every miss, and ``summary.json`` with every printed figure and check. The target
exits non-zero when any block misses at any corner.

Results
-------

From ``make crossings`` on 77aceea (schematic), run as ``crossings/run.py --jobs 2``. The whole target took 1327
processor seconds and 11.4 minutes of wall time on 8 shared cores, 1325 s of it in the 48 ``signoff sim`` runs.

.. list-table::
   :header-rows: 1
   :widths: 14 21 21 21 21

   * - block
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - ring
     - pass (swing_min listed), 357 to 1036 MHz, overlap 58.4 MHz, Kvco 122 to 151 MHz/V, swing 0.293 to
       0.369 V
     - **miss**, 332 to 872 MHz, overlap 13.2 MHz, Kvco 70 to 80 MHz/V, swing 0.394 to 0.464 V
     - pass, 337 to 923 MHz, overlap 34.0 MHz, Kvco 88 to 95 MHz/V, swing 0.357 to 0.438 V
     - pass (swing_min listed), 377 to 1086 MHz, overlap 35.2 MHz, Kvco 95 to 121 MHz/V, swing 0.346 to
       0.427 V
   * - injection
     - pass, beta 0.071, terminals 1.559 V
     - pass, beta 0.140, terminals 1.571 V
     - pass, beta 0.065, terminals 1.515 V
     - pass, beta 0.234, terminals 1.772 V
   * - replica_bias
     - **miss**, hold settles in 107.4 ns from the top, 18.4 ns from the bottom
     - **miss**, 153.5 and 9.1 ns
     - **miss**, 120.3 and 8.7 ns
     - pass, 34.8 and 21.3 ns
   * - cml2cmos
     - pass (delay and power listed), 700.0 ps, 196 uW, duty 48.6%
     - pass (listed), 394.8 ps, 274 uW, duty 46.7%
     - pass (listed), 478.0 ps, 253 uW, duty 47.9%
     - pass (listed), 326.9 ps, 289 uW, duty 49.4%
   * - out_buffer
     - pass, 1.781 and -0.047 V, duty 49.8%
     - pass, 1.765 and -0.020 V, duty 47.0%
     - pass, 1.767 and -0.027 V, duty 47.9%
     - pass, 1.952 and -0.030 V, duty 50.1%
   * - retime_ff
     - **miss**, every case reads high, pin offsets +3.5 to +43.6 ps
     - **miss**, m5 at -3.75 ps, threshold between -2.77 and -1.76 ps
     - **miss**, m5 at -3.28 ps, threshold between -2.28 and -1.27 ps
     - pass, m5 at -4.21 ps, threshold between -2.21 and -1.24 ps
   * - divider
     - pass, N = 7 at 700 MHz, 73.1 uW, clock to fb 187 ps
     - pass, 82.7 uW, 132 ps
     - pass, 78.9 uW, 192 ps
     - pass, 93.8 uW, 103 ps
   * - pfd
     - **miss**, up and dn 345 and 325 ps in lock, reset 311 ps, window 1373 ps
     - pass, 276 and 273 ps, reset 244 ps, window 1169 ps
     - pass, 386 and 388 ps, reset 346 ps, window 1121 ps
     - pass, 212 and 198 ps, reset 187 ps, window 1220 ps
   * - ref_buffer
     - pass, edges 46.5 and 36.4 ps, hysteresis 573 mV, 41.7 uW
     - pass, 44.8 and 38.3 ps, 196 mV, 48.6 uW
     - pass, 51.9 and 44.3 ps, 291 mV, 44.5 uW
     - pass, 34.9 and 27.3 ps, 315 mV, 51.5 uW
   * - charge_pump
     - **miss** (6 judged), up and dn 14.9 and 14.8 uA, boosted 44.6 and 44.6 uA, offset 59.0 ps
     - pass (6 judged), 13.2 and 13.5 uA, 40.4 and 40.7 uA, offset -9.8 ps
     - pass (6 judged), 15.7 and 15.8 uA, 48.1 and 48.5 uA, offset 5.9 ps
     - pass (6 judged), 14.4 and 14.4 uA, 43.0 and 42.9 uA, offset 7.4 ps
   * - loop_filter
     - pass, zero at 1.652 MHz
     - pass, 1.481 MHz
     - **miss**, 2.011 MHz
     - pass, 1.264 MHz
   * - pulse_gen
     - **miss**, width 231 ps (251.0 ps at half height), peak 2.495 V, trim step 19.7 ps, range 296 ps
     - **miss**, 164 ps, peak 2.506 V, step 22.3 ps, range 334 ps
     - **miss**, 209 ps, peak 2.448 V, rise 51.1 ps, step 32.3 ps, range 485 ps
     - **miss**, 170 ps, peak 2.812 V, step 13.8 ps, range 208 ps

The ring's frequencies are the lowest band at 0.45 V and the highest at 1.25 V, and its overlap is the smallest of
the 15 pairs. The injection figures are for band 7 at vctrl 0.85 V with the switch driven by pulse_gen at code 8.
The out_buffer figures are the output's highest and lowest level at 700 MHz. Pin offsets and thresholds of
retime_ff are clock minus data at the flop's pins, where the m5 case is meant to sit beyond -4 ps. The pump's
currents and offset are taken at vctrl 0.85 V, and the offset is the net charge of an equal up and dn pair as time
at the up current.

Changes since eb095fd
---------------------

The cells other than charge_pump are those of eb095fd, so the ring, replica_bias, cml2cmos, out_buffer, retime_ff,
divider, pfd, ref_buffer and loop_filter print the same figures as before, the pfd's within 1 ps. Four benches
changed:

- The pump runs at the injection-mode current (13.2 to 15.8 uA over the crossings) and the boosted one at
  40.4 to 48.5 uA, against 22.4 to 26.8 and 44.8 to 53.6 uA before. The currents pass the check's 15 and
  45.5 uA within 15% at every crossing. The new offset check misses at ss_cold.
- The injection deck drives the switch through pulse_gen in place of a stand-in pulse from vdd. The strength beta is
  0.065 to 0.234 against 0.107 to 0.318 before, and ss_rc_low sits 0.015 above the check's lower bound of 0.05. The
  switch terminals peak at 1.772 V against 1.901 V before.
- The pulse_gen deck loads inj with the loop's switch (W = 0.5 um) and the 6 fF wire that figil_analog puts on
  inj, in place of a 2 um switch. At every crossing the peak is 0.09 to 0.10 V lower, the edges are 3 to 6 ps
  slower and the pulse is 5 to 11 ps narrower at threshold. The deck now also times codes 1, 2 and 4, and the
  trim delays are 3.6 to 5.6 ps longer.
- The pfd deck prints up less dn with aligned inputs (20.6, 3.8, -2.4 and 14.1 ps at the four crossings), and
  its new check passes everywhere.

No block that missed on eb095fd passes now. The pump at ss_cold is a new miss, and pulse_gen, which missed at
every crossing before, adds the edge bound at ss_rc_low and the trim-bit check at ff_hot. The pulse_gen
width at half height at ss_cold is closer to its bound (251.0 against 253.7 ps), and the peak at ff_rc_high is
closer to the top of its window (2.812 against 2.908 V).

Misses
------

Ring swing at ff_hot
   The top band swings 0.464 V at ff_hot against the 0.45 V bound of the ring check. The swing rises with
   temperature and band current at every crossing (0.293 to 0.369 V at ss_cold, 0.394 to 0.464 V at ff_hot).
   The replica holds its own drop, and the ring pair steers only about 0.42 of it, a share that these runs show
   moving with temperature and band current. The low side is a listed miss at ss_cold and ff_rc_high, but note
   that the listing speaks of band 0 at tt while 14 of the 16 bands swing under 0.35 V at ss_cold. The fix is a
   swing reference that follows the ring pair's partial steering, or bounds set from the corners once the
   converters are shown to toggle at 0.29 V. At ff_hot the smallest band overlap is also 13.2 MHz, under the
   20 MHz of the band_overlap row, a row that signoff applies at its own corners only.

vhold settling
   The hold level settles from the top in 107.4, 153.5 and 120.3 ns at ss_cold, ff_hot and ss_rc_low against
   100 ns, as at signoff's ss corner (163.3 ns). As far as these runs show, the tail is the filter's zero
   branch, which the hold buffer drives with its 100 ns time constant. ff_rc_high settles in 34.8 ns.
   At ss_cold the fine current at 0.45 V is 0.7 pA, so the bottom of the fine range is below the fine
   transistor's threshold there.

retime_ff cases off their offsets
   The flop decides by the sign of the offset at its own pins at every crossing, and its threshold lies between
   -2.8 and -1.2 ps where the bench resolves it. The misses are the bench's. At ss_cold the pin offsets come out
   23.5 ps later than the source offsets, so every case lands between +3.5 and +43.6 ps and reads high. Both
   converters carry the same loads, and the likely cause is their history. The clock converter rests high and
   dips one sine cycle before each sample while the data converter sees a steady sine, and at ss_cold a
   converter takes 700 ps at 700 MHz, so its output still depends on the rest level. At ff_hot and
   ss_rc_low the shift is 1.3 and 1.7 ps, which leaves m5 at -3.75 and -3.28 ps, inside the -4 ps that the check
   needs. At tt it is -4.17 ps (``signoff sim signoff/figil.toml pfd retime_ff --corner tt`` on 3efdae6,
   whose decks and cells are those of eb095fd, schematic). The fix is in the deck, with cases placed by their
   pin offsets or a few more cases at -25 to -30 ps. If the converter's history shifts the strobe as much in the
   loop, the early/late reading at ss_cold moves by about one trim step, which the loop bench should be asked
   about.

pfd at ss_cold
   The deck's operating point at ss_cold holds both up and dn high with the reset node at 0.74 V. The first
   reference edge then only clears them, so the first fb edge (5.6 ns) sets dn, which stays high until the
   second reference edge. The lead0p05 case reads that pulse, so dn is -12174 ps and agree is low. The fix is an
   initial condition that starts the PFD idle (up, dn and the reset node low), or a settling cycle before the
   first case. Apart from that, up runs 20.6 ps longer than dn in lock at ss_cold (345 against 325 ps, against
   8 ps in the tt run above), so the lag cases read 28 to 32 ps more than their offset against the check's
   25 ps. The ref input answers faster than the fb input at ss_cold, and that offset is inside what the delay
   trim absorbs in the loop, so the check's 25 ps may stand once the input stages are balanced.

Pump offset at ss_cold
   The unboosted pump's equal-pulse offset is 28.0 and 28.5 ps at vctrl 0.5 and 0.65 V and 59.0 and 59.3 ps at
   0.85 and 1.1 V, against the check's 50 ps at every level. The boosted pump stays within 44.1 ps, and at tt
   the unboosted offset is 2.8 ps at 0.85 V (``signoff sim signoff/figil.toml charge_pump --corner tt`` on
   77aceea, schematic). The net charge of a pair at 0.85 V is 0.88 fC, close to the 0.96 fC of eb095fd (39.2 ps
   at 24.6 uA), so the offset grew in time because the injection-mode current fell, not because the pump's
   mismatch grew. What doubles the charge between 0.65 and 0.85 V is not resolved by this bench, and the
   pump's step deck at ss_cold would show whether up or dn carries it.

Filter zero at ss_rc_low
   Low resistors and low capacitors together put the zero at 2.011 MHz against the check's 1.2 to 2.0 MHz, and
   high ones at 1.264 MHz. The window is the kit's spread of R times C about 1.6 MHz. The injection bandwidth row
   (bw_injection) is the bound that matters, and the blocks bench at such a corner would show whether 2.0 MHz is
   the right limit, so the fix is either a window from that bench or a zero placed lower.

pulse_gen
   The injection peak follows the supply at 1.43 to 1.49 times vdd (2.495 V at ss_cold, 2.812 V at ff_rc_high),
   so the check's 2.6 to 2.8 V window misses at every crossing. At tt the peak is 2.635 V, 1.46 times vdd
   (``signoff sim signoff/figil.toml pulse_gen --corner tt`` on 77aceea, schematic). A window scaled with the
   supply (1.44 to 1.56 times vdd) would still miss at ss_rc_low, where the peak is 2.448 V and the rising edge
   takes 51.1 ps against the check's 50 ps (2.552 V and 45.8 ps on eb095fd, before the deck's new load on inj).
   The trim range is 485 ps at ss_rc_low against 400 ps, with a 32.3 ps step, as at signoff's ss corner,
   because the trim delay is set by the transistors alone. The pulse is 251.0 ps wide at half height at
   ss_cold against 250 ps. The range and the width can be held by a trim bias that tracks the process, for
   example from replica_bias's tail reference.

   At ff_hot the trim bits do not add up within a quarter step. Codes 1 and 2 alone add 25.8 and 46.5 ps to
   code 0 against a mean step of 22.3 ps, so the sum of the four bits exceeds code 15 (334.1 ps) by 6.6 ps
   against the check's 5.6 ps, and code 7 falls 5.4 ps short of its sum. The lowest bit's step is 16% above
   the mean there, against 7% at tt, and the sums stay within 3 ps at the other crossings. The cause is not
   known from this bench.

Not judged
   The pump's checks on N = 5 and 6, the lock pulse pairs, the single pulses, the hold, the idle pulses and the
   pump steps read ``charge_pump_steps``, which the crossings do not run. The cml2cmos delay and power and the
   ring's band 0 swing are listed misses at tt and stay so.
