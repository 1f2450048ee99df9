import pytest

from bench_figures import figure
from figil.spice import sim_bench


@pytest.fixture(scope="module")
def ring():
    # the ring sweep of every band at 0.45, 0.85 and 1.25 V, loaded as in the loop (bench/ring.sp)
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
    # listed miss: band 0 swings 0.343 V at tt (signoff/pending)
    pytest.param("swing_min_v", marks=pytest.mark.xfail(reason="band 0 swing under 0.35 V, listed in signoff/pending")),
    "swing_max_v",
])
def test_swing(ring, name):
    assert 0.35 <= figure(ring, name) <= 0.45


@pytest.mark.bench
def test_kvco_in_sane_band(ring):
    assert 50 < figure(ring, "kvco_min") <= figure(ring, "kvco_max") < 200


@pytest.mark.bench
def test_band_code_raises_frequency(ring):
    middle = [figure(ring, f"f_mhz_b{band:02d}_v085") for band in range(16)]
    assert all(lower < higher for lower, higher in zip(middle, middle[1:]))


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
