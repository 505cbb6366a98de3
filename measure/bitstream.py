"""Bits read from the BS waveform of a whole-modulator transient."""

import numpy as np

from . import MeasureError


def sample(time, level, first_edge, period, threshold, count, phase=0.75):
    """The bit of each clock cycle as +-1, read at phase of the period after each rising CLK edge.

    BS settles within 5 ns of the edge and holds until the next one, so three quarters of the way
    through the cycle it is steady. A level within 10% of the supply around the threshold is no bit.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    instants = first_edge + (np.arange(count) + phase) * period
    if instants[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before bit {count} at {instants[-1]:.4g} s")
    if instants[0] < time[0]:
        raise MeasureError("the record starts after the first bit")
    values = np.interp(instants, time, level)
    unsure = np.abs(values - threshold) < 0.2 * threshold
    if np.any(unsure):
        where = int(np.nonzero(unsure)[0][0])
        raise MeasureError(f"BS is {values[where]:.3f} V at bit {where}, no logic level")
    return np.where(values > threshold, 1, -1)


def mean_error_pct(bits, skip, count, ideal):
    """Distance of the bitstream mean from the ideal input, in percent of full scale."""
    window = np.asarray(bits[skip:skip + count], dtype=float)
    if len(window) != count:
        raise MeasureError(f"{len(bits)} bits hold no window of {count} after {skip}")
    return abs(window.mean() - ideal) * 100, window.mean()


def steady(time, columns, start, end, span, tolerance):
    """Names of columns whose mean over span after start differs from their mean over span before end.

    Means over whole clock cycles leave out the ripple that every clock edge puts on a bias node, so
    what remains is drift: a bias still settling when the window opens.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or end > time[-1] or end - start < 2 * span:
        raise MeasureError("the bias record does not cover the window")
    first = (time >= start) & (time < start + span)
    last = (time > end - span) & (time <= end)
    if first.sum() < 2 or last.sum() < 2:
        raise MeasureError("the bias record has too few points in the window")
    moved = []
    for name, column in columns.items():
        early, late = np.mean(column[first]), np.mean(column[last])
        if abs(early - late) > tolerance:
            moved.append(f"{name} moved {1e3 * (late - early):.3f} mV")
    return moved
