"""Figures of signoff's values.csv against a swept parameter, one curve a row, as a small PNG.

    python3 -m measure.level_plot --param level --scale 100 --xlabel X --ylabel Y VALUES_CSV ROW[=LABEL] ... PNG
"""

import argparse
import csv
import re
import sys
from pathlib import Path

from . import MeasureError


def curves(path, rows, param):
    """For each row, its (parameter, value) points sorted by the parameter."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {row: [] for row in rows}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no columns row, where and value")
        for line in reader:
            if line["row"] not in found:
                continue
            match = re.search(rf"(?:^|\s){re.escape(param)}=(\S+)", line["where"] or "")
            if not match:
                raise MeasureError(f"{path}: row {line['row']} at {line['where']!r} has no {param}")
            try:
                found[line["row"]].append((float(match[1]), float(line["value"])))
            except ValueError:
                raise MeasureError(f"{path}: {line['row']} at {line['where']!r} is not a number") from None
    for row, points in found.items():
        if len(points) < 2:
            raise MeasureError(f"{path}: row {row} has {len(points)} points, fewer than two")
        found[row] = sorted(points)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.level_plot")
    parser.add_argument("--param", required=True)
    parser.add_argument("--scale", type=float, default=1.0, help="multiplies the parameter on the x axis")
    parser.add_argument("--xlabel", default="")
    parser.add_argument("--ylabel", default="")
    parser.add_argument("--title", default="")
    parser.add_argument("values")
    parser.add_argument("rows", nargs="+", metavar="ROW[=LABEL]")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    labels = dict((pair.partition("=")[0], pair.partition("=")[2] or pair.partition("=")[0]) for pair in arguments.rows)
    try:
        found = curves(arguments.values, list(labels), arguments.param)
    except MeasureError as error:
        print(f"measure.level_plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    for row, points in found.items():
        axes.plot([x * arguments.scale for x, _ in points], [y for _, y in points], marker=".", linewidth=0.9,
                  label=labels[row])
        for x, y in points:
            print(f"{row} {arguments.param}={x:g}: {y:.6g}")
    axes.set_xlabel(arguments.xlabel)
    axes.set_ylabel(arguments.ylabel)
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
