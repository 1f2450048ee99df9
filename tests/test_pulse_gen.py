import pytest

from bench_figures import figure
from figil.spice import sim_bench


@pytest.fixture(scope="module")
def figures():
    return sim_bench("pulse_gen")


@pytest.mark.bench
def test_pulse_width(figures):
    assert 150 <= figure(figures, "width_thr_ps") <= 250
    assert 150 <= figure(figures, "width_half_ps") <= 250


@pytest.mark.bench
def test_pulse_edges(figures):
    assert figure(figures, "rise_ps") < 50
    assert figure(figures, "fall_ps") < 50


@pytest.mark.bench
def test_inj_swing(figures):
    rest = figure(figures, "inj_rest_v")
    peak = figure(figures, "inj_peak_v")
    assert peak - rest >= 0.9
    assert 2.6 <= peak <= 2.8


@pytest.mark.bench
def test_trim_monotonic(figures):
    delays = [figure(figures, f"delay_ps_code{code}") for code in (0, 7, 8, 15)]
    assert all(earlier < later for earlier, later in zip(delays, delays[1:]))
    assert 200 <= delays[-1] - delays[0] <= 400


@pytest.mark.bench
def test_trim_linear(figures):
    step = figure(figures, "step_ps")
    assert step > 0
    assert figure(figures, "trim_residual_ps") < step / 2


@pytest.mark.bench
def test_terminal_voltages(figures):
    assert figure(figures, "max_pair_v") <= 1.98


@pytest.mark.bench
def test_whole_pulses_only(figures):
    normal = figure(figures, "width_thr_ps")
    assert figure(figures, "idle_rise_v") < 0.1
    assert figure(figures, "last_width_ps") == pytest.approx(normal, abs=10)
    assert figure(figures, "first_width_ps") == pytest.approx(normal, abs=10)


@pytest.mark.bench
def test_trim_bits_add_up(figures):
    # the model takes the codes that the deck does not time as the sum of their bits' steps
    delays = {code: figure(figures, f"delay_ps_code{code}") for code in (0, 1, 2, 4, 7, 8, 15)}
    steps = {bit: delays[bit] - delays[0] for bit in (1, 2, 4, 8)}
    assert all(steps[bit] > 0 for bit in steps)
    for code in (7, 15):
        total = sum(step for bit, step in steps.items() if code & bit)
        assert abs(delays[code] - delays[0] - total) < figure(figures, "step_ps") / 4
