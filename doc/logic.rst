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
     - ring band and pulse delay codes, each straight from a flop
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
     - pump on (low holds vctrl)
   * - hold
     - out
     - vctrl tied to vhold, straight from a flop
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
     - [3:0] band driven on ``band``, [7:4] trim driven on ``trim``

A forced code reaches its output one reference cycle after the write is taken. A forced band skips the band
search and a forced trim skips the calibration. A write to BAND or TRIM changes the driven code when it sets or
clears the force bit, or when it writes another code with the force bit set. Any other write to these two
registers changes only the value read back.

A write of a new N to CTRL, or a write to BAND that changes the driven band, starts the whole sequence again
from the band search. Lock, injection, the calibration and both failure flags are cleared, so the band never
moves under lock. A write to TRIM that changes the driven trim clears the calibration and takes the loop out of
injection or calibration into fallback, with lock kept. A forced trim is then injected on the next cycle, and a
released trim is calibrated again.

Sequencer states
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 36 40

   * - code
     - state
     - operation
     - next state
   * - 0
     - SEARCH
     - vctrl held at vhold, band search (one cycle with a forced band)
     - WAIT once the band is chosen
   * - 1
     - WAIT
     - vctrl released, fallback current, agreeing cycles counted
     - FALLBACK at lock, SEARCH after 1000 cycles without lock
   * - 2
     - CALIBRATE
     - locked in fallback, trim stepped one code a window
     - FALLBACK when the calibration ends or fails, on fallback only or on a trim change, or WAIT on
       disagreement
   * - 3
     - INJECT
     - locked with injection
     - FALLBACK on fallback only or on a trim change, or WAIT on disagreement
   * - 4
     - FALLBACK
     - locked without injection
     - INJECT with a calibrated or forced trim, otherwise CALIBRATE after 100 cycles, or WAIT on
       disagreement

A new N or a changed band sends any state to SEARCH. A restart after a lost reference leads to WAIT, or to
SEARCH if the search had not finished. Injection needs CTRL[2] low and no calibration failure.

Sequence
--------

After reset ``hold`` ties vctrl to vhold, ``boost`` is high and the band search runs from the most significant
bit. Each trial code settles for 8 reference cycles, the first of them in the band flop, and then the fb-domain
counter counts divider edges over a window of 64 reference cycles. The window reaches the fb domain through a
two-flop synchroniser and comes back through another, and the count is read only once that acknowledgement has
fallen. A ring too slow to answer is read after 32 cycles of draining. A bit is kept when the count is below
64, so the search keeps the highest band whose count reads under the target. One count is N times 100 MHz over
64, 10.9 MHz at N = 7. Each bit takes about 76 reference cycles, and the whole search about 3.0 us (from
``make cosim``, below).

A count reads one high or one low by the divider's phase at the window's start. A band kept on a read of 63 or
less therefore runs below N times 100 MHz at vhold, and vctrl only has to rise from vhold to reach the target,
wherever vhold sits in the fine range. The band above was read at 64 or more, so the target lies at most one band
spacing and one count above the kept band at vhold, and the fine range above vhold covers that at every corner
(``tests/test_model.py`` checks it on the blocks bench's fits). A band whose count lies between 63 and 64 may be
kept or passed over, and either choice can lock.

``hold`` falls one reference cycle after the sequencer leaves the search and the loop waits for lock in
fallback. Lock is set after 32 consecutive agreeing cycles with ``hold`` low and falls on the first disagreeing
cycle. The first cycle of the wait is not counted, because ``hold`` was still high in it. The wait times out
after 1000 reference cycles into a new band search. The range failure is set when the wait times out at band 0
or band 15 with the band not forced, and it is cleared by the next lock.

The band is chosen only by the search and is not tracked. A change of temperature or supply after the search can
take N times 100 MHz out of the band's fine range; lock then falls, and the loop searches again when the wait
times out, with the outputs off their frequency meanwhile.

With lock and injection allowed, the loop stays locked in fallback for 100 reference cycles (1 us) before the
delay calibration starts. A loop that has just left injection at another trim code rests up to a code away for
several hundred nanoseconds, and the wait lets it settle before any calibration. The calibration starts at trim
code 8. Each window is 8 settling cycles and 64 counted samples of ``late``, 72 reference cycles in all. While
the late count is above 32 the trim steps up (the pulse and strobe come later), and while it is below 32 it
steps down. The calibration stops when the count reaches 32 or crosses to the other side of it. On a crossing
it keeps whichever of the last two codes had the count nearer to 32, and the later code on a tie. If the trim
would have to step past code 0 or 15, the calibration fails. STATUS then shows the failure, injection stays off
and the loop stays locked in fallback. A write to CTRL that allows injection clears the failure, and the
calibration runs again after the 100-cycle wait. Lock lost during a calibration returns the trim to code 8.

A finished calibration returns to FALLBACK with the kept code, and injection starts from there on the next
cycle, when ``trim`` already carries that code. ``inj_en`` rises at a rising reference edge. ``boost`` falls and
``mode`` rises at the following falling edge, after that edge's pulse has left pulse_gen. On the first
disagreeing cycle lock, ``mode`` and ``inj_en`` fall together, the pulse in flight finishes in pulse_gen,
``boost`` rises at the next falling edge and the sequencer waits for lock again. A calibrated trim is kept, so
injection returns one cycle after the next lock without a new calibration. A write of fallback only turns
injection off in the same way but keeps lock. A new band search clears the calibration.

Reference loss
--------------

Two counts clocked by ``fb`` watch the reference level. One counts divider edges while ``ref`` is low and is
cleared asynchronously while it is high, and the other counts them while ``ref`` is high and is cleared while
it is low. ``ref_lost`` rises at the second edge of the low count or the third of the high count. A reference
stopped low is therefore seen at the second divider edge after its fall, and one stopped high at the third
divider edge since its last rise. With the divider near the reference frequency, either count fires by the
second divider edge after the first missing rising edge, so dn drains vctrl for at most two divider periods.
The counts need no synchroniser, because the reference level clears them directly.

The low count is held clear during the band search, where a fast trial band can put two divider edges into one
half period of the reference (band 15 at N = 5 gives 2.4 divider edges a reference cycle at vhold in the ff fit
of 7d7d5d0). The high count stays armed there and needs its third edge for the same reason, since three
divider edges cannot fit into one half period. During the search only a reference stopped high is detected,
and ``hold`` keeps vctrl at vhold meanwhile.

``ref_lost`` sets the two restart flops asynchronously. ``restart`` clears ``lock``, ``mode`` and ``inj_en``,
drops ``pump_en`` and raises ``boost`` without waiting for a reference edge. The returning reference clears the
count that fired, and its second rising edge after that clears ``restart``. By then the sequencer has cleared
its lock and injection flops, so none of these outputs pulses when the reference returns. ``pump_en`` returns
one cycle after ``restart`` falls. The sequencer restarts at waiting for lock, or at the band search if the
search had not finished. The calibration is kept, so injection returns one cycle after the relock.

Timing
------

The sequencer, the registers and ``reg_rdata`` change at the rising reference edge. ``hold``, ``band`` and
``trim`` come from flops (``hold_q``, ``band_drive`` and ``trim_drive``) that follow the state and the chosen
codes one reference cycle later, and no gate lies between those flops and the ports. ``lock``, ``inj_en`` and
``pump_en`` come from rising-edge flops, ``boost`` and ``mode`` from falling-edge flops, and all five are gated
by ``restart``. ``mode`` is also gated by the injection flop, so it falls with ``inj_en``. ``agree`` and
``late`` come from flops that settle within a few nanoseconds of the reference edge and are sampled without a
synchroniser.

The clears of the two reference-loss counts, driven by the reference level, and the set of the restart flops,
driven by ``ref_lost``, are asynchronous paths and must be constrained as such in the flow.

Two clock gates (``figil_clock_gate``, the kit's ``sky130_fd_sc_hd__dlclkp_1`` in the flow) take most of the
flops off the reference clock in lock. The register flops are clocked only by writes (``reg_we``). The
sequencer and the registered controls are clocked except while the state is INJECT with ``agree`` high, no write,
fallback only clear and no restart. In that condition every one of those flops would load its own value again, so
the gate changes no behaviour. The restart flops, the acknowledge synchroniser, ``reg_rdata``, the falling-edge
flops of ``boost`` and ``mode`` and the fb domain stay on their clocks. In simulation the gate is a latch open
while the clock is low and an AND gate, and ``FIGIL_NO_CLOCK_GATES`` passes the clock through. The loop decks'
wrapper (``bench/loop_ctrl.sv``), which forces a preloaded state, gives ``pump_q`` its injecting level when it
releases it, because the gated sequencer would not load it again.

Implementation
--------------

``flow/`` takes the logic through the stock OpenROAD flow for sky130hd (``flow/config.mk``), with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate at both. ``flow/constraint.sdc`` clocks
``ref`` at 100 MHz and ``fb`` at 4.2 ns, the fastest band at N = 5 at the fast corner (1186 MHz over 5). Inputs
arrive up to 3 ns after the reference edge and outputs leave 2 ns for the analog blocks, except ``boost`` and
``mode``, which leave on the falling edge and must settle 1 ns before the next rising edge, ahead of the pump's
pulses (ref_pfd comes 1.0 to 1.8 ns after the edge). The synchronisers, the read of the band count and the
asynchronous clears and sets carry the exceptions that their comments give.

The flow bench (``bench/flow.py``) runs the flow in its own folder and prints the routing and antenna violations,
the worst setup and hold slack at each corner and the cell area. It also runs the routed netlist in Icarus on the
kit's cell models from reset to lock with injection, with the divider at the reference rate and ``late`` at
random (``flow/lock_activity_tb.v``), and OpenSTA takes the power at the typical corner from 2 us of that activity
and the extracted parasitics (``flow/power.tcl``). The bench fails when that power exceeds 0.5 mW, the logic's
share of the loop's power row, which is judged at tt in lock. The flow's own report of power, at its two corners
with its default activity, is printed beside it.

Verification
------------

The testbench in ``bench/logic/`` runs ``figil_ctrl`` under Icarus with cocotb, closed around the model's
``Plant`` and stepped once a reference edge. It drives ``ref`` at 100 MHz, drives ``fb`` at the divider edge
times that the model gives, sets ``agree`` and ``late`` 2 ns after each edge from the model's cycle and makes
register writes 6 ns after an edge, to be taken at the next. Every case checks that lock rises only after 32
agreeing cycles with vctrl released, that lock is low on every disagreeing cycle, that ``inj_en`` is high only
with lock and that ``hold``, ``band`` and ``trim`` change only at rising reference edges. Most cases also check
that ``inj_en`` changes only at rising reference edges and ``boost`` only at falling ones, each level held for at
least a period. In a reference-stop case that check starts 100 cycles after the reference returns. Most cases also
check every band decision of their searches against the count that the logic read: a bit is kept exactly when its
count is below 64.

Cases use the nominal fit (``Fit.nominal()``) unless the table below names a corner. A corner's fit is the
blocks bench's fit at that corner, copied into ``tests/cases/fit_tt.json``, ``fit_ss.json`` and
``fit_ff.json`` by ``tests/cases/make_fit_tables.py`` from ``signoff sim signoff/figil.toml blocks`` on ea83aba
(ring_core extracted, the other blocks schematic). Under ``hold`` the plant settles vctrl to vhold at first order,
with the time constant that the fit takes from the replica_bias bench's settling time from the top of the fine
range (9.4, 21.1 and 37.6 ns at ff, tt and ss in those fits). The harness fails any case in which ``n_sel`` reads 3.


.. list-table::
   :header-rows: 1
   :widths: 28 60

   * - case
     - what it shows
   * - reset_to_lock_n5, _n6, _n7
     - lock and mode from reset at each N after exactly one band search, the lock time, STATUS, boost low a
       cycle after injection starts, and lock held for 300 cycles
   * - fallback_only_then_injection
     - lock in fallback-only mode with no injection for 2000 cycles, then injection once allowed
   * - injection_to_fallback_and_back
     - the mode request changed by register while locked, both ways, with lock kept in fallback
   * - forced_codes
     - forced band 7 and trim 10 skip the search (vctrl held at most 6 cycles) and the calibration (injection
       within 3 cycles of lock), and BAND, TRIM, CODES and STATUS read back
   * - phase_jump_plus, phase_jump_minus
     - a 2.5 ns reference step of each sign: lock falls within 4 cycles, boost rises, relock and injection
       again
   * - calibration_strobe_late, _early
     - a strobe 100 ps after or before the pulse: the calibration ends at the model's calibration code
       (``analysis.calibrate``) and injection locks
   * - calibration_fails_early, _late
     - a strobe 400 ps after or before the pulse: calibration failure in STATUS at trim 0 or 15, no injection,
       lock in fallback for 1000 cycles
   * - calibration_counts_keep_first_up, _keep_second_up, _keep_first_down, _keep_second_down
     - late counts set per code decide the tie-break: 40 then 20 of 64 keeps code 8, 44 then 30 keeps code 9,
       24 then 44 keeps code 8 and 20 then 34 keeps code 7, with injection only at the kept code
   * - calibration_counts_balance
     - 64 late samples at codes 8 and 9 and 32 at code 10: the calibration stops at code 10 on the balance
   * - calibration_retried_by_register
     - a failed calibration (strobe 400 ps late), the strobe mended and injection allowed by a write to CTRL:
       a new calibration of at least 72 cycles to the model's code, and the failure cleared
   * - reference_stops_injection, _fallback, _high
     - on the tt fit, 500 ns without reference, stopped low with injection, low in fallback and high with
       injection: lock, mode, inj_en and pump_en clear within three divider edges, vctrl moves by less than two
       divider periods of pump charge into C1 + C2, and lock returns within 25 us without a band search
   * - trim_force_released
     - a trim forced five codes from the calibrated one while locked: injection at the forced code within 10
       cycles. Released, injection leaves within 3 cycles and returns after a new calibration at the
       calibrated code
   * - band_force_released
     - a neighbouring band forced while locked: lock falls, relock at the forced band. Released, a new search,
       a new calibration and relock at the searched band, with the band never moving under lock
   * - band_drift
     - the ring's bands drift up by 10% over 500 cycles: a new search 1000 to 1002 cycles after lock falls, a
       lower band, relock
   * - n_rewritten
     - N = 5 written while locked at N = 7: a new sequence and lock at N = 5
   * - n_code_3_ignored
     - CTRL written with N code 3 while locked at N = 7: N, lock and injection stay, no search, CTRL reads back
       N code 2
   * - fallback_only_during_calibration
     - fallback only written 20 cycles into the calibration: calibration ends within 4 cycles, the trim returns
       to code 8 and stays there with lock in fallback for 1000 cycles. Injection allowed again follows a whole
       new calibration to the model's code
   * - reference_stops_in_search_after_timeout
     - the bands drift up by 10%, the wait times out into a new search, and the reference stops high for 500 ns
       halfway through it: vctrl stays held and the search restarts from band 8, then keeps a band the drifted
       ring can lock in and relocks
   * - search_settles_from_the_rail_ss
     - on the ss fit at N = 5 the bands drift down by 15% until vctrl rails and the wait times out: in each of
       the four count windows of the new search the unsettled vctrl adds under 0.1 count (the ring's mean
       excess over its frequency at vhold), and the search keeps a band that can lock
   * - count_above_target_CORNER_nN, count_below_target_CORNER_nN (4 cases)
     - the ss fit at N = 5 and the tt fit at N = 7 shifted so that the band nearest the target counts 64.5 or
       62.5, from one plant seed after another until that band has been read both ways (64 and 65, or 62 and
       63), at most 8: the band at 64.5 is never kept and the one at 62.5 always is
   * - codes_CORNER_nN (9 cases)
     - at each corner's fit and each N, a band that the search can keep (``analysis.searchable_bands``: one
       band, or two where a count lies between 63 and 64) and the trim of the model's calibration in the band
       reached
   * - band_search_CORNER_PLACE_nN (12 cases)
     - the ss and ff fitted tables shifted so that the band above the target counts 63.75 (edge), which a read
       of 64 passes over and leaves the band below the farthest rise from vhold, or so that the target lies midway
       between two bands (midpoint), at N = 5, 6 and 7: a band that the search can keep is chosen and locks
   * - range_too_slow, range_too_fast
     - band tables scaled by 0.6 and 2.0: range failure after a search that ends at band 15 or band 0, with
       lock never flagged

For the reference stops the plant is advanced from one divider edge to the next, so a change of ``pump_en``
takes effect at the divider edge that caused it. ``tests/test_logic_checks.py`` checks the testbench's own
lock and edge rules on set sequences, and synthesises ``figil_ctrl`` with Yosys to show that ``hold``,
``band`` and ``trim`` are driven straight from flops.

The reset test (``bench/logic/reset_tb.sv``) drives unknown and then random inputs through reset and for 4000
reference cycles after it, with a 200 ns reference stop and a second reset, and counts the outputs that were
ever unknown. It also checks every flop of the design with ``$isunknown``, because Icarus takes the else branch
of ``if (x)``, so a register left out of reset need not reach an output as X. ``bench/logic/run.py`` lists the
flops from Yosys's netlist of the design after ``proc`` and writes the check into ``state_registers.svh``. The
register check starts at the first falling reference edge of the reset, since the reference-loss counts are
cleared by the reference level, which Icarus sees without an edge at time 0. A register found unknown is a failed
check of the bench (``reset_registers``).

The gate comparison (``bench/logic/gates_tb.sv``) runs the design twice under the same 200,000 cycles of random
inputs, rare falls of agree, rare register writes and reference stops, once with the clock gates and once with
``FIGIL_NO_CLOCK_GATES``, and counts the falling reference edges at which the outputs differ
(``clock_gate_mismatches``, a failed check when it is not zero).

``bench/logic/run.py`` runs all three and prints ``cases``, ``failures``, ``unknown_outputs`` and
``unknown_registers``, with the lock times, the band searches before lock and the reference-stop figures. It
fails when a case that the test module declares did not run. With ``--fit FIT.json --lock-time`` it runs only the
three reset-to-lock cases against that fit, and with ``--rtl`` it runs a patched copy of the design.

The same RTL runs inside ngspice through d_cosim (``make cosim``). The module carries a timescale, as d_cosim
with Icarus requires. The deck ``bench/figil_ctrl_cosim.sp`` feeds the reference, the divider output and reset
from bench sources through adc_bridge, ties agree high and the other inputs low, and reads the controls back
through dac_bridge. Every bridge delay is set to 10 ps or 50 ps. The d_cosim ports are the module's ports in
their order, vectors from the most significant bit.

The planted slip ``tests/faults/logic_first_agree.patch`` lets lock rise on the first agreeing cycle.
signoff's faults check applies it to a copy of the project and requires the ``logic_bench`` row to fail. The
other ``tests/faults/logic_*.patch`` files are slips that a designer could make in this logic. ``make logic-slips``
(``bench/logic/slips.py``) applies each to a copy of ``rtl/figil_ctrl.sv`` and runs the whole bench on it, four
at a time, and ``tests/test_logic_checks.py`` requires the reset test to name the register that each of the two
reset slips leaves out.

Results
-------

From the logic bench in the clean-clone CI run of 746a7f3 (``signoff run``; logic against the model plant, with
the nominal fit and the fits of ea83aba where the case table names a corner):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - failed cases
     - 0 of 56
   * - unknown outputs and state registers after reset
     - 0 and 0 of 42 flops
   * - outputs of the gated design against the ungated one, 200,000 cycles (50,297 injecting)
     - 0 edges differ
   * - lock time from reset with injection, N = 5, 6, 7 (nominal fit), one search each
     - 5.94, 5.90, 5.91 us
   * - vctrl move while the reference is stopped (tt fit): low with injection, low in fallback, high with
       injection
     - -0.057, -0.136, -0.057 V (bounds 0.186, 0.372, 0.186 V)
   * - relock after the reference returns (tt fit), in the same order
     - 0.62, 0.72, 0.61 us
   * - largest count error from vctrl still settling, ss fit, search from the rail at N = 5
     - 0.079 of a count (bound 0.1)

From the blocks bench in the clean-clone CI run of 746a7f3, which runs the logic bench's reset-to-lock cases
against its own fit at each corner (ring_core extracted, the other blocks schematic, model plant). The bands and
trims are the cases' own log lines:

.. list-table::
   :header-rows: 1

   * - fit
     - lock time, N = 5, 6, 7
     - band, N = 5, 6, 7
     - trim, N = 5, 6, 7
   * - tt
     - 9.51, 9.03, 8.92 us
     - 3, 6, 9
     - 2, 3, 3
   * - ss
     - 8.13, 8.00, 8.11 us
     - 7, 11, 14
     - 4, 4, 4
   * - ff
     - 11.03, 10.95, 10.42 us
     - 0, 2, 5
     - 0, 0, 1

Every lock came after one band search. At ss and N = 7 the search kept band 14, where the model's search keeps
band 15: band 15 counts 63.4 there and reads 63 or 64. The fitted tables calibrate at codes 0 to 4, several codes
from the starting code 8, and each code stepped costs a 72-cycle window, which accounts for most of the
difference from the nominal fit's lock times.

``make logic-slips`` on f2d8dea ran the whole bench on a copy of the design with each planted slip:

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - slip (``tests/faults/``)
     - caught by
   * - logic_first_agree (lock on the first agreeing cycle)
     - the lock rule in 56 cases
   * - logic_lock_after_31
     - the lock rule in 53 cases
   * - logic_window_63, logic_window_65 (a count window one cycle short or long)
     - the codes, count and calibration cases (10 and 17 cases)
   * - logic_keep_at_target (the former rule, a band kept on a read of 64)
     - the count decision check and the band choice, in 11 cases (count, edge and codes among them)
   * - logic_keep_below_63 (a band kept only on a read of 62 or less)
     - the count decision check and the band choice, in 10 cases
   * - logic_tie_break_reversed
     - calibration_counts_keep_* (4 cases)
   * - logic_trim_wrong_way
     - the calibration, codes and counts cases (16 cases)
   * - logic_n_code_3
     - n_code_3_ignored
   * - logic_fallback_only_in_calibration
     - fallback_only_during_calibration
   * - logic_timeout_keeps_band_valid
     - reference_stops_in_search_after_timeout
   * - logic_settle_2 (a band trial settled for 2 cycles)
     - search_settles_from_the_rail_ss
   * - logic_calibrated_no_reset, logic_band_valid_no_reset
     - the reset test's register check, and 13 calibration or search cases each
   * - logic_gate_without_restart
     - the gate comparison

No slip passed the bench. The settle slip is caught because the plant's first-order hold puts 0.39 of a count into
the first window when the settle is 2 cycles. A two-node estimate of the replica's settling makes that about 0.07
(review finding 100), so this catch rests on the plant's shape.

From ``make cosim`` on 793d694 (ngspice 45, bench sources, no transistors), over 4 us at 10 ps steps: the first
band decision comes at 0.81 us, vctrl is released at 3.09 us with band 0 (the divider input runs at exactly
100 MHz, a count of 64, so every trial bit is passed over), and lock rises at 3.41 us, 32 cycles later. The run
took 13.8 seconds.

From the flow bench in the clean-clone CI run of 746a7f3 (``signoff run``; the routed netlist with its
extracted parasitics):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - routing, antenna, slew, capacitance and fanout violations
     - 0
   * - worst setup slack, slow and fast corner, 5% derate
     - 0.150 and 2.213 ns
   * - worst hold slack, slow and fast corner
     - 0.187 and 0.117 ns
   * - cell area
     - 7928 um2
   * - power at tt in lock with injection, from the routed netlist's simulated activity
     - 0.40 mW (0.91 mW for the design before the clock gates, by the same method with bench/flow.py's steps run
       by hand outside signoff)
   * - the flow's own power report with its default activity, slow and fast corner
     - 1.17 and 1.72 mW (not judged)
   * - processor time
     - 298 s
