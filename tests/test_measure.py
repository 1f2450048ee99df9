import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from figil import measure
from figil.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

F_OUT = cases.N * cases.F_REF
PPM = cases.SINE["ppm"]


def waves(name):
    return measure.read_waves(CASES / f"{name}.txt", ["ref", "fb", "s0p", "s0n", "clk0"])


def ring_edges(data, direction="rising"):
    return measure.differential_edges(data["time"], data["s0p"], data["s0n"], direction)


def cmos_edges(data, name="clk0", direction="rising"):
    return measure.edges(data["time"], data[name], cases.VDD / 2, direction)


def full_window(data):
    return measure.reference_window(cmos_edges(data, "ref"))


def dbc(amplitude, f_out=F_OUT):
    return 20 * math.log10(math.pi * f_out * amplitude)


def sine_jitter_ps(amplitude):
    # period differences of a sampled sine whose peak falls on a sample
    angle = math.pi / cases.N
    return 2 * amplitude * math.sin(angle) * (1 + math.cos(angle)) * 1e12


def sawtooth_amplitude(harmonic, step=cases.SAWTOOTH["step"], n=cases.N):
    # harmonic of a ramp of step / n per edge that falls back by step once in n edges
    if 2 * harmonic == n:
        return step / n / 2
    return step / (n * math.sin(math.pi * harmonic / n))


# generator

def test_committed_cases_equal_the_generator():
    for name, text in cases.build().items():
        path = CASES / name
        assert path.exists(), f"{name} is missing; run tests/cases/make_cases.py"
        assert path.read_text() == text, f"{name} differs from what tests/cases/make_cases.py writes"


def test_cases_say_who_made_them():
    for name in cases.build():
        assert (CASES / name).read_text().splitlines()[0] == cases.BANNER


# reading

def test_reads_named_vectors():
    data = measure.read_waves(CASES / "sine_pm.txt", ["v(ref)", "S0P"])
    assert list(data) == ["time", "v(ref)", "S0P"]
    assert data["time"].size == data["S0P"].size > 500
    assert data["time"][0] == 0.0 and np.all(np.diff(data["time"]) > 0)
    assert data["S0P"].min() == pytest.approx(cases.CML_LOW) and data["S0P"].max() == pytest.approx(cases.VDD)


def test_reads_every_vector_without_names():
    data = measure.read_waves(CASES / "phases.txt")
    assert list(data) == ["time", "v(ref)", "v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)"]


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match=r"absent\.txt: no such file"):
        measure.read_waves(CASES / "absent.txt")


def test_missing_vector_fails():
    with pytest.raises(MeasurementError, match=r"sine_pm\.txt: no vector 'v\(s9p\)'"):
        measure.read_waves(CASES / "sine_pm.txt", ["ref", "v(s9p)"])


@pytest.mark.parametrize("name, message", [
    ("garbled_line", r"garbled_line\.txt, line 7: '8\.000O0000e-02' is not a number"),
    ("short_row", r"short_row\.txt, line 12: 2 values where the header names 3"),
    ("few_rows", r"few_rows\.txt: 1 rows of data, at least 2 needed"),
    ("time_backwards", r"time_backwards\.txt, line 8: time .* does not increase"),
    ("nan_value", r"nan_value\.txt, line 6: v\(b\) is nan"),
    ("no_time", r"no_time\.txt: the first vector is 'v\(c\)', not time"),
])
def test_damaged_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_waves(CASES / f"{name}.txt", ["a", "b"])


# edges

def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.4, 1.0, 0.2, 0.0])
    assert measure.edges(time, signal, 0.5, "rising") == pytest.approx([1 + 0.1 / 0.6])
    assert measure.edges(time, signal, 0.5, "falling") == pytest.approx([2 + 0.5 / 0.8])
    assert measure.edges(time, signal, 0.5, "both") == pytest.approx([1 + 0.1 / 0.6, 2 + 0.5 / 0.8])
    with pytest.raises(MeasurementError, match="direction"):
        measure.edges(time, signal, 0.5, "up")


def test_reference_edges_fall_on_their_times():
    data = waves("sine_pm")
    expected = cases.FIRST_REF + cases.T_REF * np.arange(cases.REF_EDGES)
    assert cmos_edges(data, "ref") == pytest.approx(expected, rel=0, abs=1e-15)
    assert cmos_edges(data, "ref", "falling") == pytest.approx(expected[:-1] + cases.T_REF / 2, rel=0, abs=1e-15)


def test_cmos_edges_follow_the_ring_pair():
    data = waves("sine_pm")
    ring_rising, ring_falling = ring_edges(data), ring_edges(data, "falling")
    rising, falling = cmos_edges(data), cmos_edges(data, direction="falling")
    assert rising - ring_rising == pytest.approx(np.full(rising.size, cases.CONVERTER_DELAY), rel=0, abs=1e-15)

    # falling edges carry the duty cycle and their own extra modulation
    duty = falling - ring_falling - cases.CONVERTER_DELAY + (0.5 - cases.CMOS_DUTY) * cases.T_OUT
    extra = cases.SINE["falling_extra"] * np.sin(2 * math.pi * cases.F_REF * ring_falling + cases.SINE["phase"])
    assert duty == pytest.approx(extra, rel=0, abs=0.05e-12)
    assert np.all(rising[:falling.size] < falling)
    assert np.mean(falling - rising[:falling.size]) == pytest.approx(cases.CMOS_DUTY * cases.T_OUT, abs=0.5e-12)


def test_swapped_pair_gives_the_other_edge():
    data = waves("sine_pm")
    swapped = measure.differential_edges(data["time"], data["s0n"], data["s0p"], "rising")
    assert swapped == pytest.approx(ring_edges(data, "falling"), rel=0, abs=1e-15)


# window

def test_window_takes_the_last_cycles():
    reference = cases.FIRST_REF + cases.T_REF * np.arange(8)
    window = measure.reference_window(reference, stop=60e-9, cycles=3)
    assert window.cycles == 3
    assert (window.start, window.stop) == pytest.approx((22e-9, 52e-9), rel=0, abs=1e-18)
    assert window.period == pytest.approx(cases.T_REF, rel=1e-12)


def test_window_refuses_too_few_edges():
    reference = cases.FIRST_REF + cases.T_REF * np.arange(8)
    with pytest.raises(MeasurementError, match="3 reference edges where 5 cycles need 6"):
        measure.reference_window(reference, stop=25e-9, cycles=5)
    with pytest.raises(MeasurementError, match="1 reference edges in the window"):
        measure.reference_window(reference, start=10e-9, stop=20e-9)


# frequency and drift

def test_frequency_of_a_fast_clock():
    data = waves("sine_pm")
    found = measure.frequency(ring_edges(data), full_window(data), F_OUT)
    assert found.error_ppm == pytest.approx(PPM, abs=0.5)
    assert found.hz == pytest.approx(F_OUT * (1 + PPM * 1e-6), rel=5e-7)
    assert measure.frequency(ring_edges(data), full_window(data), F_OUT * (1 + 2 * PPM * 1e-6)).error_ppm \
        == pytest.approx(-PPM, abs=0.5)


def test_frequency_of_a_locked_sawtooth_clock():
    data = waves("sawtooth_pm")
    assert measure.frequency(cmos_edges(data), full_window(data), F_OUT).error_ppm == pytest.approx(0, abs=0.05)


def test_frequency_refuses_a_clock_that_starts_late():
    data = waves("sine_pm")
    late = ring_edges(data)
    late = late[late > 5e-9]
    with pytest.raises(MeasurementError, match="do not bracket"):
        measure.frequency(late, full_window(data), F_OUT)


def test_drift_of_a_fast_clock():
    data = waves("sine_pm")
    window = full_window(data)
    found = measure.drift(window, cmos_edges(data, "fb"))
    per_cycle = cases.N * (cases.T_OUT - cases.SINE["period"])
    first = cases.SINE["first_edge"] + cases.SINE["divider_tap"] * cases.SINE["period"]
    tap = first + cases.SINE["amplitude"] * math.sin(2 * math.pi * cases.F_REF * first + cases.SINE["phase"])
    expected = tap + cases.SINE["divider_delay"] - cases.FIRST_REF - per_cycle * np.arange(window.cycles + 1)

    assert found.drift_ps == pytest.approx(window.cycles * per_cycle * 1e12, abs=0.05)
    assert found.mean_offset_ps == pytest.approx(expected.mean() * 1e12, abs=0.05)
    assert found.mean_offset_ps > 0
    assert found.offsets == pytest.approx(expected, abs=0.05e-12)


def test_drift_of_a_leading_divider():
    data = waves("sawtooth_pm")
    found = measure.drift(full_window(data), cmos_edges(data, "fb"))
    expected = cases.SAWTOOTH["divider_delay"] - cases.SAWTOOTH["lead"]
    assert found.mean_offset_ps == pytest.approx(expected * 1e12, abs=0.01)
    assert found.drift_ps == pytest.approx(0, abs=0.01)


def test_drift_refuses_a_missing_or_extra_divider_edge():
    data = waves("sawtooth_pm")
    window = full_window(data)
    divider = cmos_edges(data, "fb")
    with pytest.raises(MeasurementError, match="no divider edge within half a reference period"):
        measure.drift(window, np.delete(divider, 3))
    with pytest.raises(MeasurementError, match="2 divider edges in the reference cycle"):
        measure.drift(window, np.sort(np.append(divider, divider[3] + cases.T_REF / 2)))


# spur

def test_spur_of_sinusoidal_modulation():
    data = waves("sine_pm")
    window = full_window(data)
    f_out = F_OUT * (1 + PPM * 1e-6)
    for edges in (ring_edges(data), ring_edges(data, "falling"), cmos_edges(data)):
        found = measure.reference_spur(edges, window)
        assert found.dbc == pytest.approx(dbc(cases.SINE["amplitude"], f_out), abs=0.02)
        assert found.amplitudes[1] == pytest.approx(cases.SINE["amplitude"], rel=1e-3, abs=0)
        assert sorted(found.harmonics) == [1, 2, 3]
        assert max(found.harmonics[2], found.harmonics[3]) < -100

    falling = measure.reference_spur(cmos_edges(data, direction="falling"), window)
    assert falling.dbc == pytest.approx(dbc(cases.SINE["amplitude"] + cases.SINE["falling_extra"], f_out), abs=0.02)


def test_spur_of_sawtooth_modulation():
    data = waves("sawtooth_pm")
    window = full_window(data)
    for edges in (ring_edges(data), cmos_edges(data), cmos_edges(data, direction="falling")):
        found = measure.reference_spur(edges, window)
        assert found.frequency_hz == pytest.approx(F_OUT, rel=1e-9)
        for harmonic in (1, 2, 3):
            assert found.harmonics[harmonic] == pytest.approx(dbc(sawtooth_amplitude(harmonic)), abs=0.02)
        assert found.dbc == found.harmonics[1]


@pytest.mark.parametrize("ppm, noise, tolerance", [(0.0, 0.0, 1e-17), (40.0, 0.2e-12, 0.15e-12)])
def test_spur_at_half_the_output_frequency(ppm, noise, tolerance):
    # N = 6 puts the third harmonic exactly at f_out / 2, where only its cosine term can be seen
    n, step = 6, 24e-12
    scale = 1 / (1 + ppm * 1e-6)
    period = (cases.T_REF / n + step / n) * scale
    cycle = cases.FIRST_REF + cases.T_REF * scale * np.arange(-1, 6)
    edges = (cycle[:, None] - 0.3e-9 + period * np.arange(n)[None, :]).ravel()
    edges += noise * np.random.default_rng(1).standard_normal(edges.size)
    window = measure.reference_window(cases.FIRST_REF + cases.T_REF * np.arange(5))
    found = measure.reference_spur(edges, window)
    assert sorted(found.harmonics) == [1, 2, 3]
    for harmonic in (1, 2, 3):
        assert found.amplitudes[harmonic] == pytest.approx(sawtooth_amplitude(harmonic, step, n), rel=0, abs=tolerance)


def test_spur_refuses_a_single_cycle():
    data = waves("sawtooth_pm")
    window = measure.reference_window(cmos_edges(data, "ref"), cycles=1)
    with pytest.raises(MeasurementError, match="the spur needs two"):
        measure.reference_spur(ring_edges(data), window)


# period jitter

def test_period_jitter_of_sinusoidal_modulation():
    data = waves("sine_pm")
    window = full_window(data)
    amplitude = cases.SINE["amplitude"]
    assert measure.period_jitter(ring_edges(data), window) == pytest.approx(sine_jitter_ps(amplitude), abs=0.05)
    assert measure.period_jitter(cmos_edges(data), window) == pytest.approx(sine_jitter_ps(amplitude), abs=0.05)
    assert measure.period_jitter(cmos_edges(data, direction="falling"), window) \
        == pytest.approx(sine_jitter_ps(amplitude + cases.SINE["falling_extra"]), abs=0.05)


def test_period_jitter_of_sawtooth_modulation():
    data = waves("sawtooth_pm")
    window = full_window(data)
    for edges in (ring_edges(data), cmos_edges(data), cmos_edges(data, direction="falling")):
        assert measure.period_jitter(edges, window) == pytest.approx(cases.SAWTOOTH["step"] * 1e12, abs=0.01)


def test_period_jitter_refuses_a_single_period():
    reference = cases.FIRST_REF + cases.T_REF * np.arange(4)
    window = measure.reference_window(reference, cycles=1)
    with pytest.raises(MeasurementError, match="1 output period"):
        measure.period_jitter(reference, window)


# narrowest pulse

def phase_outputs(names=None):
    data = measure.read_waves(CASES / "phases.txt")
    found = {}
    for name in names or cases.PHASES["names"]:
        signal = data[f"v({name})"]
        found[name] = (measure.edges(data["time"], signal, cases.VDD / 2, "rising"),
                       measure.edges(data["time"], signal, cases.VDD / 2, "falling"))
    return found, measure.edges(data["time"], data["v(ref)"], cases.VDD / 2, "rising")


def runt_start(kind):
    name, cycle, _ = cases.PHASES[kind]
    rising = cases.PHASES["first_edge"] + cases.PHASES["names"].index(name) * cases.T_OUT / 4 + cycle * cases.T_OUT
    return rising + cases.T_OUT / 2 if kind == "low_runt" else rising


@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_pulse_finds_the_runt(order):
    outputs, reference = phase_outputs(cases.PHASES["names"][::order])
    found = measure.narrowest_pulse(outputs, measure.reference_window(reference), F_OUT)
    name, _, share = cases.PHASES["low_runt"]
    assert (found.output, found.level) == (name, "low")
    assert found.percent == pytest.approx(100 * share, abs=0.01)
    assert found.time_s == pytest.approx(runt_start("low_runt"), rel=0, abs=1e-15)


def test_narrowest_pulse_in_a_later_window():
    outputs, reference = phase_outputs()
    found = measure.narrowest_pulse(outputs, measure.reference_window(reference, start=20e-9), F_OUT)
    name, _, share = cases.PHASES["high_runt"]
    assert (found.output, found.level) == (name, "high")
    assert found.percent == pytest.approx(100 * share, abs=0.01)
    assert found.time_s == pytest.approx(runt_start("high_runt"), rel=0, abs=1e-15)


def test_narrowest_pulse_of_clean_clocks():
    outputs, reference = phase_outputs()
    found = measure.narrowest_pulse(outputs, measure.reference_window(reference, stop=12e-9), F_OUT)
    assert found.percent == pytest.approx(100, abs=0.01)


def test_narrowest_pulse_refuses_a_stuck_output():
    outputs, reference = phase_outputs()
    rising, falling = outputs["clk90"]
    outputs["clk90"] = (rising[rising < 1e-9], falling[falling < 1e-9])
    with pytest.raises(MeasurementError, match="clk90 has no whole pulse"):
        measure.narrowest_pulse(outputs, measure.reference_window(reference), F_OUT)


# worst of several figures

@pytest.mark.parametrize("figures", [{"tt": -41.0, "ss": -33.5}, {"ss": -33.5, "tt": -41.0}])
def test_worst_by_largest(figures):
    assert measure.worst(figures, "max") == ("ss", -33.5)


@pytest.mark.parametrize("figures", [{"clk0": 96.0, "clk90": 71.5}, {"clk90": 71.5, "clk0": 96.0}])
def test_worst_by_smallest(figures):
    assert measure.worst(figures, "min") == ("clk90", 71.5)


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(MeasurementError, match="figure ss is nan"):
        measure.worst({"tt": 1.0, "ss": math.nan}, "max")
    with pytest.raises(MeasurementError, match="no figures"):
        measure.worst({}, "min")
    with pytest.raises(MeasurementError, match="neither max nor min"):
        measure.worst({"tt": 1.0}, "largest")
