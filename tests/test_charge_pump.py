import math

import pytest

from figil.spice import ROOT, run_bench


@pytest.fixture(scope="module")
def pump():
    return run_bench(ROOT / "bench" / "charge_pump.sp", "tt")


@pytest.fixture(scope="module")
def loop_filter():
    return run_bench(ROOT / "bench" / "loop_filter.sp", "tt")


def figure(figures, name):
    assert name in figures, f"{name} was not printed"
    value = figures[name]
    assert not math.isnan(value), f"{name} failed to measure"
    return value


@pytest.mark.bench
@pytest.mark.parametrize("boost, target_ua", [(0, 25.0), (1, 50.0)])
@pytest.mark.parametrize("direction", ["up", "dn"])
def test_pump_current_at_n7(pump, boost, target_ua, direction):
    current = figure(pump, f"i_{direction}_ua_n7_b{boost}_v085")
    assert abs(current / target_ua - 1) <= 0.15


@pytest.mark.bench
@pytest.mark.parametrize("boost", [0, 1])
@pytest.mark.parametrize("direction", ["up", "dn"])
@pytest.mark.parametrize("cells", [5, 6])
def test_current_scales_with_n(pump, boost, direction, cells):
    full = figure(pump, f"i_{direction}_ua_n7_b{boost}_v085")
    part = figure(pump, f"i_{direction}_ua_n{cells}_b{boost}_v085")
    assert abs((part / full) / (cells / 7) - 1) <= 0.05


@pytest.mark.bench
def test_pump_off_holds_vctrl(pump):
    assert abs(figure(pump, "drift_mv")) <= 3.0


@pytest.mark.bench
def test_hold_reaches_vhold(pump):
    # band search holds vctrl for 2.9 us, so the hold must settle well inside that
    assert 0 < figure(pump, "t_hold_ns") <= 1000


@pytest.mark.bench
def test_filter_zero(loop_filter):
    assert 1.2 <= figure(loop_filter, "fz_mhz") <= 2.0
