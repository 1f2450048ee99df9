import pytest

from bench_figures import figure
from figil.spice import sim_bench

VDD = 1.8
LEADS = {"lag2p5": 2500, "lag1p5": 1500, "lag0p5": 500, "lag0p05": 50,
         "lead2p5": -2500, "lead1p5": -1500, "lead0p5": -500, "lead0p05": -50}


@pytest.fixture(scope="module")
def pfd():
    return sim_bench("pfd")


@pytest.fixture(scope="module")
def ref_buffer():
    return sim_bench("ref_buffer")


def agrees(figures, case):
    level = figure(figures, f"agree_{case}_v")
    assert level < 0.2 * VDD or level > 0.8 * VDD, f"agree sits at {level} V after {case}"
    return level > 0.8 * VDD


@pytest.mark.bench
@pytest.mark.parametrize("case", ["lag2p5", "lead2p5", "lag1p5", "lead1p5"])
def test_agree_low_for_long_pulses(pfd, case):
    assert not agrees(pfd, case)


@pytest.mark.bench
@pytest.mark.parametrize("case", ["align", "lag0p05", "lead0p05", "lag0p5", "lead0p5"])
def test_agree_high_near_lock(pfd, case):
    assert agrees(pfd, case)


@pytest.mark.bench
@pytest.mark.parametrize("case", sorted(LEADS))
def test_pulse_difference_follows_the_offset(pfd, case):
    up = figure(pfd, f"up_{case}_ps")
    dn = figure(pfd, f"dn_{case}_ps")
    offset = LEADS[case]
    if offset > 0:
        assert up > dn
    else:
        assert dn > up
    assert abs((up - dn) - offset) <= max(25, 0.05 * abs(offset))


@pytest.mark.bench
def test_no_dead_zone_in_lock(pfd):
    up = figure(pfd, "up_align_ps")
    dn = figure(pfd, "dn_align_ps")
    assert 100 <= up <= 500 and 100 <= dn <= 500
    assert abs(up - dn) <= 25
    assert 100 <= figure(pfd, "reset_ps") <= 500


@pytest.mark.bench
def test_window_delay(pfd):
    assert 700 <= figure(pfd, "window_delay_ps") <= 1400


@pytest.mark.bench
@pytest.mark.parametrize("name", ["up_on_skew_ps", "up_off_skew_ps", "dn_on_skew_ps", "dn_off_skew_ps"])
def test_complements_aligned(pfd, name):
    assert abs(figure(pfd, name)) <= 25


@pytest.mark.bench
@pytest.mark.parametrize("name", ["rise_ps", "fall_ps"])
def test_ref_buffer_edges(ref_buffer, name):
    assert 0 < figure(ref_buffer, name) < 60


@pytest.mark.bench
def test_ref_buffer_duty_and_hysteresis(ref_buffer):
    assert 45 <= figure(ref_buffer, "duty_pct") <= 55
    assert 100 <= figure(ref_buffer, "hysteresis_mv") <= 700
    assert 0.2 * VDD < figure(ref_buffer, "vth_fall_v") < figure(ref_buffer, "vth_rise_v") < 0.8 * VDD


@pytest.mark.bench
def test_ref_buffer_power(ref_buffer):
    assert 0 < figure(ref_buffer, "power_uw") <= 100


@pytest.mark.bench
def test_skew_is_up_less_dn_when_aligned(pfd):
    assert figure(pfd, "pfd_skew_ps") == pytest.approx(figure(pfd, "up_align_ps") - figure(pfd, "dn_align_ps"), abs=0.01)
