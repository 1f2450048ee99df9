import math


def figure(figures, name):
    """A bench figure that was printed and measured; a missing or failed measure fails the test."""
    assert name in figures, f"{name} was not printed"
    value = figures[name]
    assert math.isfinite(value), f"{name} failed to measure"
    return value
