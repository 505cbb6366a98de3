"""Figures of signoff's values.csv against a swept parameter, one curve a row (or a row and corner), as a
small PNG.

    python3 -m measure.level_plot --param level --scale 100 --xlabel X --ylabel Y VALUES_CSV ROW[=LABEL] ... PNG

--by-corner draws one curve for each row and corner. --panel VALUES PARAM SCALE XLABEL adds a panel to the
right with the same rows against another parameter, from another values.csv.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

from . import MeasureError


def curves(path, rows, param, by_corner=False):
    """For each row (or each row and corner), its (parameter, value) points sorted by the parameter."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {} if by_corner else {row: [] for row in rows}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no columns row, where and value")
        for line in reader:
            if line["row"] not in rows:
                continue
            where = line["where"] or ""
            match = re.search(rf"(?:^|\s){re.escape(param)}=(\S+)", where)
            if not match:
                raise MeasureError(f"{path}: row {line['row']} at {where!r} has no {param}")
            key = (line["row"], where.split()[0]) if by_corner else line["row"]
            try:
                found.setdefault(key, []).append((float(match[1]), float(line["value"])))
            except ValueError:
                raise MeasureError(f"{path}: {line['row']} at {where!r} is not a number") from None
    for row in rows:
        if by_corner and not any(key[0] == row for key in found):
            raise MeasureError(f"{path}: row {row} has no points")
    for key, points in found.items():
        if len(points) < 2:
            raise MeasureError(f"{path}: row {key} has {len(points)} points, fewer than two")
        found[key] = sorted(points)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.level_plot")
    parser.add_argument("--param", required=True)
    parser.add_argument("--scale", type=float, default=1.0, help="multiplies the parameter on the x axis")
    parser.add_argument("--xlabel", default="")
    parser.add_argument("--ylabel", default="")
    parser.add_argument("--title", default="")
    parser.add_argument("--by-corner", action="store_true")
    parser.add_argument("--panel", nargs=4, metavar=("VALUES", "PARAM", "SCALE", "XLABEL"))
    parser.add_argument("values")
    parser.add_argument("rows", nargs="+", metavar="ROW[=LABEL]")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    labels = dict((pair.partition("=")[0], pair.partition("=")[2] or pair.partition("=")[0]) for pair in arguments.rows)
    panels = [(arguments.values, arguments.param, arguments.scale, arguments.xlabel)]
    if arguments.panel:
        values, param, scale, xlabel = arguments.panel
        try:
            panels.append((values, param, float(scale), xlabel))
        except ValueError:
            print(f"measure.level_plot: panel scale {scale!r} is not a number", file=sys.stderr)
            return 1
    try:
        found = [curves(values, list(labels), param, arguments.by_corner) for values, param, _, _ in panels]
    except MeasureError as error:
        print(f"measure.level_plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(panels), figsize=(5.0 * len(panels), 3.2), dpi=100, squeeze=False)
    for axis, (_, param, scale, xlabel), points_by_key in zip(axes[0], panels, found):
        for key, points in points_by_key.items():
            row, corner = key if arguments.by_corner else (key, "")
            label = f"{labels[row]}, {corner}" if corner else labels[row]
            axis.plot([x * scale for x, _ in points], [y for _, y in points], marker=".", linewidth=0.9, label=label)
            for x, y in points:
                print(f"{row}{' ' + corner if corner else ''} {param}={x:g}: {y:.6g}")
        axis.set_xlabel(xlabel)
        axis.set_ylabel(arguments.ylabel)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
