Control logic
=============

``figil_ctrl`` (``rtl/figil_ctrl.sv``) is clocked by the buffered reference ``ref``. It holds the registers, the
start-up sequencer, the band search, lock and loss-of-lock detection, the delay calibration and the
reference-loss detector. The band counter and the reference-loss detector are clocked by the divider output
``fb``. Every flop is reset asynchronously by ``rst_n``, whose release comes in the reference domain. The fb
domain releases its own reset two divider edges later through a synchroniser.

``ref`` is a keyword of SystemVerilog, so the port is written as the escaped identifier ``\ref``. Its name
in a netlist, in VPI and in cocotb is ``ref``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 8 50

   * - port
     - direction
     - description
   * - ref
     - in
     - buffered reference, the clock of the sequencer and the registers
   * - rst_n
     - in
     - asynchronous reset, active low
   * - fb
     - in
     - divider output
   * - agree
     - in
     - PFD window flop, low after a cycle with an up or dn pulse longer than the window
   * - late
     - in
     - early/late flop, high when the s1 crossing came after the strobe
   * - reg_we, reg_addr[2:0], reg_wdata[7:0]
     - in
     - register write, taken at a rising edge of ref
   * - reg_rdata[7:0]
     - out
     - the register that reg_addr selected at the last rising edge of ref
   * - band[3:0], trim[3:0]
     - out
     - ring band and pulse delay codes
   * - n_sel[1:0]
     - out
     - divide ratio: 0 for N = 5, 1 for N = 6, 2 for N = 7
   * - inj_en
     - out
     - injection enable, retimed in pulse_gen so that only whole pulses leave
   * - boost
     - out
     - pump current raised (fallback current)
   * - pump_en
     - out
     - pump on; low holds vctrl
   * - hold
     - out
     - vctrl tied to vhold
   * - lock, mode
     - out
     - lock flag, and the mode flag, which is high while injection is on

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 10 12 50

   * - address
     - name
     - reset
     - bits
   * - 0
     - CTRL
     - 0x02
     - [1:0] n_sel (a write of 3 leaves N unchanged), [2] fallback only (0 allows injection)
   * - 1
     - BAND
     - 0x00
     - [3:0] band code, [7] force
   * - 2
     - TRIM
     - 0x08
     - [3:0] trim code, [7] force
   * - 3
     - STATUS
     - read only
     - [0] lock, [1] mode, [2] calibration failure, [3] range failure, [4] restart after reset or reference
       loss, [7:5] sequencer state
   * - 4
     - CODES
     - read only
     - [3:0] band in use, [7:4] trim in use

The sequencer states read in STATUS are 0 for band search, 1 for waiting for lock, 2 for calibration, 3 for
locked with injection and 4 for locked in fallback. A forced code is driven as soon as its force bit is
written. A forced band skips the band search and a forced trim skips the calibration. A write of a new N to CTRL
starts the whole sequence again from the band search.

Sequence
--------

After reset ``hold`` ties vctrl to vhold, ``boost`` is high and the band search runs from the most significant
bit. Each trial code is driven for 8 settling cycles, then the fb-domain counter counts divider edges over a
window of 64 reference cycles. The window reaches the fb domain through a two-flop synchroniser and comes back
through another, and the count is read only once that acknowledgement has fallen. A bit is kept when the count
is at most 64, so the search keeps the highest band whose count does not exceed the target. One count is
N times 100 MHz over 64, 10.9 MHz at N = 7. A search takes about 4 x (8 + 64 + 4) reference cycles.

The sequencer then releases vctrl and waits for lock in fallback. Lock is set after 32 consecutive agreeing
cycles, counted only after the release, and falls on the first disagreeing cycle. The wait times out after 1000
reference cycles into a new band search. The range failure is set when the wait times out at band 0 or band 15,
and it is cleared by the next lock.

With lock and injection allowed, the delay calibration starts at trim code 8. Each window is 8 settling cycles
and 64 counted samples of ``late``. While the late count is above 32 the trim steps up (the pulse and strobe
come later), and while it is below 32 it steps down. The calibration stops when the count reaches 32 or crosses
to the other side of it, and it keeps whichever of the last two codes had the count nearer to 32. If the trim
would have to step past code 0 or 15, the calibration fails: STATUS shows the failure, injection stays off and
the loop stays locked in fallback. A write to CTRL that allows injection tries the calibration again.

Injection starts with ``inj_en`` at a rising reference edge. ``boost`` falls and ``mode`` rises at the
following falling edge, after that edge's pulse has left pulse_gen. On the first disagreeing cycle lock, ``mode``
and ``inj_en`` fall together, the pulse in flight finishes in pulse_gen, ``boost`` rises at the next falling edge
and the sequencer waits for lock again. A calibrated trim is kept, so injection returns on the next lock. A
write of fallback only turns injection off in the same way but keeps lock. A new band search clears the
calibration.

Reference loss
--------------

The reference domain advances a two-bit Gray count on every reference edge, and the fb domain reads it through
a two-flop synchroniser. Four divider edges without a change set ``ref_lost``, which clears ``lock``, ``mode``
and ``inj_en`` and drops ``pump_en`` without waiting for a reference edge. Counting the synchroniser, these
outputs clear at the sixth divider edge after the last reference edge. A change of the Gray count is seen as
long as fewer than four reference edges fall between two divider edges, so band 0 at N = 7 (about 53 MHz at fb)
is not taken for a lost reference. At the fastest band, with 2.2 divider edges a reference cycle, the count of
missing edges stays below four.

``ref_lost`` also sets the restart flops asynchronously. They are cleared by the reference two edges after
``ref_lost`` has gone, and the sequencer restarts at waiting for lock (or at the band search, if the search had
not finished).

Verification
------------

The testbench in ``bench/logic/`` runs ``figil_ctrl`` under Icarus with cocotb, closed around the model's
``Plant`` and stepped once a reference edge. It drives ``ref`` at 100 MHz, drives ``fb`` at the divider edge
times that the model gives, and sets ``agree`` and ``late`` 2 ns after each edge from the model's cycle. Every
case checks that lock rises only after 32 agreeing cycles with vctrl released, that lock is low on every
disagreeing cycle and that ``inj_en`` is high only with lock. Outside a reference stop, ``inj_en`` must change
only at rising reference edges and ``boost`` only at falling ones, each level held for at least a period.

.. list-table::
   :header-rows: 1
   :widths: 28 60

   * - case
     - what it shows
   * - reset_to_lock_n5, _n6, _n7
     - lock and mode from reset at each N, the lock time, STATUS, and lock held for 300 cycles
   * - fallback_only_then_injection
     - lock in fallback-only mode with no injection for 2000 cycles, then injection once allowed
   * - injection_to_fallback_and_back
     - the mode request changed by register while locked, both ways, with lock kept in fallback
   * - forced_codes
     - forced band and trim skip the search and the calibration, and the registers read back
   * - phase_jump_plus, phase_jump_minus
     - a 2.5 ns reference step of each sign: fallback, relock and injection again
   * - calibration_strobe_late, _early
     - a strobe 100 ps after or before the pulse: calibration ends at trim 3 or 4, or at 13 or 14, five codes
       from the nominal balance, and injection locks
   * - calibration_fails_early, _late
     - a strobe 400 ps after or before the pulse: calibration failure in STATUS at trim 0 or 15, no injection,
       lock in fallback
   * - reference_stops
     - 500 ns without reference: outputs clear within six divider edges, pump_en low, relock on return
   * - band_drift
     - the ring's bands drift up by 10% over 500 cycles: a new search 1000 cycles after lock falls, a lower
       band, relock
   * - n_rewritten
     - N = 5 written while locked at N = 7: a new sequence and lock at N = 5
   * - band_search_ss_*, band_search_ff_*
     - targets at a band's frequency at vhold and midway between two bands, at N = 5, 6 and 7, on ss-like and
       ff-like band tables
   * - range_too_slow, range_too_fast
     - range failure at band 15 and at band 0, with lock never flagged

The ss-like and ff-like tables are scaled from ``Fit.nominal()`` (frequencies by 0.85 and 1.15, gains by 0.85
and 1.25) until fitted tables from the ring bench exist. The reset test (``bench/logic/reset_tb.sv``) drives
unknown and then random inputs through reset and for 4000 reference cycles after it, with a reference stop and
a second reset, and counts the outputs that were ever unknown. ``bench/logic/run.py`` runs both and prints
``failures`` and ``unknown_outputs``. With ``--fit FIT.json --lock-time`` it runs only the three reset-to-lock
cases against that fit.

The same RTL runs inside ngspice through d_cosim (``make cosim``). The module carries a timescale, as d_cosim
with Icarus requires. The deck ``bench/figil_ctrl_cosim.sp`` feeds the reference, the divider output and reset
from bench sources through adc_bridge, ties agree high and the other inputs low, and reads the controls back
through dac_bridge. Every bridge delay is set to 10 ps or 50 ps. The d_cosim ports are the module's ports in
their order, vectors from the most significant bit.

Results
-------

From ``signoff sim signoff/figil.toml logic``, logic against the model with ``Fit.nominal()``:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - failed cases
     - 0 of 29
   * - unknown outputs after reset
     - 0
   * - lock time from reset with injection, N = 5, 6, 7
     - 5.03, 4.89, 4.90 us

From ``make cosim`` (ngspice 45, bench sources, no transistors), over 4 us at 10 ps steps: the first band
decision comes at 0.80 us, vctrl is released at 3.08 us with band 15 (the divider input runs at exactly 100 MHz,
so every trial bit is kept), and lock rises at 3.40 us, 32 cycles later. The run takes about 10 to 19 s of
wall time on one core.

The planted slip ``tests/faults/logic_first_agree.patch`` lets lock rise on the first agreeing cycle. Applied
to a copy of the project, it fails all 29 cases.
