import dataclasses

import cocotb

from harness import (
    ADDR_BAND,
    ADDR_CODES,
    ADDR_CTRL,
    ADDR_STATUS,
    ADDR_TRIM,
    REF_PERIOD_PS,
    SELECT_OF_N,
    STATUS_CAL_FAIL,
    STATUS_LOCK,
    STATUS_MODE,
    STATUS_RANGE_FAIL,
    Loop,
    fit_under_test,
    record_result,
)

LOCK_LIMIT_CYCLES = 5000
RELOCK_LIMIT_CYCLES = 5000
HOLD_CYCLES = 300
TIMEOUT_CYCLES = 1000
SEARCH_CYCLES = 4 * (8 + 64 + 32)


def locked(sample):
    return sample.lock and sample.mode


def in_fallback(sample):
    return sample.lock and not sample.mode and not sample.inj_en and sample.boost


def status_has(sample, bit):
    return sample.status is not None and bool(sample.status & bit)


def ctrl(n=7, fallback_only=False):
    return SELECT_OF_N[n] | (0x04 if fallback_only else 0)


def microseconds(time_ps):
    return time_ps / 1e6


async def lock_from_reset(loop, n=7, fallback_only=False):
    await loop.start()
    if n != 7 or fallback_only:
        loop.write(ADDR_CTRL, ctrl(n, fallback_only))
    target = (lambda sample: sample.lock) if fallback_only else locked
    cycles = await loop.run_until(target, LOCK_LIMIT_CYCLES)
    assert cycles is not None, f"no lock within {LOCK_LIMIT_CYCLES} reference cycles at N = {n}"
    return loop.samples[-1].time_ps


async def holds(loop, cycles, predicate, what):
    start = loop.time_ps
    await loop.run(cycles)
    bad = [sample for sample in loop.since(start) if not predicate(sample)]
    assert not bad, f"{what} broken at {microseconds(bad[0].time_ps):.3f} us ({len(bad)} of {cycles} cycles)"


def no_failure_flags(loop):
    flagged = loop.first(lambda sample: status_has(sample, STATUS_CAL_FAIL | STATUS_RANGE_FAIL))
    assert flagged is None, f"STATUS {flagged.status:#04x} at {microseconds(flagged.time_ps):.3f} us"


def whole_pulses(loop, after_ps):
    runts = loop.injection_runts(after_ps)
    assert not runts, "; ".join(runts[:3])


def lock_rule(loop):
    faults = loop.lock_faults()
    assert not faults, f"{len(faults)} lock flag faults, first: {faults[0]}"


# reset to lock

async def reset_to_lock(dut, n):
    loop = Loop(dut)
    locked_at = await lock_from_reset(loop, n)
    lock_time_us = microseconds(locked_at - loop.reset_release_ps)
    record_result(f"lock_time_us_n{n}", lock_time_us)
    dut._log.info("N = %d locked with injection %.2f us after reset at band %d, trim %d", n, lock_time_us,
                  loop.samples[-1].band, loop.samples[-1].trim)
    sample = loop.samples[-1]
    assert sample.n == n, f"n_sel gives N = {sample.n}"
    assert sample.inj_en and not sample.hold and sample.pump_en, "injection, hold or pump_en wrong at lock"
    await loop.run(1)
    assert not loop.samples[-1].boost, "boost still high a cycle after injection started"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)
    assert status_has(loop.samples[-1], STATUS_LOCK) and status_has(loop.samples[-1], STATUS_MODE), \
        "STATUS does not show lock and mode"
    early = loop.first(lambda sample: sample.inj_en and not sample.lock)
    assert early is None, f"injection without lock at {microseconds(early.time_ps):.3f} us"
    no_failure_flags(loop)
    whole_pulses(loop, 0)


@cocotb.test()
async def reset_to_lock_n5(dut):
    await reset_to_lock(dut, 5)


@cocotb.test()
async def reset_to_lock_n6(dut):
    await reset_to_lock(dut, 6)


@cocotb.test()
async def reset_to_lock_n7(dut):
    await reset_to_lock(dut, 7)


# mode by register

@cocotb.test()
async def fallback_only_then_injection(dut):
    loop = Loop(dut)
    await lock_from_reset(loop, fallback_only=True)
    await holds(loop, 2000, in_fallback, "lock in fallback only")
    injected = loop.first(lambda sample: sample.inj_en or sample.mode)
    assert injected is None, f"injection in fallback-only mode at {microseconds(injected.time_ps):.3f} us"
    assert not loop.inj_changes, "inj_en moved in fallback-only mode"

    loop.write(ADDR_CTRL, ctrl(7, fallback_only=False))
    cycles = await loop.run_until(locked, RELOCK_LIMIT_CYCLES)
    assert cycles is not None, "no injection after the mode request was changed to injection allowed"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)
    whole_pulses(loop, 0)


@cocotb.test()
async def injection_to_fallback_and_back(dut):
    loop = Loop(dut)
    await lock_from_reset(loop)
    await loop.run(100)

    loop.write(ADDR_CTRL, ctrl(7, fallback_only=True))
    cycles = await loop.run_until(lambda sample: not sample.inj_en and not sample.mode, 4)
    assert cycles is not None, "injection still on after the write of fallback only"
    await loop.run(1)
    await holds(loop, 1000, in_fallback, "lock in fallback after the mode write")

    loop.write(ADDR_CTRL, ctrl(7, fallback_only=False))
    cycles = await loop.run_until(locked, RELOCK_LIMIT_CYCLES)
    assert cycles is not None, "no injection after the mode request returned to injection allowed"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)
    whole_pulses(loop, 0)


# forced codes

@cocotb.test()
async def forced_codes(dut):
    loop = Loop(dut)
    await loop.start()
    loop.write(ADDR_BAND, 0x80 | 7)
    loop.write(ADDR_TRIM, 0x80 | 10)
    cycles = await loop.run_until(locked, LOCK_LIMIT_CYCLES)
    assert cycles is not None, "no lock with forced band and trim"
    searched = [sample for sample in loop.since(loop.reset_release_ps) if sample.hold]
    assert len(searched) <= 6, f"vctrl held for {len(searched)} cycles with the band forced"
    lock_at = loop.first(lambda sample: sample.lock)
    assert loop.samples[-1].time_ps - lock_at.time_ps <= 3 * REF_PERIOD_PS, "calibration ran with the trim forced"
    after = loop.since(loop.reset_release_ps + 6 * REF_PERIOD_PS)
    assert all(sample.band == 7 and sample.trim == 10 for sample in after), "forced codes not driven"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)

    for address in (ADDR_BAND, ADDR_TRIM, ADDR_CODES, ADDR_STATUS):
        loop.read(address)
    await loop.run(10)
    expected = {ADDR_BAND: 0x87, ADDR_TRIM: 0x8A, ADDR_CODES: 0xA7}
    for address, value in expected.items():
        assert loop.read_values.get(address) == value, \
            f"register {address} reads {loop.read_values.get(address)}, expected {value:#04x}"
    assert loop.read_values[ADDR_STATUS] & 0x03 == 0x03, "STATUS does not show lock and mode"


# reference phase jumps

async def phase_jump(dut, seconds):
    loop = Loop(dut)
    await lock_from_reset(loop)
    await loop.run(100)
    jumped_at = loop.time_ps
    loop.plant.jump_reference(seconds)

    cycles = await loop.run_until(lambda sample: not sample.lock, 4)
    assert cycles is not None, f"lock still high 4 cycles after a {seconds * 1e9:+.1f} ns jump"
    fell = loop.samples[-1]
    assert not fell.inj_en and not fell.mode, "injection outlived the lock flag"
    await loop.run(1)
    assert loop.samples[-1].boost, "boost not raised after the loss of lock"

    cycles = await loop.run_until(locked, RELOCK_LIMIT_CYCLES)
    assert cycles is not None, f"no relock with injection after a {seconds * 1e9:+.1f} ns jump"
    dut._log.info("relocked with injection %.2f us after the jump", microseconds(loop.time_ps - jumped_at))
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)
    whole_pulses(loop, 0)


@cocotb.test()
async def phase_jump_plus(dut):
    await phase_jump(dut, 2.5e-9)


@cocotb.test()
async def phase_jump_minus(dut):
    await phase_jump(dut, -2.5e-9)


# calibration that cannot balance

async def calibration_fails(dut, flop_offset_s, end_code):
    fit = dataclasses.replace(fit_under_test(), flop_offset_s=flop_offset_s)
    loop = Loop(dut, fit)
    await loop.start()
    cycles = await loop.run_until(lambda sample: status_has(sample, STATUS_CAL_FAIL), LOCK_LIMIT_CYCLES)
    assert cycles is not None, "STATUS never showed the calibration failure"
    await holds(loop, 1000, in_fallback, "lock in fallback after the failed calibration")
    lock_rule(loop)
    injected = loop.first(lambda sample: sample.inj_en or sample.mode)
    assert injected is None, f"injection after a failed calibration at {microseconds(injected.time_ps):.3f} us"
    assert loop.samples[-1].trim == end_code, f"calibration stopped at trim {loop.samples[-1].trim}"


# A strobe 400 ps after the pulse sees every crossing early, and one 400 ps before it sees every crossing
# late, both beyond the 300 ps of trim.

@cocotb.test()
async def calibration_fails_early(dut):
    await calibration_fails(dut, 400e-12, 0)


@cocotb.test()
async def calibration_fails_late(dut):
    await calibration_fails(dut, -400e-12, 15)


# calibration inside the trim range

async def calibration_lands(dut, flop_offset_s, codes):
    fit = dataclasses.replace(fit_under_test(), flop_offset_s=flop_offset_s)
    loop = Loop(dut, fit)
    await lock_from_reset(loop)
    trim = loop.samples[-1].trim
    dut._log.info("strobe offset %+.0f ps, calibrated trim %d", flop_offset_s * 1e12, trim)
    assert trim in codes, f"calibration stopped at trim {trim}, expected {sorted(codes)}"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)
    no_failure_flags(loop)


# Each 20 ps of strobe offset moves the balance by one code from its nominal place between codes 8 and 9.

@cocotb.test()
async def calibration_strobe_late(dut):
    await calibration_lands(dut, 100e-12, {3, 4})


@cocotb.test()
async def calibration_strobe_early(dut):
    await calibration_lands(dut, -100e-12, {13, 14})


# reference loss

@cocotb.test()
async def reference_stops(dut):
    loop = Loop(dut)
    await lock_from_reset(loop)
    await loop.run(100)
    cleared_at, pump_low, edges = await loop.stop_reference(500e-9)
    assert cleared_at is not None, f"lock, mode or inj_en still high after {edges} divider edges without ref"
    # four counted edges and the two-flop synchroniser of the reference's edge count
    assert cleared_at <= 6, f"lock, mode and inj_en cleared only after {cleared_at} divider edges"
    assert pump_low, "pump_en still high when lock cleared"
    returned_at = loop.time_ps
    cycles = await loop.run_until(locked, RELOCK_LIMIT_CYCLES)
    assert cycles is not None, "no relock after the reference returned"
    search = loop.first(lambda sample: sample.hold, after_ps=returned_at)
    assert search is None, "band search after the reference returned, not waiting for lock"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)
    whole_pulses(loop, returned_at + 100 * REF_PERIOD_PS)


# drift out of the band

@cocotb.test()
async def band_drift(dut):
    loop = Loop(dut)
    await lock_from_reset(loop)
    band = loop.samples[-1].band
    drift_start = loop.time_ps
    for _ in range(500):
        loop.plant.scale_frequency(1.10 ** (1 / 500))
        await loop.run(1)

    cycles = await loop.run_until(lambda sample: sample.hold, TIMEOUT_CYCLES + 500)
    assert cycles is not None, "no new band search after the drift"
    search = loop.samples[-1]
    waiting = [sample for sample in loop.since(drift_start) if not sample.hold]
    last_lock = max((sample for sample in waiting if sample.lock), key=lambda sample: sample.time_ps, default=None)
    assert last_lock is not None, "lock fell before the drift began"
    waited = (search.time_ps - last_lock.time_ps) // REF_PERIOD_PS
    assert TIMEOUT_CYCLES <= waited <= TIMEOUT_CYCLES + 2, f"band search {waited} cycles after the loss of lock"
    cycles = await loop.run_until(locked, LOCK_LIMIT_CYCLES)
    assert cycles is not None, "no relock after the new band search"
    dut._log.info("band %d before the drift, %d after", band, loop.samples[-1].band)
    assert loop.samples[-1].band < band, "the new band is not below the drifted one"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)
    no_failure_flags(loop)


# new N

@cocotb.test()
async def n_rewritten(dut):
    loop = Loop(dut)
    await lock_from_reset(loop, 7)
    await loop.run(100)
    loop.write(ADDR_CTRL, ctrl(5))
    cycles = await loop.run_until(lambda sample: sample.hold and not sample.lock, 4)
    assert cycles is not None, "the write of N = 5 did not restart the sequence"
    cycles = await loop.run_until(locked, LOCK_LIMIT_CYCLES)
    assert cycles is not None, "no lock at N = 5 after the write"
    assert loop.samples[-1].n == 5, f"n_sel gives N = {loop.samples[-1].n}"
    await holds(loop, HOLD_CYCLES, locked, "lock with injection")
    lock_rule(loop)


# band search against corner-like band tables

# Corner-like tables made from Fit.nominal() until fitted ss and ff tables exist: every band
# frequency and gain scaled as the corner's ring, then shifted so that the target falls on a band's
# frequency at vhold (edge) or halfway between two bands (midpoint).
CORNER_SCALES = {"ss": (0.85, 0.85), "ff": (1.15, 1.25)}


def corner_fit(corner, place, n):
    fit = fit_under_test()
    frequency_scale, gain_scale = CORNER_SCALES[corner]
    table = [frequency * frequency_scale for frequency in fit.band_f_hold_hz]
    target = n * fit.f_ref_hz
    band = min(range(1, 15), key=lambda code: abs(table[code] - target))
    reference = table[band] if place == "edge" else (table[band] + table[band + 1]) / 2
    table = [frequency + target - reference for frequency in table]
    gains = [gain * gain_scale for gain in fit.band_kvco_hz_per_v]
    expected = {band - 1, band} if place == "edge" else {band}
    return dataclasses.replace(fit, band_f_hold_hz=table, band_kvco_hz_per_v=gains), expected


def band_search_case(corner, place, n):
    async def case(dut):
        fit, expected = corner_fit(corner, place, n)
        loop = Loop(dut, fit)
        await lock_from_reset(loop, n)
        released = loop.first(lambda sample: not sample.hold, after_ps=loop.reset_release_ps + 2 * REF_PERIOD_PS)
        chosen = released.band
        assert chosen in expected, f"band {chosen} chosen, expected {sorted(expected)}"
        assert loop.samples[-1].band == chosen, "the band changed before lock"
        await holds(loop, HOLD_CYCLES, locked, "lock with injection")
        lock_rule(loop)
        no_failure_flags(loop)

    case.__name__ = case.__qualname__ = f"band_search_{corner}_{place}_n{n}"
    return cocotb.test()(case)


for _corner in CORNER_SCALES:
    for _place in ("edge", "midpoint"):
        for _n in (5, 6, 7):
            globals()[f"band_search_{_corner}_{_place}_n{_n}"] = band_search_case(_corner, _place, _n)


# range failure

async def out_of_range(dut, scale, end_band):
    fit = fit_under_test()
    fit = dataclasses.replace(fit, band_f_hold_hz=[frequency * scale for frequency in fit.band_f_hold_hz])
    loop = Loop(dut, fit)
    await loop.start()
    cycles = await loop.run_until(lambda sample: status_has(sample, STATUS_RANGE_FAIL),
                                  SEARCH_CYCLES + TIMEOUT_CYCLES + 100)
    assert cycles is not None, "STATUS never showed the range failure"
    searched = loop.first(lambda sample: not sample.hold, after_ps=loop.reset_release_ps + 2 * REF_PERIOD_PS)
    assert searched.band == end_band, f"range failure after a search that chose band {searched.band}"
    falsely = loop.first(lambda sample: sample.lock)
    assert falsely is None, f"lock flagged out of range at {microseconds(falsely.time_ps):.3f} us"
    lock_rule(loop)


@cocotb.test()
async def range_too_slow(dut):
    await out_of_range(dut, 0.6, 15)


@cocotb.test()
async def range_too_fast(dut):
    await out_of_range(dut, 2.0, 0)
