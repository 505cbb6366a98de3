"""SNDR against input level from the model, ranges A and B, drawn for the datasheet.

    python3 -m model.levels PARAMS_A PARAMS_B FOLDER PICTURE

The parameter files are those that model_sndr extracted at one corner. Four model runs go at a time.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402

from .__main__ import model_sndr  # noqa: E402

LEVELS = list(range(-80, 1, 5)) + [-6, -3, -1]


def sweep(folder, params, fullscale, label):
    with ThreadPoolExecutor(4) as pool:
        values = pool.map(lambda level: model_sndr(folder, params, fullscale, level, label), LEVELS)
        return dict(zip(LEVELS, values))


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    params_a, params_b, folder, picture = map(Path, argv)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        curves = {"range A, 0.6 Vpp": sweep(folder, params_a, 0.30, "a"),
                  "range B, 0.3 Vpp": sweep(folder, params_b, 0.15, "b")}
    except MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, curve in curves.items():
        levels = sorted(curve)
        axes.plot(levels, [curve[level] for level in levels], marker=".", label=label)
        peak = max(curve, key=curve.get)
        print(f"{label}: peak {curve[peak]:.1f} dB at {peak} dBFS, {curve[-6]:.1f} dB at -6 dBFS, "
              f"{curve[0]:.1f} dB at 0 dBFS")
        for level in levels:
            print(f"  {level:+4d} dBFS  {curve[level]:6.1f} dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 100 kHz (dB)")
    axes.set_title(f"model, parameters from {params_a.parent.name}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    axes.set_xlim(-80, 0)
    axes.set_ylim(bottom=min(0, np.floor(min(min(c.values()) for c in curves.values()) / 10) * 10))
    figure.tight_layout()
    figure.savefig(picture)
    print(f"picture: {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
