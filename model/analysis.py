"""Bandwidths, margins, step responses and the codes that the logic reaches, from one fit."""

import math
from dataclasses import dataclass, replace

import control
import numpy as np
from scipy.optimize import brentq

from model.fit import Fit
from model.loop import Controls, Plant, filter_tau

COUNT_WINDOW = 64
# vctrl still settling under hold may add this much to a count window, which band_reach_counts must leave room for
WINDOW_ERROR_COUNTS = 0.1
KVCO_DESIGN = 100e6


class ModelError(RuntimeError):
    pass


@dataclass
class Margin:
    f_unity_hz: float
    phase_margin_deg: float


def search_band(fit: Fit, n, scale=1.0):
    """Band search from the most significant bit with vctrl at vhold.

    A band is kept when its count of divider edges over 64 reference cycles,
    floor(64 f_hold / (N f_ref)), is below 64. A real count can read one higher or lower
    than this, depending on the divider's phase at the window's start (searchable_bands)."""
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if band_count(fit, n, trial, scale) < COUNT_WINDOW:
            band = trial
    return band


def band_count(fit: Fit, n, band, scale=1.0):
    """floor(64 f_hold / (N f_ref)), the count that the model's search reads."""
    return math.floor(COUNT_WINDOW * fit.ring_hz(band, fit.vhold_v, scale) / (n * fit.f_ref_hz) + 1e-9)


def searchable_bands(fit: Fit, n, scale=1.0):
    """Every band that the search can keep when each count reads one high or one low: band k is kept with
    x_k < 64 and band k + 1 rejected with x_(k+1) > 63, where x = 64 f_hold / (N f_ref). A target below
    band 0 gives none, and the search's end at band 0 is a range failure."""
    counts = [COUNT_WINDOW * fit.ring_hz(band, fit.vhold_v, scale) / (n * fit.f_ref_hz) for band in range(16)]
    return [band for band in range(16)
            if counts[band] < COUNT_WINDOW and (band == 15 or counts[band + 1] > COUNT_WINDOW - 1)]


def band_reach_counts(fit: Fit, n):
    """min over k of (f_k(fine_high) - f_(k+1)(vhold)) / (N f_ref / 64), in counts.

    Band k + 1 is passed over on a read of 64 or more, so the target can lie one count, and the window's settling
    error, above band k + 1 at vhold. Band k must rise that far."""
    count = n * fit.f_ref_hz / COUNT_WINDOW
    return min((fit.ring_hz(band, fit.fine_high_v) - fit.ring_hz(band + 1, fit.vhold_v)) / count
               for band in range(15))


def lock_vctrl(fit: Fit, n, band, scale=1.0):
    """v = vhold + (N f_ref / scale - f_hold) / Kvco, where the band runs at N f_ref."""
    v = fit.vhold_v + (n * fit.f_ref_hz / scale - fit.band_f_hold_hz[band]) / fit.band_kvco_hz_per_v[band]
    if not fit.fine_low_v <= v <= fit.fine_high_v:
        raise ModelError(f"band {band} needs vctrl = {v:.3f} V at N = {n}, outside the fine range")
    return v


def injected_vctrl(fit: Fit, n, band, scale=1.0):
    """vctrl at which the band runs at N f_ref (1 + t_inj f_ref), where an aligned pulse's own move t_inj holds
    the ring to the reference."""
    target = n * fit.f_ref_hz * (1 + fit.injection_offset_s * fit.f_ref_hz) / scale
    v = fit.vhold_v + (target - fit.band_f_hold_hz[band]) / fit.band_kvco_hz_per_v[band]
    if not fit.fine_low_v <= v <= fit.fine_high_v:
        raise ModelError(f"band {band} needs vctrl = {v:.3f} V with injection at N = {n}, outside the fine range")
    return v


def vctrl_at_hz(fit: Fit, band, hz):
    """The vctrl at which the band's fitted line runs at hz, inside or outside the fine range."""
    return fit.vhold_v + (hz - fit.band_f_hold_hz[band]) / fit.band_kvco_hz_per_v[band]


def fallback_rest_s(fit: Fit, n, band):
    """The divider's offset from ref_pfd in fallback lock, with the pump's offset taken at the lock vctrl.

    A band that cannot reach N f_ref has its offset taken at the nearer end of the fine range."""
    v = fit.vhold_v + (n * fit.f_ref_hz - fit.band_f_hold_hz[band]) / fit.band_kvco_hz_per_v[band]
    return fit.rest_offset_s(min(max(v, fit.fine_low_v), fit.fine_high_v), boost=True)


def injection_rest_s(fit: Fit, band, trim):
    """e_inj = t_pulse(trim) + t_fb(band) - t_ref_pfd + t_inj, the divider's offset at which the s1 crossing
    sits on the pulse, where injection alone holds it with the ring at N f_ref."""
    return fit.pulse_s(trim) + fit.feedback_delay_s(band) - fit.ref_pfd_delay_s + fit.injection_offset_s


def crossing_s(fit: Fit, band, n=7):
    """t_c = t_ref_pfd + e_rest - t_fb(band), the s1 crossing after ref in a loop locked in fallback, where
    e_rest = -(t_skew + t_offset) is the divider's rest offset with the boosted pump at the lock vctrl."""
    return fit.ref_pfd_delay_s + fallback_rest_s(fit, n, band) - fit.feedback_delay_s(band)


def late_at(fit: Fit, n, trim, band=None):
    """The flop reads late when the crossing nearest the strobe, t_pulse + t_flop, lies after it. Calibration
    runs in fallback lock, injection off and the pump boosted, and t_pulse is the code's own delay."""
    period = 1 / (n * fit.f_ref_hz)
    band = search_band(fit, n) if band is None else band
    behind = crossing_s(fit, band, n) - (fit.pulse_s(trim) + fit.flop_offset_s)
    behind -= period * round(behind / period)
    return behind > 0


def calibrate(fit: Fit, n, start=8, band=None):
    """The trim code where stepping from the middle code toward balance first sees the late count cross half,
    in the searched band unless another is given.

    Late steps the trim up, early steps it down. Returns None when the trim reaches either end first."""
    first = late_at(fit, n, start, band)
    direction = 1 if first else -1
    code = start
    while 0 <= code + direction < fit.trim_codes:
        code += direction
        if late_at(fit, n, code, band) != first:
            return code
    return None


def pump_scale(fit: Fit, band, index_by_kvco=False):
    """With index_by_kvco, I = I_design Kvco_design / Kvco[band], rounded to 1/16 of the design current.

    Only the fallback current is indexed. The injected loop's gain also follows (1 - beta) / beta,
    which falls where Kvco rises, so indexing it by Kvco alone would widen its spread."""
    if not index_by_kvco:
        return 1.0
    return round(16 * KVCO_DESIGN / fit.band_kvco_hz_per_v[band]) / 16


def open_loop(fit: Fit, n, injection, band=None, index_by_kvco=False):
    """The sampled open loop L(z) from the divider's phase error back to itself.

    D(z) = (Kvco I / f_0) z [a (z - p) + b (z - 1)] / ((z - 1)(z - p)) is the phase taken off per cycle
    for each second of pump pulse, with a = T / (C1 + C2), b = R C1^2 (1 - p) / (C1 + C2)^2,
    p = exp(-T / tau) and f_0 = N f_ref. In fallback L = D / (z - 1). With injection the pump sees the
    error that injection leaves, so L = (1 - beta) D / (z - 1 + beta)."""
    if band is None:
        band = search_band(fit, n)
    period = 1 / fit.f_ref_hz
    c_total = fit.c1_f + fit.c2_f
    p = math.exp(-period / filter_tau(fit))
    a = period / c_total
    b = fit.r_ohm * fit.c1_f ** 2 * (1 - p) / c_total ** 2
    current = fit.pump_a(n, boost=not injection) * (1.0 if injection else pump_scale(fit, band, index_by_kvco))
    gain = fit.band_kvco_hz_per_v[band] * current / (n * fit.f_ref_hz)
    numerator = gain * np.array([a + b, -(a * p + b), 0.0])
    denominator = np.polymul([1.0, -1.0], [1.0, -p])
    if injection:
        beta = fit.injection_share(0.0)
        numerator = numerator * (1 - beta)
        denominator = np.polymul(denominator, [1.0, beta - 1.0])
    else:
        denominator = np.polymul(denominator, [1.0, -1.0])
    return control.tf(numerator, denominator, period)


def margin(loop):
    """The unity-gain frequency of |L(exp(j 2 pi f T))| and the phase margin 180 + arg L there."""
    period = loop.dt
    nyquist = 0.5 / period

    def magnitude(f):
        return abs(complex(loop(np.exp(2j * math.pi * f * period)))) - 1.0

    grid = np.geomspace(1e3, 0.999 * nyquist, 400)
    values = [magnitude(f) for f in grid]
    crossing = next((k for k in range(1, len(grid)) if values[k - 1] > 0 >= values[k]), None)
    if crossing is None:
        raise ModelError("the open loop has no unity-gain crossing below the Nyquist frequency")
    f_unity = brentq(magnitude, grid[crossing - 1], grid[crossing], xtol=1.0)
    angle = math.degrees(np.angle(complex(loop(np.exp(2j * math.pi * f_unity * period)))))
    if angle > 0:
        angle -= 360
    return Margin(f_unity, 180 + angle)


def bandwidths(fit: Fit, n, index_by_kvco=False):
    """Unity-gain frequency and phase margin with injection and in fallback at N, in the band the search picks."""
    band = search_band(fit, n)
    return {
        "band": band,
        "injection": margin(open_loop(fit, n, True, band, index_by_kvco)),
        "fallback": margin(open_loop(fit, n, False, band, index_by_kvco)),
    }


def small_gain(fit: Fit, n, band):
    """g = (1 - beta) Kvco I_inj R' / (N f_ref beta) with R' = R C1^2 / (C1 + C2)^2, and f_z' = 1 / (2 pi R C1^2 / (C1 + C2)).

    Below the injection corner the loop is g (1 + f_z' / jf), whose unity gain is f_z' g / sqrt(1 - g^2).
    The C1 / (C1 + C2) and 1 - beta factors come from the same filter and sampling as open_loop."""
    beta = fit.injection_share(0.0)
    c_total = fit.c1_f + fit.c2_f
    resistance = fit.r_ohm * fit.c1_f ** 2 / c_total ** 2
    g = (1 - beta) * fit.band_kvco_hz_per_v[band] * fit.pump_a(n, False) * resistance / (n * fit.f_ref_hz * beta)
    f_zero = 1 / (2 * math.pi * fit.r_ohm * fit.c1_f ** 2 / c_total)
    return g, f_zero


def linear_step(fit: Fit, n, injection, step_s, cycles):
    """The divider's phase error after a reference phase step, one sample a cycle.

    In fallback e = -step / (1 + L). With injection the pulse moves with the reference, so the ring
    is pulled by beta a cycle as well, and e = -step (1 - beta)(z - 1) / ((z - 1 + beta)(1 + L))."""
    loop = open_loop(fit, n, injection)
    error = control.feedback(control.tf([1.0], [1.0], loop.dt), loop)
    if injection:
        beta = fit.injection_share(0.0)
        error = error * control.tf([1 - beta, beta - 1], [1.0, beta - 1], loop.dt)
    _, response = control.step_response(error, T=np.arange(cycles) * loop.dt)
    return -step_s * np.asarray(response).ravel()


def locked_plant(fit: Fit, n, injection, trim=None, seed=0, settle=400, phase_error_s=0.0):
    """A plant preset in lock at N in the searched band and settled for settle cycles."""
    band = search_band(fit, n)
    vctrl = lock_vctrl(fit, n, band)
    if trim is None:
        trim = calibrate(fit, n)
        if trim is None:
            raise ModelError(f"calibration does not balance at N = {n}")
    controls = Controls(band=band, trim=trim, n=n, inj_en=injection, boost=not injection)
    plant = Plant(fit, seed=seed)
    plant.preset(controls, vctrl, phase_error_s + fit.rest_offset_s(vctrl, not injection))
    for _ in range(settle):
        plant.step(controls)
    return plant, controls


def step_response(fit: Fit, n, injection, step_s, cycles, trim=None):
    """The divider's phase error, cycle by cycle, after the reference is delayed by step_s in lock."""
    plant, controls = locked_plant(fit, n, injection, trim)
    rest = plant.step(controls).phase_error_s
    plant.jump_reference(step_s)
    return np.array([plant.step(controls).phase_error_s - rest for _ in range(cycles)])


def predict(fit: Fit, n):
    """Band, trim and vctrl that the search and calibration reach at N, with the divider's rest offset in
    fallback that calibration sees."""
    band = search_band(fit, n)
    vctrl = lock_vctrl(fit, n, band)
    return {"band": band, "trim": calibrate(fit, n), "vctrl": vctrl, "rest_offset_s": fit.rest_offset_s(vctrl, True)}


def short_run_offsets(fit: Fit, n, band, trim, vctrl, start_offset_s, cycles, pump_off_edges=0, injection=True):
    """Divider edge less ref_pfd edge in seconds, one a reference cycle, from the short run's preset.

    Injection is on and the pump at its injected current from the first edge, both filter capacitors sit at
    vctrl (the injected lock vctrl of injected_vctrl when vctrl is None), and the ring's phase is placed so
    that the first offset returned, after the first pulse, is exactly start_offset_s. Every static term is in:
    the PFD's skew, the pump's offset at the cycle's vctrl, the trim code's own delay and the injection's
    aligned move, so the offsets tend to the loop's own rest and are not taken relative to it.

    pump_off_edges holds the pump off (pump_en low) for that many cycles from the first edge, and injection
    False keeps inj_en low throughout. A cycle's charge moves only the later offsets, so the first
    pump_off_edges moves come from the pulses and the ring's own frequency at vctrl alone; without injection
    they are the ring's drift against N f_ref.

    The injected offsets settle where the pulse's move cancels the ring's own frequency error, about 9 ps for
    each 100 ppm at beta 0.11, so the ring must start as fast or slow as the one compared. The fitted line
    missed the tt transistor ring by about 2100 ppm at the fitted vctrl, so a transistor preset is given as
    the vctrl at which the model's line runs at that ring's measured free-running frequency (vctrl_at_hz),
    never as the transistor vctrl itself.

    Left out: a pulse moves the crossing at once, with a strength
    interpolated between the injection bench's two offsets of +-50 ps, and the ring carries no amplitude
    disturbance into the next cycles; the pump has no start-up transient and no ripple within a cycle."""
    if vctrl is None:
        vctrl = injected_vctrl(fit, n, band)
    if pump_off_edges < 0:
        raise ModelError(f"{pump_off_edges} edges with the pump held off")
    controls = Controls(band=band, trim=trim, n=n, inj_en=injection, boost=False)
    held = replace(controls, pump_en=False)

    def run(preset_error_s, count):
        plant = Plant(fit, seed=0)
        plant.preset(controls, vctrl, preset_error_s)
        return np.array([plant.step(held if k < pump_off_edges else controls).phase_error_s for k in range(count)])

    def first_miss(preset_error_s):
        return run(preset_error_s, 1)[0] - start_offset_s

    span = 0.25 / (n * fit.f_ref_hz)
    low, high = start_offset_s - span, start_offset_s + span
    if first_miss(low) * first_miss(high) > 0:
        raise ModelError(f"no preset gives a first offset of {start_offset_s * 1e12:.1f} ps")
    preset = brentq(first_miss, low, high, xtol=1e-16)
    return run(preset, cycles)


def injection_start(fit: Fit, n, trim, cycles, settle=400):
    """Phase error and vctrl, cycle by cycle, after injection is enabled on a loop locked in fallback at trim.

    The pump current drops to its injection value on the same edge."""
    plant, controls = locked_plant(fit, n, injection=False, trim=trim, settle=settle)
    injected = Controls(band=controls.band, trim=trim, n=n, inj_en=True, boost=False)
    cycles_run = [plant.step(injected) for _ in range(cycles)]
    return (np.array([cycle.phase_error_s for cycle in cycles_run]),
            np.array([cycle.vctrl for cycle in cycles_run]),
            np.array([cycle.late for cycle in cycles_run]))


def fallback_acquisition(fit: Fit, n, start_error_s, cycles, vctrl_offset_v=0.0, pump_rise_s=0.0):
    """Phase error, cycle by cycle, when the loop is released in fallback from a phase error.

    vctrl starts vctrl_offset_v from its lock value. With pump_rise_s the pump current rises as
    1 - exp(-t / pump_rise_s) from release, as a pump whose bias starts with its enable would."""
    band = search_band(fit, n)
    vctrl = lock_vctrl(fit, n, band) + vctrl_offset_v
    controls = Controls(band=band, trim=8, n=n, inj_en=False, boost=True)
    plant = Plant(fit, seed=0)
    plant.preset(controls, vctrl, start_error_s + fit.rest_offset_s(vctrl, True))
    errors = []
    for k in range(cycles):
        if pump_rise_s > 0:
            share = 1 - math.exp(-(k + 0.5) / (fit.f_ref_hz * pump_rise_s))
            plant.fit = replace(fit, i_pump_boost_a=fit.i_pump_boost_a * share)
        errors.append(plant.step(controls).phase_error_s)
    return np.array(errors)
