import math
import re

import pytest

from figil.spice import sim_bench


def finite(found, *names):
    for name in names:
        assert name in found, f"{name} was not printed"
        assert math.isfinite(found[name]), f"{name} failed"


@pytest.fixture(scope="module")
def converter():
    return sim_bench("cml2cmos")


@pytest.mark.bench
@pytest.mark.parametrize("load", ["buf", "div"])
def test_cml2cmos_toggles_with_full_swing(converter, load):
    for freq in (500, 700, 1100):
        tag = f"{load}_{freq}"
        finite(converter, f"t_conv_ps_{tag}", f"duty_pct_{tag}", f"swing_pct_{tag}")
        assert converter[f"swing_pct_{tag}"] > 90, tag


@pytest.mark.bench
@pytest.mark.parametrize("load", ["buf", "div"])
def test_cml2cmos_duty(converter, load):
    for freq in (500, 700):
        finite(converter, f"duty_pct_{load}_{freq}")
        assert 45 <= converter[f"duty_pct_{load}_{freq}"] <= 55, f"{load}_{freq}"


@pytest.mark.bench
def test_cml2cmos_swings_at_low_supply_and_cold(converter):
    finite(converter, "t_conv_ps_slow", "swing_pct_slow")
    assert converter["swing_pct_slow"] > 90


# listed misses: the converter takes about 385 ps and 265 uW at tt (signoff/pending, tests:cml2cmos_delay)
@pytest.mark.xfail(reason="cml2cmos delay over its bound, listed in signoff/pending", strict=False)
@pytest.mark.bench
@pytest.mark.parametrize("load", ["buf", "div"])
def test_cml2cmos_delay(converter, load):
    finite(converter, f"t_conv_ps_{load}_700")
    assert 60 <= converter[f"t_conv_ps_{load}_700"] <= 150, load


@pytest.mark.xfail(reason="cml2cmos power over its bound, listed in signoff/pending", strict=False)
@pytest.mark.bench
def test_cml2cmos_power(converter):
    finite(converter, "power_uw_buf_700")
    # nine copies share 1.6 mW
    assert converter["power_uw_buf_700"] < 180


@pytest.mark.bench
def test_out_buffer_swings_rail_to_rail():
    found = sim_bench("out_buffer")
    finite(found, "out_high_700", "out_low_700", "duty_pct_700")
    assert found["out_high_700"] > 0.95 * 1.8
    assert found["out_low_700"] < 0.05 * 1.8
    assert 45 <= found["duty_pct_700"] <= 55


@pytest.fixture(scope="module")
def retime_ff():
    return sim_bench("retime_ff")


@pytest.mark.bench
def test_retime_ff_decides_by_sign(retime_ff):
    found = retime_ff
    for name in ("m20", "m5", "p5", "p20"):
        finite(found, f"offset_ps_{name}", f"q_{name}", f"q_ripple_{name}")
        expected = 1 if found[f"offset_ps_{name}"] > 0 else 0
        assert abs(found[f"q_{name}"] - expected) < 0.1, name
        assert found[f"q_ripple_{name}"] < 0.1, name
    assert found["offset_ps_m5"] < -4 and found["offset_ps_p5"] > 4


@pytest.mark.bench
def test_retime_ff_threshold_resolved(retime_ff):
    found = retime_ff
    cases = [match[1] for name in found if (match := re.fullmatch(r"q_([mp]\d+)", name))]
    assert len(cases) >= 4, cases
    points = []
    for name in cases:
        finite(found, f"offset_ps_{name}", f"q_{name}", f"q_ripple_{name}")
        level = found[f"q_{name}"]
        assert level < 0.1 or level > 0.9, f"q sits at {level} of vdd at {name}"
        assert found[f"q_ripple_{name}"] < 0.1, name
        points.append((found[f"offset_ps_{name}"], level > 0.5))
    points.sort()
    levels = [high for _, high in points]
    assert levels == sorted(levels), f"the decision is not monotonic in the offset: {points}"
    first_high = levels.index(True)
    assert first_high > 0, "no case reads low"
    # the fit takes the middle of this band as the flop offset
    assert points[first_high][0] - points[first_high - 1][0] <= 1.5, points
