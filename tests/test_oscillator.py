import math
from pathlib import Path

import pytest

from bench.ring import ring_summary
from bench_figures import figure
from figil.spice import SimulationError, figures, sim_bench

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ring():
    # every band at 0.45 V, its vhold and 1.25 V, loaded as in the loop (bench/ring.sp)
    return sim_bench("ring")


@pytest.fixture(scope="module")
def injection():
    return sim_bench("injection")


@pytest.fixture(scope="module")
def bias():
    return sim_bench("replica_bias")


@pytest.mark.bench
def test_every_band_oscillates(ring):
    assert figure(ring, "failed_runs") == 0


@pytest.mark.bench
@pytest.mark.parametrize("name", [
    # listed miss: band 0 swings 0.340 V at vhold at tt (signoff/pending)
    pytest.param("swing_min_v", marks=pytest.mark.xfail(reason="band 0 swing under 0.35 V, listed in signoff/pending")),
    "swing_max_v",
])
def test_swing(ring, name):
    assert 0.35 <= figure(ring, name) <= 0.45


@pytest.mark.bench
def test_kvco_in_sane_band(ring):
    assert 50 < figure(ring, "kvco_min") <= figure(ring, "kvco_max") < 200


@pytest.mark.bench
@pytest.mark.parametrize("name", ["f_mhz_b{band}_v045", "f_hold_mhz_b{band}", "f_mhz_b{band}_v125"])
def test_band_code_raises_frequency(ring, name):
    frequencies = [figure(ring, name.format(band=f"{band:02d}")) for band in range(16)]
    assert all(lower < higher for lower, higher in zip(frequencies, frequencies[1:]))


def test_ring_summary_of_a_complete_band_table():
    summary = ring_summary(figures((CASES / "ring_bands_complete.txt").read_text()))
    assert summary["f_min_mhz"] == pytest.approx(361.629, abs=1e-3)
    assert summary["f_max_mhz"] == pytest.approx(1025.94, abs=1e-2)
    assert summary["overlap_mhz"] > 0


def test_ring_summary_fails_on_a_failed_band():
    with pytest.raises(SimulationError, match="failed_runs = 1"):
        ring_summary(figures((CASES / "ring_bands_failed_band.txt").read_text()))


@pytest.mark.parametrize("name, value", [("f_mhz_b06_v125", 0.0), ("kvco_b06", -730.0), ("t_fb_ps_b06", math.nan),
                                         ("f_hold_mhz_b06", None), ("failed_runs", None)])
def test_ring_summary_fails_on_a_missing_or_bad_band_figure(name, value):
    table = figures((CASES / "ring_bands_complete.txt").read_text())
    if value is None:
        del table[name]
    else:
        table[name] = value
    with pytest.raises(SimulationError):
        ring_summary(table)


@pytest.mark.bench
@pytest.mark.parametrize("name", ["v_gs_max", "v_gd_max", "v_gb_max", "v_db_max", "v_sb_max", "v_ds_max",
                                  "v_well_max", "v_terminal_max"])
def test_switch_terminal_voltages(injection, name):
    assert figure(injection, name) <= 1.98


@pytest.mark.bench
def test_injection_strength(injection):
    assert 0.05 <= figure(injection, "beta") <= 0.5


@pytest.mark.bench
def test_injection_pulls_toward_pulse(injection):
    assert figure(injection, "beta_late") > 0
    assert figure(injection, "beta_early") > 0


@pytest.mark.bench
def test_vhold_settles_within_reference_cycles(bias):
    assert figure(bias, "hold_settle_ns_from_top") < 100
    assert figure(bias, "hold_settle_ns_from_bottom") < 100


@pytest.mark.bench
def test_fine_current_rises_with_vctrl(bias):
    assert 0 < figure(bias, "i_fine_045_ua_band7") < figure(bias, "i_fine_125_ua_band7")
