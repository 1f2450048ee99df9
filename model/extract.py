"""A Fit from the figures that the block benches print at one corner."""

import math
import re
from dataclasses import replace

from model import analysis
from model.fit import BANDS, Fit, FitError

BAND_TABLE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FINE_LEVELS = (0.45, 0.85, 1.25)
# the charge_pump deck's vctrl levels by the tag in its figure names
PUMP_LEVELS = {"050": 0.5, "065": 0.65, "085": 0.85, "110": 1.1}
HOLD_SETTLED_V = 0.01
TRIM_BITS = (1, 2, 4, 8)
TRIM_TIMED = (0, 1, 2, 4, 7, 8, 15)


def need(figures, bench, name):
    """A printed, finite figure of one bench; anything else raises FitError."""
    if bench not in figures:
        raise FitError(f"the {bench} bench gave no figures")
    if name not in figures[bench]:
        raise FitError(f"{bench} did not print {name}")
    value = figures[bench][name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{bench}.{name} failed to measure")
    return float(value)


def band_table_from_print(log_text):
    """The fbot, fmid and ftop vectors (MHz) that the ring_core deck prints as one indexed table."""
    lines = log_text.split("\n")
    start = next((k for k, line in enumerate(lines) if re.match(r"^\s*Index\s+fbot\s+fmid\s+ftop\s*$", line)), None)
    if start is None:
        raise FitError("the ring deck printed no fbot fmid ftop table")
    rows = {}
    for line in lines[start + 1:]:
        match = BAND_TABLE.match(line)
        if match:
            try:
                rows[int(match[1])] = tuple(float(match[k]) for k in (2, 3, 4))
            except ValueError:
                raise FitError(f"garbled band table line: {line.strip()}") from None
        elif rows and line.strip() and not line.strip().startswith("-"):
            break
    if sorted(rows) != list(range(BANDS)):
        raise FitError(f"the band table holds bands {sorted(rows)}, not 0 to {BANDS - 1}")
    return [rows[band] for band in range(BANDS)]


def ring_bands(figures, log_text, vhold):
    """f_hold and Kvco of each band in Hz and Hz/V.

    The ring deck's own f_hold_mhz_bNN and kvco_bNN are used when it prints any of them, and then every
    band must have both. Otherwise they come from an fbot, fmid and ftop table at 0.45, 0.85 and 1.25 V:
    Kvco = (f_1.25 - f_0.45) / 0.8 and f_hold = f_0.45 + (f_0.85 - f_0.45) (vhold - 0.45) / 0.4. A band
    with a frequency or gain that is not above zero raises FitError."""
    ring = figures.get("ring", {})
    names = [(f"f_hold_mhz_b{band:02d}", f"kvco_b{band:02d}") for band in range(BANDS)]
    if any(name in ring for pair in names for name in pair):
        hold = [need(figures, "ring", pair[0]) * 1e6 for pair in names]
        kvco = [need(figures, "ring", pair[1]) * 1e6 for pair in names]
    else:
        hold, kvco = [], []
        for band, (bottom, middle, top) in enumerate(band_table_from_print(log_text)):
            if min(bottom, middle, top) <= 0:
                raise FitError(f"band {band} of the ring deck did not oscillate")
            kvco.append((top - bottom) / (FINE_LEVELS[2] - FINE_LEVELS[0]) * 1e6)
            slope = (middle - bottom) / (FINE_LEVELS[1] - FINE_LEVELS[0])
            hold.append((bottom + slope * (vhold - FINE_LEVELS[0])) * 1e6)
    for band, (frequency, gain) in enumerate(zip(hold, kvco)):
        if frequency <= 0 or gain <= 0:
            raise FitError(f"band {band} of the ring deck gave f_hold {frequency / 1e6:.6g} MHz and "
                           f"Kvco {gain / 1e6:.6g} MHz/V, not both above zero")
    return hold, kvco


def feedback_delays(figures):
    """Each band's delay from the s1 crossing to the divider's rising edge, timed in the ring deck at vhold with
    the converters and the divider loaded as in the loop."""
    names = [f"t_fb_ps_b{band:02d}" for band in range(BANDS)]
    delays = [need(figures, "ring", name) * 1e-12 for name in names]
    if min(delays) <= 0:
        raise FitError("the ring deck timed no divider edge in some band")
    return delays


def flop_threshold_s(figures):
    """The clock-minus-data offset at the flop's pins that divides its decisions, from the retime_ff sweep.

    Close to zero the flop can keep its previous state, so the threshold is the middle of the band
    between the last offset below which every case reads one level and the first above which every
    case reads the other."""
    points = []
    for name, value in figures.get("retime_ff", {}).items():
        match = re.fullmatch(r"q_([mp]\d+)", name)
        if match and math.isfinite(value):
            points.append((need(figures, "retime_ff", f"offset_ps_{match[1]}"), value > 0.5))
    points.sort()
    if len(points) < 2:
        raise FitError("retime_ff printed fewer than two offsets with their outputs")
    low_level = points[0][1]
    if points[-1][1] == low_level:
        raise FitError("the flop reads the same level over the whole retime_ff sweep")
    below = next(k for k, (_, level) in enumerate(points) if level != low_level) - 1
    above = max(k for k, (_, level) in enumerate(points) if level == low_level) + 1
    return (points[below][0] + points[above][0]) / 2 * 1e-12


def fit_from_figures(corner, figures, ring_log):
    """Fit one corner from {bench: {figure: value}} and the ring deck's log text."""
    vhold = need(figures, "replica_bias", "vhold_v_band7")
    hold, kvco = ring_bands(figures, ring_log, vhold)

    i_pump = (need(figures, "charge_pump", "i_up_ua_n7_b0_v085") + need(figures, "charge_pump", "i_dn_ua_n7_b0_v085")) / 2
    i_boost = (need(figures, "charge_pump", "i_up_ua_n7_b1_v085") + need(figures, "charge_pump", "i_dn_ua_n7_b1_v085")) / 2

    c_total = need(figures, "loop_filter", "c_total_pf") * 1e-12
    c2 = need(figures, "loop_filter", "c2_pf") * 1e-12
    c1 = c_total - c2
    if c1 <= 0:
        raise FitError("the loop filter's C2 is not below its total capacitance")
    r = 1 / (2 * math.pi * need(figures, "loop_filter", "fz_mhz") * 1e6 * c1)

    # beta_late is for a pulse after the crossing, which is an early crossing
    share_early_crossing = need(figures, "injection", "beta_late")
    share_late_crossing = need(figures, "injection", "beta_early")

    step = need(figures, "pulse_gen", "step_ps") * 1e-12
    base = need(figures, "pulse_gen", "delay_ps_code0") * 1e-12
    centre_8 = need(figures, "pulse_gen", "delay_ps_code8") * 1e-12
    ref_pfd = centre_8 + need(figures, "pulse_gen", "ref_pfd_to_centre_ps") * 1e-12
    strobe = need(figures, "pulse_gen", "strobe_to_centre_ps") * 1e-12

    # take the data converter's delay from the pulse_gen bench, because that converter carries the flop and
    # not the divider, and its output falls at a rising s1 crossing
    data = need(figures, "pulse_gen", "conv_fall_ps") * 1e-12
    flop = strobe - data + flop_threshold_s(figures)

    window = need(figures, "pfd", "window_delay_ps") * 1e-12

    # the replica bench times vctrl from the top of the fine range to within 10 mV of the held level
    settle = need(figures, "replica_bias", "hold_settle_ns_from_top") * 1e-9
    hold_tau = settle / math.log((FINE_LEVELS[2] - vhold) / HOLD_SETTLED_V)

    sources = {bench: dict(values) for bench, values in figures.items() if bench != "ring"}
    return Fit(
        corner=corner,
        f_ref_hz=100e6,
        vdd_v=need(figures, "corner", "vdd"),
        band_f_hold_hz=hold,
        band_kvco_hz_per_v=kvco,
        vhold_v=vhold,
        fine_low_v=FINE_LEVELS[0],
        fine_high_v=FINE_LEVELS[2],
        i_pump_a=i_pump * 1e-6,
        i_pump_boost_a=i_boost * 1e-6,
        r_ohm=r,
        c1_f=c1,
        c2_f=c2,
        injection_errors_s=[-50e-12, 50e-12],
        injection_shares=[share_early_crossing, share_late_crossing],
        injection_offset_s=need(figures, "injection", "aligned_shift_ps") * 1e-12,
        pfd_window_s=window,
        trim_codes=16,
        trim_step_s=step,
        pulse_delay_s=base,
        ref_pfd_delay_s=ref_pfd,
        band_feedback_delay_s=feedback_delays(figures),
        pump_offset_s=need(figures, "charge_pump", "t_offset_ps") * 1e-12,
        flop_offset_s=flop,
        hold_tau_s=hold_tau,
        sources=sources,
    )


def search_point(figures, ring_log, n=7):
    """The band that the search keeps at N and the fallback lock vctrl in it, from the ring and replica_bias
    figures alone, so that the injection deck can run where the loop will."""
    vhold = need(figures, "replica_bias", "vhold_v_band7")
    hold, kvco = ring_bands(figures, ring_log, vhold)
    partial = replace(Fit.nominal(), corner="search", band_f_hold_hz=hold, band_kvco_hz_per_v=kvco, vhold_v=vhold)
    band = analysis.search_band(partial, n)
    return band, analysis.lock_vctrl(partial, n, band)


def trim_delays(figures, codes=16):
    """Each trim code's pulse centre after ref. A code that the pulse_gen deck timed keeps its own delay; any
    other is code 0's delay plus the steps of its bits (codes 1, 2, 4 and 8 less code 0), because every bit
    switches loads of its own."""
    timed = {code: need(figures, "pulse_gen", f"delay_ps_code{code}") * 1e-12 for code in TRIM_TIMED}
    steps = {bit: timed[bit] - timed[0] for bit in TRIM_BITS}
    return [timed.get(code, timed[0] + sum(step for bit, step in steps.items() if code & bit)) for code in range(codes)]


def trim_additivity_s(figures):
    """The largest gap between a timed code of several bits (7, 15) and the sum of its bits' steps."""
    timed = {code: need(figures, "pulse_gen", f"delay_ps_code{code}") * 1e-12 for code in TRIM_TIMED}
    steps = {bit: timed[bit] - timed[0] for bit in TRIM_BITS}
    return max(abs(timed[code] - timed[0] - sum(step for bit, step in steps.items() if code & bit)) for code in (7, 15))


def pump_offsets(figures):
    """The pump's equal-pulse offset in seconds at each vctrl level, at the injected and at the boosted current."""
    tags = sorted(PUMP_LEVELS, key=PUMP_LEVELS.get)
    normal = [need(figures, "charge_pump", f"t_offset_ps_b0_v{tag}") * 1e-12 for tag in tags]
    boosted = [need(figures, "charge_pump", f"t_offset_ps_b1_v{tag}") * 1e-12 for tag in tags]
    return [PUMP_LEVELS[tag] for tag in tags], normal, boosted


def injection_point(figures):
    """The band and vctrl at which the injection deck ran, read back from its own nodes."""
    code = need(figures, "injection", "band_code")
    if abs(code - round(code)) > 0.05 or round(code) not in range(BANDS):
        raise FitError(f"the injection deck's band pins read {code:.3f}, not a band code")
    return int(round(code)), need(figures, "injection", "vctrl_v")


def with_static_terms(fit, figures):
    """The fit with the terms that set where the loop rests: the PFD's skew, the pump's offset table, every trim
    code's delay, and the band and vctrl of the injection fit."""
    levels, normal, boosted = pump_offsets(figures)
    band, vctrl = injection_point(figures)
    return replace(fit, pfd_skew_s=need(figures, "pfd", "pfd_skew_ps") * 1e-12, pump_offset_levels_v=levels,
                   pump_offsets_s=normal, pump_offsets_boost_s=boosted, trim_delays_s=trim_delays(figures),
                   injection_band=band, injection_vctrl_v=vctrl)
