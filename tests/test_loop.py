import numpy as np
import pytest

from measure import MeasureError, loop


def two_poles(gain, first, second, frequency=np.logspace(0, 10, 401)):
    s = 2j * np.pi * frequency
    return frequency, gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    grid = np.logspace(0, 10, 2_000_001)
    frequency, value = two_poles(gain, first, second, grid)
    crossing = np.argmin(np.abs(np.abs(value) - 1))
    return 180 + np.degrees(np.angle(value[crossing])), frequency[crossing]


@pytest.mark.parametrize("second", [3e6, 30e6, 300e6])
def test_margin_of_two_poles(second):
    margin, crossing = loop.phase_margin(*two_poles(1e3, 1e4, second))
    expected, at = exact_margin(1e3, 1e4, second)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(at, rel=0.02)


@pytest.mark.parametrize("gain", [1e3, 1e-4])
def test_positive_feedback_has_no_margin_even_when_latched(gain):
    frequency, value = two_poles(gain, 1e4, 30e6)
    assert loop.phase_margin(frequency, -value)[0] == 0


def test_a_loop_that_never_reaches_unity_is_an_error():
    frequency, value = two_poles(0.5, 1e4, 30e6)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, value)
    with pytest.raises(MeasureError):
        loop.phase_margin(*two_poles(1e12, 1e4, 1e12))
