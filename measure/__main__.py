"""Command line of the measurements: python3 -m measure WHAT ... prints 'name = value' lines."""

import argparse
import os
import sys

import numpy as np

from . import MeasureError, bitstream, columns, loop, settle, spectrum


def named_files(pairs):
    found = {}
    for pair in pairs:
        name, _, path = pair.partition("=")
        if not name or not path:
            raise MeasureError(f"{pair!r}: give NAME=FILE")
        found[name] = path
    return found


def threshold(arguments):
    if arguments.threshold is not None:
        return arguments.threshold
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("no --threshold and no SIGNOFF_VDD to take half of")
    return float(os.environ["SIGNOFF_VDD"]) / 2


def bits_of(arguments, count):
    _, data = columns.read(arguments.bits, 2)
    return bitstream.sample(data[:, 0], data[:, 1], arguments.first_edge, arguments.period, threshold(arguments), count)


def check_bias(path, start, end, span, tolerance):
    """A whole-modulator run whose biases are not settled when its window opens is no measurement."""
    names, data = columns.read(path)
    if data.shape[1] < 2:
        raise MeasureError(f"{path}: no bias column beside the time")
    names = names[1:] if len(names) == data.shape[1] else [f"column {index}" for index in range(2, data.shape[1] + 1)]
    moved = bitstream.steady(data[:, 0], dict(zip(names, data[:, 1:].T)), start, end, span, tolerance)
    if moved:
        raise MeasureError(f"{path}: biases not settled at the window's start: " + ", ".join(moved))


def least_ratio_db(path, fmax):
    """Least ratio of the second column to the third, in dB, over a sweep that reaches fmax.

    A sweep with no point at fmax that runs beyond it gets one there, interpolated in dB against the
    logarithm of frequency between the points on either side.
    """
    _, data = columns.read(path, 3)
    if np.any(data[:, 1] <= 0) or np.any(data[:, 2] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: a transfer that is not positive, or frequencies out of order")
    ratio = 20 * np.log10(data[:, 1] / data[:, 2])
    kept = data[:, 0] <= fmax * 1.0001
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"{path}: no usable points up to {fmax:g} Hz")
    least = float(np.min(ratio[kept]))
    if data[kept][-1, 0] >= fmax * 0.9999:
        return least
    if data[-1, 0] < fmax:
        raise MeasureError(f"{path}: the sweep stops at {data[-1, 0]:g} Hz, short of {fmax:g} Hz")
    at_fmax = np.interp(np.log(fmax), np.log(data[:, 0]), ratio)
    return min(least, float(at_fmax))


def run(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of time, signal records over whole periods")
    thd.add_argument("--f0", type=float, required=True)
    thd.add_argument("records", nargs="+", metavar="NAME=FILE")

    ratio = commands.add_parser("ratio", help="ratio of least-squares slopes of two DC sweeps")
    ratio.add_argument("range_a")
    ratio.add_argument("range_b")

    margin = commands.add_parser("pm", help="least phase margin of loop-gain records")
    margin.add_argument("records", nargs="+")

    settling = commands.add_parser("settle", help="settling time of start-up records")
    settling.add_argument("--from", dest="start", type=float, required=True)
    settling.add_argument("--tolerance", type=float, required=True)
    settling.add_argument("record")

    rejection = commands.add_parser("psrr", help="least ratio of input to supply transfer")
    rejection.add_argument("--fmax", type=float, required=True)
    rejection.add_argument("--held", nargs="+", default=[],
                           help="records of the input transfer and the difference of the supply transfers "
                                "at the two held codes; their least ratio is printed as held_code_min_db")
    rejection.add_argument("--held-fmax", type=float, default=12.8e6)
    rejection.add_argument("--log", nargs="+", default=[],
                           help="simulator logs whose operating points must converge up to the held-code marker; "
                                "after it, operating points found by ngspice's transient fallback are counted")
    rejection.add_argument("--held-marker", default="psrr: held codes")
    rejection.add_argument("records", nargs="+")

    steady = commands.add_parser("steady", help="fail where a bias node moves inside a window")
    steady.add_argument("--from", dest="start", type=float, required=True)
    steady.add_argument("--to", dest="end", type=float, required=True)
    steady.add_argument("--span", type=float, required=True, help="seconds averaged at each end")
    steady.add_argument("--tolerance", type=float, required=True, help="volts")
    steady.add_argument("records", nargs="+")

    for name in ("dcmean", "sqndr"):
        bench = commands.add_parser(name)
        bench.add_argument("--period", type=float, required=True)
        bench.add_argument("--first-edge", type=float, required=True)
        bench.add_argument("--skip", type=int, required=True)
        bench.add_argument("--count", type=int, required=True)
        bench.add_argument("--threshold", type=float)
        bench.add_argument("--bias", required=True, help="time and bias-node columns")
        bench.add_argument("--bias-tolerance", type=float, required=True, help="volts")
        bench.add_argument("bits", help="time and BS columns")
        if name == "dcmean":
            bench.add_argument("--ideal", type=float, required=True, help="input as a share of full scale")
        else:
            bench.add_argument("--bin", type=int, required=True)
            bench.add_argument("--band-bins", type=int, required=True)

    arguments = parser.parse_args(argv)
    printed = []
    if arguments.command == "thd":
        for name, path in named_files(arguments.records).items():
            _, data = columns.read(path, 2)
            printed.append((name, spectrum.thd_db(data[:, 0], data[:, 1], arguments.f0)))
    elif arguments.command == "ratio":
        slopes = []
        for path in (arguments.range_a, arguments.range_b):
            _, data = columns.read(path, 2)
            if len(data) < 5 or np.ptp(data[:, 0]) == 0:
                raise MeasureError(f"{path}: a sweep needs five or more distinct inputs")
            slopes.append(np.polyfit(data[:, 0], data[:, 1], 1)[0])
        if slopes[0] == 0:
            raise MeasureError("range A has no slope")
        printed += [("gm_a_us", slopes[0] * 1e6), ("gm_b_us", slopes[1] * 1e6), ("ratio", slopes[1] / slopes[0])]
    elif arguments.command == "pm":
        if not arguments.records:
            raise MeasureError("no loop records")
        margins = []
        for path in arguments.records:
            _, data = columns.read(path, 3)
            margins.append(loop.phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2]))
        least = min(margins)
        printed += [("pm_deg", least[0]), ("ugf_mhz", least[1] / 1e6)]
    elif arguments.command == "settle":
        _, data = columns.read(arguments.record)
        if data.shape[1] < 2:
            raise MeasureError(f"{arguments.record}: no column beside the time")
        printed.append(("settle_us", 1e6 * settle.settle_time(data[:, 0], data[:, 1:].T, arguments.start, arguments.tolerance)))
    elif arguments.command == "psrr":
        held_fallbacks = 0
        for path in arguments.log:
            with open(path) as log:
                held = False
                for line in log:
                    held = held or line.startswith(arguments.held_marker)
                    if "Transient op" in line or "source stepping failed" in line:
                        if not held:
                            raise MeasureError(f"{path}: an operating point of the row did not converge")
                        held_fallbacks += "Transient op started" in line
        least = [least_ratio_db(path, arguments.fmax) for path in arguments.records]
        printed.append(("psrr_min_db", min(least)))
        if arguments.held:
            least = [least_ratio_db(path, arguments.held_fmax) for path in arguments.held]
            printed.append(("held_code_min_db", min(least)))
            printed.append(("held_code_transient_ops", held_fallbacks))
    elif arguments.command == "steady":
        for path in arguments.records:
            check_bias(path, arguments.start, arguments.end, arguments.span, arguments.tolerance)
        printed.append(("bias_records_steady", len(arguments.records)))
    else:
        bits = bits_of(arguments, arguments.skip + arguments.count)
        start = arguments.first_edge + arguments.skip * arguments.period
        end = arguments.first_edge + (arguments.skip + arguments.count) * arguments.period
        check_bias(arguments.bias, start, end, 16 * arguments.period, arguments.bias_tolerance)
        if arguments.command == "dcmean":
            error, mean = bitstream.mean_error_pct(bits, arguments.skip, arguments.count, arguments.ideal)
            printed += [("error_pct", error), ("mean_fs", mean)]
        else:
            window = bits[arguments.skip:]
            printed += [("sqndr_db", spectrum.sqndr_db(window, arguments.bin, arguments.band_bins)),
                        ("mean_fs", float(np.mean(window)))]
    for name, value in printed:
        print(f"{name} = {value:.6g}")


def main():
    try:
        run(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
