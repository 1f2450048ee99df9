import math

import numpy as np
import pytest

from figil import measure
from figil.measure import MeasurementError

PERIOD = 1 / 700e6
CYCLES = 6
FIRST = 2e-9


def phases(errors_deg=(0.0, 0.0, 0.0), cycles=CYCLES, period=PERIOD):
    # each phase moved from its ideal place by the sum of the spacing errors before it
    starts = FIRST + period * np.arange(cycles + 1)
    shifts = np.concatenate(([0.0], np.cumsum(errors_deg))) * period / 360
    return [starts + k * period / 4 + shifts[k] for k in range(4)]


# known spacings

def test_equal_phases_have_no_error():
    found = measure.quadrature(phases())
    assert found.cycles == CYCLES
    assert found.period_s == pytest.approx(PERIOD)
    assert np.allclose(found.errors_deg, 0, atol=1e-9)
    assert np.allclose(found.errors_ps, 0, atol=1e-6)


def test_known_spacing_errors_in_degrees_and_ps():
    found = measure.quadrature(phases((2.0, -3.0, 0.5)))
    assert found.errors_deg == pytest.approx([2.0, -3.0, 0.5, 0.5], abs=1e-9)
    step_ps = PERIOD / 360 * 1e12
    assert found.errors_ps == pytest.approx([2.0 * step_ps, -3.0 * step_ps, 0.5 * step_ps, 0.5 * step_ps], abs=1e-6)


def test_late_quadrature_phase_lengthens_the_first_spacing():
    late = phases()
    late[1] = late[1] + 10e-12
    found = measure.quadrature(late)
    assert found.errors_ps[0] == pytest.approx(10.0, abs=1e-6)
    assert found.errors_ps[1] == pytest.approx(-10.0, abs=1e-6)
    assert found.errors_deg[0] == pytest.approx(360 * 10e-12 / PERIOD, abs=1e-9)


def test_errors_are_averaged_over_the_window():
    trains = phases()
    trains[2] = trains[2] + np.where(np.arange(trains[2].size) % 2 == 0, 4e-12, 0.0)
    found = measure.quadrature(trains, start=FIRST, stop=FIRST + 4 * PERIOD + 1e-12)
    assert found.cycles == 4
    assert found.errors_ps[1] == pytest.approx(2.0, abs=1e-6)
    assert found.errors_ps[2] == pytest.approx(-2.0, abs=1e-6)


# worst of the four

@pytest.mark.parametrize("errors, worst_name", [((3.0, -5.0, 1.0), "180"), ((-5.0, 3.0, 1.0), "90")])
def test_largest_magnitude_is_picked_in_either_order(errors, worst_name):
    found = measure.quadrature(phases(errors))
    named = {name: abs(value) for name, value in zip(("90", "180", "270", "360"), found.errors_deg)}
    name, value = measure.worst(named, "max")
    assert name == worst_name
    assert value == pytest.approx(5.0, abs=1e-9)


# refused inputs

def test_missing_phase_edge_is_refused():
    trains = phases()
    trains[2] = np.delete(trains[2], 3)
    with pytest.raises(MeasurementError, match="180 degree"):
        measure.quadrature(trains)


def test_extra_phase_edge_is_refused():
    trains = phases()
    trains[1] = np.sort(np.append(trains[1], trains[1][2] + 1e-12))
    with pytest.raises(MeasurementError, match="2 edges"):
        measure.quadrature(trains)


def test_phases_out_of_order_are_refused():
    trains = phases()
    trains[1], trains[2] = trains[2], trains[1]
    with pytest.raises(MeasurementError, match="does not follow"):
        measure.quadrature(trains)


def test_garbled_edges_are_refused():
    trains = phases()
    trains[3] = trains[3].copy()
    trains[3][2] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.quadrature(trains)
    trains = phases()
    trains[0] = trains[0][::-1]
    with pytest.raises(MeasurementError, match="time order"):
        measure.quadrature(trains)


def test_too_few_phases_or_cycles_are_refused():
    with pytest.raises(MeasurementError, match="four needed"):
        measure.quadrature(phases()[:3])
    with pytest.raises(MeasurementError, match="at least two"):
        measure.quadrature(phases(), start=FIRST + (CYCLES - 0.5) * PERIOD)


# path delay

def test_delay_of_a_known_path():
    inputs = phases()[0]
    outputs = inputs + 95e-12 + np.where(np.arange(inputs.size) % 2 == 0, 2e-12, -2e-12)
    assert measure.delay(inputs, outputs) * 1e12 == pytest.approx(95.0 + 2.0 / inputs.size, abs=1e-6)
    assert measure.delay(inputs, outputs, start=FIRST + 0.5 * PERIOD, stop=FIRST + 2.5 * PERIOD) * 1e12 == pytest.approx(95.0, abs=1e-6)


def test_delay_with_a_missing_output_edge_is_refused():
    inputs = phases()[0]
    outputs = np.delete(inputs + 95e-12, 2)
    with pytest.raises(MeasurementError, match="no output edge between"):
        measure.delay(inputs, outputs)
    with pytest.raises(MeasurementError, match="no output edge after"):
        measure.delay(inputs, outputs[:-1])
    with pytest.raises(MeasurementError, match="no input edge"):
        measure.delay(inputs, outputs, start=1.0)
