import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from figil.measure import MeasurementError, injected_rest, injection_pull
from model import analysis
from model.fit import Fit

CASES = Path(__file__).resolve().parent / "cases"
FIT = Fit.from_json(CASES / "fit_tt.json")

_spec = importlib.util.spec_from_file_location("make_short_run_pull", CASES / "make_short_run_pull.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)


def case(name):
    return json.loads((CASES / f"short_run_pull_{name}.json").read_text())


def judge(data):
    return injection_pull(data["offsets_s"], FIT.injection_share, data["rest_s"], data["drift_s"],
                          edges=data["pump_off_edges"])


def constant(beta):
    return lambda error: beta


# model cases

@pytest.mark.parametrize("name", ["injected", "dead"])
def test_cases_match_the_model(name):
    data = case(name)
    band, trim = generator.codes(FIT)
    assert (data["band"], data["trim"]) == (band, trim)
    place = generator.placed(FIT, band, trim, data["injection"])
    assert place["vctrl_v"] == pytest.approx(data["vctrl_v"], abs=1e-12)
    offsets = analysis.short_run_offsets(FIT, data["n"], band, trim, data["vctrl_v"], data["start_offset_s"],
                                         data["cycles"], pump_off_edges=data["pump_off_edges"],
                                         injection=data["injection"])
    assert offsets == pytest.approx(data["offsets_s"], abs=1e-16)


def test_injected_run_is_pulled():
    pull = judge(case("injected"))
    assert pull.ok


def test_dead_injection_is_not_pulled():
    assert not judge(case("dead")).ok


def test_dead_switch_is_placed_where_it_stays():
    data = case("dead")
    # its placing run moves by the ring's own drift, and the placement cancels that drift
    assert abs(np.mean(np.diff(data["placing_offsets_s"]))) > 0.1e-12
    moves = np.diff(data["offsets_s"][:data["pump_off_edges"] + 1])
    assert np.all(np.abs(moves) < 0.1e-12)


def test_rest_of_an_exact_decay():
    rest, unexplained = injected_rest(decay(-20e-12, 5e-12, 0.1), 0.1)
    assert rest == pytest.approx(5e-12, abs=1e-18)
    assert unexplained == pytest.approx(0.0, abs=1e-18)


def test_default_run_keeps_the_pump_on():
    data = case("injected")
    arguments = (FIT, 7, data["band"], data["trim"], data["vctrl_v"], -40e-12, 4)
    assert np.array_equal(analysis.short_run_offsets(*arguments),
                          analysis.short_run_offsets(*arguments, pump_off_edges=0, injection=True))
    assert analysis.short_run_offsets(*arguments)[1] > data["offsets_s"][1] + 1e-12


# hand-made trajectories

def decay(start, rest, beta, count=4):
    return rest + (start - rest) * (1 - beta) ** np.arange(count)


def test_exact_decay_passes_at_ratio_one():
    pull = injection_pull(decay(-40e-12, -10e-12, 0.1), constant(0.1), -10e-12, 0.0)
    assert pull.ok
    assert pull.expected_s == pytest.approx(pull.measured_s, rel=1e-12)
    assert pull.worst_ratio == pytest.approx(1.0, rel=1e-12)


def test_wrong_sign_fails():
    pull = injection_pull(decay(-40e-12, -10e-12, -0.1), constant(0.1), -10e-12, 1e-12)
    assert np.all(pull.measured_s < 0) and np.all(pull.expected_s > 0)
    assert not pull.ok
    assert pull.worst_ratio < 0


def test_too_small_fails_unless_the_drift_covers_it():
    offsets = decay(-40e-12, -10e-12, 0.03)
    assert not injection_pull(offsets, constant(0.1), -10e-12, 0.2e-12).ok
    assert injection_pull(offsets, constant(0.1), -10e-12, 2e-12).ok
    assert injection_pull(offsets, constant(0.1), -10e-12, 0.2e-12).worst_ratio == pytest.approx(0.3, rel=1e-9)


def test_refuses_two_offsets():
    with pytest.raises(MeasurementError, match="2 offsets for 3 moves"):
        injection_pull([-40e-12, -37e-12], constant(0.1), 0.0, 1e-12)


def test_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasurementError, match="not finite"):
        injection_pull([-40e-12, np.nan, -33e-12, -30e-12], constant(0.1), 0.0, 1e-12)
    with pytest.raises(MeasurementError, match="injection share"):
        injection_pull(decay(-40e-12, 0.0, 0.1), constant(np.inf), 0.0, 1e-12)


def test_refuses_an_offset_at_the_rest():
    with pytest.raises(MeasurementError, match="expected move .* is zero"):
        injection_pull([-10e-12, -10e-12, -9e-12, -8e-12], constant(0.1), -10e-12, 1e-12)
