"""Spectra of the transistors' and the model's bitstreams on one tone, side by side, as a small PNG."""

import argparse
import sys

import numpy as np

from . import MeasureError, spectrum


def read_pair(path):
    """The two +-1 columns of a tone_bits.txt record, one row a cycle."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 or not np.all(np.isin(data, (-1, 1))):
        raise MeasureError(f"{path}: two columns of +-1 expected")
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone_pair")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--band-bins", type=int, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("record")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        records = dict(zip(("transistors", "model"), read_pair(arguments.record)))
        figures = {}
        for name, bits in records.items():
            window = bits[arguments.skip:]
            figures[name] = (spectrum.sqndr_db(window, arguments.bin, arguments.band_bins),
                             spectrum.harmonic_dbc(window, arguments.bin, 2),
                             spectrum.harmonic_dbc(window, arguments.bin, 3))
    except MeasureError as error:
        print(f"measure.tone_pair: {error}", file=sys.stderr)
        return 1

    figure, panels = pyplot.subplots(1, 2, figsize=(7.0, 3.0), dpi=100, sharey=True)
    for axes, (name, bits) in zip(panels, records.items()):
        window = bits[arguments.skip:]
        count = len(window)
        power = np.abs(np.fft.rfft(window * spectrum.window_shape("hann", count))) ** 2
        power /= power[arguments.bin]
        frequency = np.arange(len(power)) / (count * arguments.period)
        shown = slice(1, 4 * arguments.band_bins + 1)
        axes.plot(frequency[shown] / 1e3, 10 * np.log10(np.maximum(power[shown], 1e-16)), marker=".", linewidth=0.7)
        for order in (2, 3):
            harmonic = order * arguments.bin
            axes.annotate(f"HD{order}", (frequency[harmonic] / 1e3, 10 * np.log10(max(power[harmonic], 1e-16))),
                          textcoords="offset points", xytext=(4, 6), fontsize=7)
        axes.axvline(arguments.band_bins / (count * arguments.period) / 1e3, color="grey", linestyle=":",
                     linewidth=0.8)
        sqndr, hd2, hd3 = figures[name]
        axes.set_title(f"{name}: SQNDR {sqndr:.1f} dB, HD2 {hd2:.1f}, HD3 {hd3:.1f} dBc", fontsize=8)
        axes.set_xlabel("frequency (kHz)")
        axes.grid(True, linewidth=0.3)
        print(f"{name}_sqndr_db = {sqndr:.6g}")
        print(f"{name}_hd2_dbc = {hd2:.6g}")
        print(f"{name}_hd3_dbc = {hd3:.6g}")
    panels[0].set_ylabel("power (dB, tone = 0)")
    if arguments.title:
        figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
