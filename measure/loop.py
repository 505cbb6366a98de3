"""Phase margin of a loop gain broken open in an AC run."""

import numpy as np

from . import MeasureError


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity-gain crossing, and that frequency.

    The loop gain is T = -v(return)/v(inject), so negative feedback is positive at low frequency.
    A loop that is positive feedback at its lowest frequency has no margin and gives 0, whatever its
    magnitude: such a loop latches, and once latched its measured gain can be far below 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop sweep needs ten or more rising frequencies")
    magnitude = np.abs(loop_gain)
    if loop_gain[0].real <= 0:
        return 0.0, frequency[0]
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: no crossing to measure")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the end of the sweep")
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * round(phase[0] / (2 * np.pi))
    high, low = below[0] - 1, below[0]
    share = (np.log(magnitude[high])) / (np.log(magnitude[high]) - np.log(magnitude[low]))
    crossing = np.exp(np.log(frequency[high]) + share * (np.log(frequency[low]) - np.log(frequency[high])))
    angle = phase[high] + share * (phase[low] - phase[high])
    return 180 + np.degrees(angle), crossing
