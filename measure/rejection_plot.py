"""Supply rejection against frequency, the worst record of each corner, as a small PNG."""

import argparse
import glob
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, columns


def rejection_db(path, fmax):
    _, data = columns.read(path, 3)
    kept = data[data[:, 0] <= fmax * 1.0001]
    if len(kept) < 2 or np.any(kept[:, 1] <= 0) or np.any(kept[:, 2] <= 0):
        raise MeasureError(f"{path}: no usable points up to {fmax:g} Hz")
    return kept[:, 0], 20 * np.log10(kept[:, 1] / kept[:, 2])


def worst(paths, fmax, row_fmax):
    """The record whose least rejection up to row_fmax is lowest, with its curve up to fmax."""
    if not paths:
        raise MeasureError("no supply-rejection records")
    curves = [(path, *rejection_db(path, fmax)) for path in paths]
    for path, frequency, _ in curves:
        if frequency[-1] < row_fmax * 0.9999:
            raise MeasureError(f"{path}: the sweep stops at {frequency[-1]:g} Hz, short of {row_fmax:g} Hz")
    return min(curves, key=lambda curve: float(np.min(curve[2][curve[1] <= row_fmax * 1.0001])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.rejection_plot")
    parser.add_argument("--fmax", type=float, required=True, help="end of the curves")
    parser.add_argument("--row-fmax", type=float, help="end of the row's span, marked, and the span of the least "
                                                       "figure (default: fmax)")
    parser.add_argument("--title", default="")
    parser.add_argument("corners", nargs="+", metavar="NAME=FOLDER",
                        help="a corner's name and the folder whose psrr_*.txt records (in any depth) it takes; "
                             "a folder with * stands for every folder that matches it")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    row_fmax = arguments.row_fmax or arguments.fmax
    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    try:
        for pair in arguments.corners:
            name, _, folder = pair.partition("=")
            if not name or not folder:
                raise MeasureError(f"{pair!r}: give NAME=FOLDER")
            folders = sorted(map(Path, glob.glob(folder))) if "*" in folder else [Path(folder)]
            records = sorted(record for place in folders for record in place.glob("**/psrr_*.txt"))
            path, frequency, rejection = worst(records, arguments.fmax, row_fmax)
            least = float(np.min(rejection[frequency <= row_fmax * 1.0001]))
            axes.semilogx(frequency, rejection, linewidth=0.9, label=f"{name}, least {least:.1f} dB")
            print(f"{name}_psrr_min_db = {least:.6g}")
            print(f"{name}_worst_record = {path.parent.name}/{path.name}")
    except MeasureError as error:
        print(f"measure.rejection_plot: {error}", file=sys.stderr)
        return 1
    axes.axhline(45, color="grey", linestyle=":", linewidth=0.8)
    if row_fmax < arguments.fmax:
        axes.axvline(row_fmax, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    if arguments.title:
        axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
