import numpy as np
import pytest

from measure import MeasureError, settle


def ramp_and_settle(tau, time=np.linspace(0, 40e-6, 40001)):
    """Values that follow a supply ramp ending at 10 us, then settle with time constant tau."""
    value = np.where(time < 10e-6, time / 10e-6, 1 - 0.5 * np.exp(-(time - 10e-6) / tau))
    return time, 2e-6 * value


def test_settling_time_of_an_exponential():
    time, current = ramp_and_settle(2e-6)
    expected = 10e-6 + 2e-6 * np.log(0.5 / 0.01) - 9e-6
    assert settle.settle_time(time, [current], 9e-6, 0.01) == pytest.approx(expected, abs=1e-8)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_column_sets_the_time_in_either_order(order):
    time, fast = ramp_and_settle(1e-6)
    _, slow = ramp_and_settle(3e-6)
    expected = 10e-6 + 3e-6 * np.log(50) - 9e-6
    assert settle.settle_time(time, [fast, slow][::order], 9e-6, 0.01) == pytest.approx(expected, abs=1e-8)


def test_a_column_still_moving_at_the_end_is_an_error():
    time, current = ramp_and_settle(20e-6)
    with pytest.raises(MeasureError):
        settle.settle_time(time, [current], 9e-6, 0.01)
