"""SNDR against input level from the model, ranges A and B, drawn for the datasheet.

The bench model_curves calls it with the parameters that it extracted. Four model runs go at a time.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .__main__ import model_sndr  # noqa: E402

LEVELS = list(range(-80, 1, 5)) + [-6, -3, -1]


def sweep(folder, params, fullscale, label):
    with ThreadPoolExecutor(4) as pool:
        values = pool.map(lambda level: model_sndr(folder, params, fullscale, level, label), LEVELS)
        return dict(zip(LEVELS, values))


def draw(params_a, params_b, folder, picture):
    """Sweep both ranges, print the curves and draw them."""
    folder.mkdir(parents=True, exist_ok=True)
    curves = {"range A, 0.6 Vpp": sweep(folder, params_a, 0.30, "a"),
              "range B, 0.3 Vpp": sweep(folder, params_b, 0.15, "b")}
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, curve in curves.items():
        levels = sorted(curve)
        axes.plot(levels, [curve[level] for level in levels], marker=".", label=label)
        peak = max(curve, key=curve.get)
        print(f"# {label}: peak {curve[peak]:.1f} dB at {peak} dBFS, {curve[-6]:.1f} dB at -6 dBFS, "
              f"{curve[0]:.1f} dB at 0 dBFS")
        for level in levels:
            print(f"#   {level:+4d} dBFS  {curve[level]:6.1f} dB")
    print(f"sndr_a_db = {curves['range A, 0.6 Vpp'][-6]:.6g}")
    print(f"sndr_b_db = {curves['range B, 0.3 Vpp'][-6]:.6g}")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 100 kHz (dB)")
    axes.set_title(f"model, parameters from {params_a.parent.name}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    axes.set_xlim(-80, 0)
    axes.set_ylim(bottom=min(0, np.floor(min(min(c.values()) for c in curves.values()) / 10) * 10))
    figure.tight_layout()
    figure.savefig(picture)
