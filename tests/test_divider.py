import math

import pytest

from figil.spice import sim_bench


@pytest.fixture(scope="module")
def figures():
    return sim_bench("divider")


@pytest.mark.bench
@pytest.mark.parametrize("ratio", [5, 6, 7])
def test_ratio_at_1100_mhz(figures, ratio):
    assert abs(figures[f"ratio_{ratio}"] - ratio) < 0.01
    assert figures[f"spread_{ratio}"] < 0.01


@pytest.mark.bench
@pytest.mark.parametrize("ratio", [5, 6, 7])
def test_ratio_at_700_mhz(figures, ratio):
    assert abs(figures[f"ratio_{ratio}_700"] - ratio) < 0.01
    assert figures[f"spread_{ratio}_700"] < 0.01


@pytest.mark.bench
def test_power_within_budget(figures):
    assert figures["power_uw"] + figures["clk_drive_uw"] < 300


@pytest.mark.bench
def test_delay_measured(figures):
    assert 0 < figures["t_clk_fb_ps"] < 1e12 * figures["period_slow"]
