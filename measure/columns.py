"""Reading the column files that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np

from . import MeasureError


def read(path, count=None):
    """Header names and the numbers of a wrdata file, one row a line.

    The first line may hold names; any other line that is not all numbers is an error, and so is a
    missing or empty file, a ragged row or a value that is not finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names, rows = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                names = words
                continue
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns where the file has {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if count is not None and data.shape[1] != count:
        raise MeasureError(f"{path}: {data.shape[1]} columns where {count} are needed")
    return names, data


def uniform(time, what):
    """Check that a time or frequency axis rises on an even step, as linearize leaves it."""
    if len(time) < 3:
        raise MeasureError(f"{what}: fewer than three points")
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasureError(f"{what}: the axis does not rise")
    if np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise MeasureError(f"{what}: the step is not even (linearize the vectors before wrdata)")
    return step.mean()
