"""Spectrum of a tone run's bitstream as a small PNG."""

import argparse
import sys

import numpy as np

from . import MeasureError, bitstream, columns, spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--band-bins", type=int, required=True)
    parser.add_argument("--threshold", type=float, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("bits")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        _, data = columns.read(arguments.bits, 2)
        bits = bitstream.sample(data[:, 0], data[:, 1], arguments.first_edge, arguments.period, arguments.threshold,
                                arguments.skip + arguments.count)[arguments.skip:]
        sqndr = spectrum.sqndr_db(bits, arguments.bin, arguments.band_bins)
    except MeasureError as error:
        print(f"measure.plot: {error}", file=sys.stderr)
        return 1
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(bits)) / len(bits))
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) / (len(bits) * arguments.period)

    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-16)), linewidth=0.7)
    axes.axvline(arguments.band_bins / (len(bits) * arguments.period), color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone = 0)")
    heading = f"{arguments.title}: " if arguments.title else ""
    axes.set_title(f"{heading}SQNDR {sqndr:.1f} dB in 100 kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"sqndr_db = {sqndr:.6g}")
    print(f"mean_fs = {np.mean(bits):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
