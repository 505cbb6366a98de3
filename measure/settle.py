"""Settling time of bias currents and voltages after power-up."""

import numpy as np

from . import MeasureError


def settle_time(time, columns, start, tolerance):
    """Time from start until every column stays within tolerance (a share) of its final value.

    A column that still moves by more than a quarter of the tolerance over the last 5% of the run has
    no final value to settle to, and is an error, as is a final value of zero.
    """
    time = np.asarray(time, dtype=float)
    columns = np.atleast_2d(np.asarray(columns, dtype=float))
    if time[-1] <= start:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s, before {start:.3g} s")
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    latest = start
    for index, column in enumerate(columns):
        final = column[-1]
        if final == 0:
            raise MeasureError(f"column {index + 1} ends at zero, so no relative band can be set")
        band = tolerance * abs(final)
        if np.ptp(column[tail]) > band / 4:
            raise MeasureError(f"column {index + 1} is still moving at the end of the run")
        outside = np.nonzero((np.abs(column - final) > band) & (time >= start))[0]
        if len(outside):
            last = outside[-1]
            latest = max(latest, time[min(last + 1, len(time) - 1)])
    return latest - start
