import pytest

from bench_figures import figure
from figil.spice import sim_bench


@pytest.fixture(scope="module")
def pump():
    return sim_bench("charge_pump")


@pytest.fixture(scope="module")
def steps():
    return sim_bench("charge_pump_steps")


@pytest.fixture(scope="module")
def loop_filter():
    return sim_bench("loop_filter")


@pytest.mark.bench
@pytest.mark.parametrize("boost, target_ua", [(0, 15.0), (1, 45.5)])
@pytest.mark.parametrize("direction", ["up", "dn"])
def test_pump_current_at_n7(pump, boost, target_ua, direction):
    current = figure(pump, f"i_{direction}_ua_n7_b{boost}_v085")
    assert abs(current / target_ua - 1) <= 0.15


@pytest.mark.bench
@pytest.mark.parametrize("boost", [0, 1])
@pytest.mark.parametrize("direction", ["up", "dn"])
@pytest.mark.parametrize("cells", [5, 6])
def test_current_scales_with_n(pump, steps, boost, direction, cells):
    full = figure(pump, f"i_{direction}_ua_n7_b{boost}_v085")
    part = figure(steps, f"i_{direction}_ua_n{cells}_b{boost}_v085")
    assert abs((part / full) / (cells / 7) - 1) <= 0.05


@pytest.mark.bench
def test_pump_off_holds_vctrl(steps):
    assert abs(figure(steps, "drift_mv")) <= 3.0


@pytest.mark.bench
@pytest.mark.parametrize("pulses", ["pairs", "up", "dn"])
def test_pump_off_ignores_pulses(steps, pulses):
    # the pfd keeps running while the pump is off, and no switch may carry charge onto vctrl then
    assert abs(figure(steps, f"idle_{pulses}_mv_us")) <= 0.5


@pytest.mark.bench
def test_hold_reaches_vhold(steps):
    # band search holds vctrl for 2.9 us, so the hold must settle well inside that
    assert 0 < figure(steps, "t_hold_ns") <= 1000


LOCK_CASES = [f"v{level}_b{boost}" for boost in (0, 1) for level in ("06", "10")]


@pytest.mark.bench
@pytest.mark.parametrize("case", LOCK_CASES)
@pytest.mark.parametrize("lead, sign", [("up", 1), ("dn", -1)])
def test_lock_pair_charge(pump, steps, case, lead, sign):
    # a 450 ps pulse against a 250 ps one must leave the pump current times 200 ps
    boost = case[-1]
    current = (figure(pump, f"i_up_ua_n7_b{boost}_v085") + figure(pump, f"i_dn_ua_n7_b{boost}_v085")) / 2
    expected = sign * current * 200e-12 * 1e9
    charge = figure(steps, f"q_fc_{lead}_{case}")
    assert abs(charge / expected - 1) <= 0.20


FIXED_LEVEL = pytest.mark.xfail(strict=True, reason="dn at vctrl 0.6 V reaches the steps bench's fixed 12.5 uA, "
                                "83% of the 15 uA injection-mode current, only after 100 ps")
TURN_ON_CASES = [pytest.param(case, marks=FIXED_LEVEL) if case == "v06_b0" else case for case in LOCK_CASES]


@pytest.mark.bench
@pytest.mark.parametrize("case", TURN_ON_CASES)
def test_up_and_dn_turn_on_together(steps, case):
    up = figure(steps, f"t_up_on50_ps_up_{case}")
    dn = figure(steps, f"t_dn_on50_ps_dn_{case}")
    assert 0 < up < 100 and 0 < dn < 100
    assert abs(up - dn) < 50


@pytest.mark.bench
@pytest.mark.parametrize("name", ["single_up_v06", "single_dn_v10"])
def test_single_pulse_charge(pump, steps, name):
    current = (figure(pump, "i_up_ua_n7_b0_v085") + figure(pump, "i_dn_ua_n7_b0_v085")) / 2
    expected = current * 2.5e-9 * 1e9
    assert abs(abs(figure(steps, f"q_fc_{name}")) / expected - 1) <= 0.15


STEPS = [("en", 45.5), ("boost_fall", 15.0), ("boost_rise", 45.5), ("en_b0", 15.0)]


@pytest.mark.bench
@pytest.mark.parametrize("step, target_ua", STEPS)
def test_pairs_carry_the_new_current(steps, step, target_ua):
    assert abs(figure(steps, f"i_step_{step}_ss") * 1e6 / target_ua - 1) <= 0.20


@pytest.mark.bench
@pytest.mark.parametrize("step", [name for name, _ in STEPS])
def test_pair_charge_settled_50ns_after_step(steps, step):
    # the loop takes the pump's first pairs after pump_en or boost changes at their settled weight
    assert figure(steps, f"settle_{step}_50_pct") <= 5.0


@pytest.mark.bench
def test_filter_zero(loop_filter):
    assert 1.2 <= figure(loop_filter, "fz_mhz") <= 2.0


@pytest.mark.bench
@pytest.mark.parametrize("boost", [0, 1])
def test_offset_at_every_vctrl_level(pump, boost):
    # the model interpolates the offset at the lock vctrl from these levels
    offsets = [figure(pump, f"t_offset_ps_b{boost}_v{tag}") for tag in ("050", "065", "085", "110")]
    assert all(abs(offset) < 50 for offset in offsets)
    if boost == 0:
        assert offsets[2] == pytest.approx(figure(pump, "t_offset_ps"), abs=1e-6)
