import importlib.util
import math
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "calibration_mismatch", Path(__file__).resolve().parent.parent / "bench" / "calibration_mismatch.py")
calibration = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(calibration)


def cases(pairs):
    figures = {}
    for case, (offset, q) in zip(calibration.CASES, pairs):
        figures[f"offset_ps_{case}"] = offset
        figures[f"q_{case}"] = q
    return figures


def test_threshold_between_the_last_low_and_first_high():
    figures = cases([(-19.2, 0), (-4.2, 0), (-3.2, 0), (-2.2, 0), (-1.2, 1), (-0.2, 1), (5.9, 1), (20.8, 1)])
    level, width = calibration.threshold(figures)
    assert math.isclose(level, -1.7)
    assert math.isclose(width, 1.0)


def test_threshold_orders_cases_by_their_pin_offsets():
    # mismatch in each case's converters reorders the cases at the pins
    figures = cases([(-46.6, 0), (27.2, 1), (16.7, 1), (27.1, 1), (-13.8, 0), (9.6, 1), (-27.5, 0), (6.0, 0)])
    level, width = calibration.threshold(figures)
    assert math.isclose(level, 7.8)
    assert math.isclose(width, 3.6)


def test_threshold_undefined_without_one_clean_change():
    flat = cases([(offset, 1) for offset in (-20, -5, -4, -3, -2, -1, 5, 20)])
    twice = cases([(-20, 0), (-5, 1), (-4, 0), (-3, 1), (-2, 1), (-1, 1), (5, 1), (20, 1)])
    backwards = cases([(-20, 1), (-5, 1), (-4, 1), (-3, 0), (-2, 0), (-1, 0), (5, 0), (20, 0)])
    for figures in (flat, twice, backwards):
        assert all(math.isnan(value) for value in calibration.threshold(figures))


def test_threshold_undefined_with_a_missing_case():
    figures = cases([(-20, 0), (-5, 0), (-4, 0), (-3, 0), (-2, 1), (-1, 1), (5, 1), (20, 1)])
    figures["q_m3"] = math.nan
    assert all(math.isnan(value) for value in calibration.threshold(figures))
