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
def test_retime_ff_balances_on_both_crossings(retime_ff):
    found = retime_ff
    finite(found, "balance_rise_ps", "balance_fall_ps", "sample_delay_ps", "balance_offset_ps")
    # inside the deck's scan of about -20 to 200 ps, with rising and falling crossings alike
    assert 0 < found["balance_rise_ps"] < 180 and 0 < found["balance_fall_ps"] < 180
    assert abs(found["balance_offset_ps"]) <= 2


@pytest.mark.bench
def test_retime_ff_kickback_is_equal(retime_ff):
    found = retime_ff
    finite(found, "kick_p_fc", "kick_n_fc", "kick_mismatch_fc")
    assert abs(found["kick_mismatch_fc"]) < 0.05 * abs(found["kick_p_fc"])
