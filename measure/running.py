"""Overload and clock-stop recovery, a range change and supply tones of the running loop."""

import argparse
import os
import sys

import numpy as np

from . import MeasureError, bitstream, columns, spectrum


def read_bits(path, first_edge, period, threshold, count):
    _, data = columns.read(path, 2)
    return bitstream.sample(data[:, 0], data[:, 1], first_edge, period, threshold, count)


def window_means(bits, length):
    """Mean of every run of length bits, indexed by the run's first bit."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < length:
        raise MeasureError(f"{len(bits)} bits hold no window of {length}")
    return np.convolve(bits, np.ones(length) / length, mode="valid")


def back_from(inside, hold, what):
    """First index from which inside stays true to the end, with at least hold entries after it."""
    inside = np.asarray(inside, dtype=bool)
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(inside) - first < hold:
        raise MeasureError(f"{what} is not back for {hold} cycles before the record ends")
    return first


def mean_recovery(bits, start, ideal, length, tolerance, hold):
    """Cycles after start until every later window of length bits averages within tolerance of ideal."""
    means = window_means(bits[start:], length)
    return back_from(np.abs(means - ideal) <= tolerance, hold, "the bitstream mean")


def cycle_means(time, values, first_edge, period, count):
    """Mean of a waveform over each of count whole clock cycles from the first edge."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = first_edge + np.arange(count + 1) * period
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"the record does not cover {count} cycles")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    return np.diff(np.interp(edges, time, area)) / period


def swing_band(time, signal, start, end, margin):
    """Range of a signal inside [start, end], widened by margin times its span on each side."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("the reference stretch holds too few points")
    low, high = signal[inside].min(), signal[inside].max()
    return low - margin * (high - low), high + margin * (high - low), low, high


def swing_recovery(time, signal, band, after, period, hold):
    """Cycles after the time after until the signal stays inside band, with hold cycles of record left."""
    low, high = band
    later = time >= after
    outside = np.nonzero(later & ((signal < low) | (signal > high)))[0]
    back = after if len(outside) == 0 else time[min(int(outside[-1]) + 1, len(time) - 1)]
    if time[-1] - back < hold * period:
        raise MeasureError("an integrator is not back inside its normal swing before the record ends")
    return (back - after) / period


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"the record does not reach {instant:.4g} s")
    return float(np.interp(instant, time, signal))


def line_amplitudes(record, window="hann"):
    """Amplitude of each bin's line, for a coherent record, in the record's own unit."""
    shape = spectrum.window_shape(window, len(record))
    return 2 * np.abs(np.fft.rfft(np.asarray(record, dtype=float) * shape)) / shape.sum()


def without_lines(record, line_bins):
    """The record less the coherent lines at line_bins, each taken from its rectangular-window bin.

    A Hann window spreads a coherent line over its two neighbours at half its height, so the lines are
    removed before windowing to read a spur beside one of them.
    """
    record = np.asarray(record, dtype=float)
    count = len(record)
    bins = np.fft.rfft(record)
    index = np.arange(count)
    for line in line_bins:
        if not 0 < line < count // 2:
            raise MeasureError(f"bin {line} is not a line inside the record's spectrum")
        record = record - 2 * np.abs(bins[line]) / count * np.cos(2 * np.pi * line * index / count + np.angle(bins[line]))
    return record


def spurs(bits, tone_bin, band_bins):
    """Tone level, harmonics 2 and 3 against it, and the largest other in-band line (bin and level), in dB."""
    amplitude = line_amplitudes(bits)
    if tone_bin < 2 or 3 * tone_bin >= len(amplitude):
        raise MeasureError(f"tone bin {tone_bin} leaves no room for its third harmonic")
    tone = amplitude[tone_bin]
    if tone == 0:
        raise MeasureError("the bitstream holds no tone in its bin")
    harmonics = [order * tone_bin for order in range(1, band_bins // tone_bin + 2)]
    cleaned = line_amplitudes(without_lines(bits, harmonics))
    others = [index for index in range(2, band_bins + 1) if index not in harmonics]
    if not others:
        raise MeasureError("no in-band bin is free of the tone and its harmonics")
    spur = max(others, key=lambda index: cleaned[index])
    return {"tone_dbfs": 20 * np.log10(tone),
            "hd2_dbc": 20 * np.log10(max(amplitude[2 * tone_bin], 1e-15) / tone),
            "hd3_dbc": 20 * np.log10(max(amplitude[3 * tone_bin], 1e-15) / tone),
            "spur_bin": spur,
            "spur_dbfs": 20 * np.log10(max(cleaned[spur], 1e-15)),
            "spur_dbc": 20 * np.log10(max(cleaned[spur], 1e-15) / tone)}


def tone_amplitude(time, signal, start, end, frequency, points=1 << 17):
    """Amplitude of a sine of frequency in a record, over [start, end], which must hold whole periods."""
    periods = (end - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{periods:.6f} periods of {frequency:g} Hz in the window, not a whole number")
    if start < time[0] or end > time[-1]:
        raise MeasureError("the supply record does not cover the window")
    grid = start + (end - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    return 2 * np.abs(np.fft.rfft(samples)[int(round(periods))]) / points


def held_ratio(path, frequency):
    """Held-code difference of the supply transfers over the input transfer at frequency, from psrr's record."""
    _, data = columns.read(path, 3)
    if not data[0, 0] <= frequency <= data[-1, 0]:
        raise MeasureError(f"{path}: the record spans {data[0, 0]:g} to {data[-1, 0]:g} Hz, not {frequency:g} Hz")
    if np.any(data[:, 1] <= 0):
        raise MeasureError(f"{path}: an input transfer is not positive")
    return float(np.interp(frequency, data[:, 0], data[:, 2] / data[:, 1]))


def folded_lines(bits, first_edge, period, skip, frequency, steps=36):
    """In-band lines that a supply coupling switched by the bits leaves, for a unit coupling.

    A held-code difference dH of the supply transfer adds dH/2 times the bit to the average coupling, so
    the first integrator sees the supply tone times the bit. Each cycle holds its bit, so the tone is
    averaged over the cycle. The phase of dH is not known, and the largest and least line over the phase
    are returned, per bin, for a coupling of one full scale.
    """
    bits = np.asarray(bits, dtype=float)
    centre = first_edge + (skip + np.arange(len(bits)) + 0.5) * period
    hold = np.sinc(frequency * period)
    lines = np.array([line_amplitudes(bits * hold * np.cos(2 * np.pi * frequency * centre + phase))
                      for phase in 2 * np.pi * np.arange(steps) / steps])
    return lines.max(axis=0), lines.min(axis=0)


def threshold_of(arguments):
    if arguments.threshold is not None:
        return arguments.threshold
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("no --threshold and no SIGNOFF_VDD to take half of")
    return float(os.environ["SIGNOFF_VDD"]) / 2


def recover(arguments):
    period, edge = arguments.period, arguments.first_edge
    event_start, event_end = arguments.event
    reference_start, reference_end = arguments.reference
    if not reference_start < reference_end <= event_start < event_end < arguments.count:
        raise MeasureError("give a reference stretch before the event, and an event inside the record")
    bits = read_bits(arguments.bits, edge, period, threshold_of(arguments), arguments.count)
    printed = []

    # bitstream before, during and after
    reference = bits[reference_start:reference_end]
    spread = np.abs(window_means(reference, arguments.window) - arguments.ideal).max()
    if spread > arguments.tolerance:
        raise MeasureError(f"the {arguments.window}-bit means of the reference stretch stray {spread:.3f} from the input, "
                           f"beyond the tolerance of {arguments.tolerance}")
    if arguments.stopped and np.ptp(bits[event_start:event_end]) != 0:
        raise MeasureError("BS changed while the clock was stopped")
    printed += [("mean_reference", reference.mean()), ("mean_spread_reference", spread),
                ("mean_event", bits[event_start:event_end].mean()), ("tolerance", arguments.tolerance),
                ("mean_recovery_cycles", mean_recovery(bits, event_end, arguments.ideal, arguments.window,
                                                       arguments.tolerance, arguments.hold)),
                ("mean_final", bits[-arguments.hold:].mean())]

    # integrators' normal swing, end state and recovery
    _, data = columns.read(arguments.integrators, 5)
    time = data[:, 0]
    nodes = {"o1p": data[:, 1], "o1n": data[:, 2], "o2p": data[:, 3], "o2n": data[:, 4]}
    differences = {"v1": nodes["o1p"] - nodes["o1n"], "v2": nodes["o2p"] - nodes["o2n"]}
    start, end = edge + event_start * period, edge + event_end * period
    last = end - period / 2
    event = (time >= start) & (time <= end)
    recovered = []
    for name, signal in differences.items():
        low, high, normal_low, normal_high = swing_band(time, signal, edge + reference_start * period,
                                                        edge + reference_end * period, arguments.margin)
        cycles = swing_recovery(time, signal, (low, high), end, period, arguments.hold)
        recovered.append(cycles)
        drift = (value_at(time, signal, last) - value_at(time, signal, last - arguments.drift_span)) / arguments.drift_span
        printed += [(f"{name}_normal_low_mv", 1e3 * normal_low), (f"{name}_normal_high_mv", 1e3 * normal_high),
                    (f"{name}_event_low_mv", 1e3 * signal[event].min()), (f"{name}_event_high_mv", 1e3 * signal[event].max()),
                    (f"{name}_end_mv", 1e3 * value_at(time, signal, last)), (f"{name}_end_drift_mv_per_us", 1e-3 * drift),
                    (f"{name}_recovery_cycles", cycles)]
    for name, signal in nodes.items():
        printed += [(f"{name}_event_low_v", signal[event].min()), (f"{name}_event_high_v", signal[event].max()),
                    (f"{name}_end_v", value_at(time, signal, last))]
    printed.append(("swing_recovery_cycles", max(recovered)))
    return printed


def range_change(arguments):
    period, edge, switch = arguments.period, arguments.first_edge, arguments.switch
    reference_start, reference_end = arguments.reference
    if not reference_start < reference_end <= switch < arguments.count:
        raise MeasureError("give a reference stretch before the switch, and the switch inside the record")
    bits = read_bits(arguments.bits, edge, period, threshold_of(arguments), arguments.count)
    reference = bits[reference_start:reference_end]
    spread = np.abs(window_means(reference, arguments.window) - arguments.ideal_before).max()
    if spread > arguments.tolerance:
        raise MeasureError(f"the {arguments.window}-bit means before the switch stray {spread:.3f} from the input, "
                           f"beyond the tolerance of {arguments.tolerance}")
    printed = [("mean_before", reference.mean()), ("mean_spread_before", spread),
               ("mean_after", bits[-arguments.final:].mean()),
               ("tolerance", arguments.tolerance),
               ("mean_recovery_cycles", mean_recovery(bits, switch, arguments.ideal_after, arguments.window,
                                                      arguments.tolerance, arguments.hold))]

    # bias nodes, each cycle's mean against the final cycles' mean
    _, data = columns.read(arguments.bias)
    names = arguments.names.split(",")
    if data.shape[1] < 1 + len(names):
        raise MeasureError(f"{arguments.bias}: fewer columns than the {len(names)} names")
    for column, name in enumerate(names, 1):
        means = cycle_means(data[:, 0], data[:, column], edge, period, arguments.count)
        tail = means[-arguments.final:]
        final = tail.mean()
        half = len(tail) // 2
        if abs(tail[:half].mean() - tail[half:].mean()) > arguments.band / 4:
            raise MeasureError(f"{name} is still moving at the end of the run")
        settled = back_from(np.abs(means[switch:] - final) <= arguments.band, arguments.final, name)
        printed += [(f"{name}_before_v", means[reference_start:reference_end].mean()), (f"{name}_after_v", final),
                    (f"{name}_settle_cycles", settled), (f"{name}_settle_us", 1e6 * settled * period)]
    printed.append(("band_mv", 1e3 * arguments.band))
    return printed


def supply_tone(arguments):
    period, edge, skip, count = arguments.period, arguments.first_edge, arguments.skip, arguments.count
    bits = read_bits(arguments.bits, edge, period, threshold_of(arguments), skip + count)[skip:]
    start, end = edge + skip * period, edge + (skip + count) * period

    # biases steady over the record, in means that hold whole periods of the supply tone
    names, data = columns.read(arguments.bias)
    if data.shape[1] < 2:
        raise MeasureError(f"{arguments.bias}: no bias column beside the time")
    names = names[1:] if len(names) == data.shape[1] else [f"column {index}" for index in range(2, data.shape[1] + 1)]
    moved = bitstream.steady(data[:, 0], dict(zip(names, data[:, 1:].T)), start, end, arguments.bias_span * period,
                             arguments.bias_tolerance)
    if moved:
        raise MeasureError(f"{arguments.bias}: biases not steady over the record: " + ", ".join(moved))

    printed = [("sqndr_db", spectrum.sqndr_db(bits, arguments.bin, arguments.band_bins)),
               ("mean_fs", float(np.mean(bits)))]
    found = spurs(bits, arguments.bin, arguments.band_bins)
    printed += [(name, value) for name, value in found.items()]
    bin_hz = 1 / (count * period)
    printed.append(("spur_khz", found["spur_bin"] * bin_hz / 1e3))

    _, supply = columns.read(arguments.supply, 2)
    ripple = tone_amplitude(supply[:, 0], supply[:, 1], start, end, arguments.supply_frequency)
    printed.append(("ripple_mv", 1e3 * ripple))

    # the spur that psrr's held-code difference predicts
    if arguments.held:
        ratio = held_ratio(arguments.held, arguments.supply_frequency)
        most, least = folded_lines(bits, edge, period, skip, arguments.supply_frequency)
        scale = ratio * ripple / (2 * arguments.fullscale)
        in_band = range(2, arguments.band_bins + 1)
        strongest = max(in_band, key=lambda index: most[index])
        printed += [("held_db", -20 * np.log10(ratio)),
                    ("carrier_at_spur", most[found["spur_bin"]]),
                    ("predicted_spur_dbfs", 20 * np.log10(max(scale * most[found["spur_bin"]], 1e-15))),
                    ("predicted_spur_least_dbfs", 20 * np.log10(max(scale * least[found["spur_bin"]], 1e-15))),
                    ("predicted_max_bin", strongest),
                    ("predicted_max_dbfs", 20 * np.log10(max(scale * most[strongest], 1e-15)))]
    return printed


def run(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.running")
    commands = parser.add_subparsers(dest="command", required=True)
    benches = {}
    for name, about in (("recover", "recovery of the bitstream mean and the integrators after an event"),
                        ("range", "settling of the load biases and the bitstream mean after RANGE changes"),
                        ("supply", "SQNDR, harmonics and spurs with a tone on the supply")):
        bench = commands.add_parser(name, help=about)
        bench.add_argument("--period", type=float, required=True)
        bench.add_argument("--first-edge", type=float, required=True)
        bench.add_argument("--threshold", type=float)
        benches[name] = bench
    for name in ("recover", "range"):
        bench = benches[name]
        bench.add_argument("--count", type=int, required=True, help="bits read from the first edge")
        bench.add_argument("--reference", type=int, nargs=2, required=True, metavar=("FROM", "TO"),
                           help="cycles of normal running before the event")
        bench.add_argument("--window", type=int, default=32, help="bits in each running mean")
        bench.add_argument("--tolerance", type=float, required=True, help="of the running mean, in full scale")
        bench.add_argument("--hold", type=int, default=64, help="cycles that a recovery must last in the record")

    recovery = benches["recover"]
    recovery.add_argument("--event", type=int, nargs=2, required=True, metavar=("FROM", "TO"),
                          help="cycle of the event's start and the first cycle after it")
    recovery.add_argument("--ideal", type=float, required=True, help="input as a share of full scale")
    recovery.add_argument("--margin", type=float, required=True, help="widening of the normal swing, a share of it")
    recovery.add_argument("--drift-span", type=float, default=1e-6, help="seconds over which the end drift is taken")
    recovery.add_argument("--stopped", action="store_true", help="the event is a stopped clock, so BS must not change")
    recovery.add_argument("bits")
    recovery.add_argument("integrators", help="time, o1p, o1n, o2p and o2n columns")

    switching = benches["range"]
    switching.add_argument("--switch", type=int, required=True, help="cycle in which RANGE changes")
    switching.add_argument("--ideal-before", type=float, required=True)
    switching.add_argument("--ideal-after", type=float, required=True)
    switching.add_argument("--band", type=float, required=True, help="volts about each bias's final value")
    switching.add_argument("--final", type=int, default=64, help="last cycles taken as the final value")
    switching.add_argument("--names", required=True, help="names of the bias columns, in order, with commas between them")
    switching.add_argument("bits")
    switching.add_argument("bias")

    supplied = benches["supply"]
    supplied.add_argument("--skip", type=int, required=True)
    supplied.add_argument("--count", type=int, required=True)
    supplied.add_argument("--bin", type=int, required=True)
    supplied.add_argument("--band-bins", type=int, required=True)
    supplied.add_argument("--supply-frequency", type=float, required=True)
    supplied.add_argument("--fullscale", type=float, required=True, help="differential peak of a 0 dBFS sine, volts")
    supplied.add_argument("--bias", required=True)
    supplied.add_argument("--bias-tolerance", type=float, required=True, help="volts")
    supplied.add_argument("--bias-span", type=int, required=True, help="cycles averaged at each end of the record")
    supplied.add_argument("--held", help="psrr's held-code record: frequency, input transfer, held-code difference")
    supplied.add_argument("bits")
    supplied.add_argument("supply")

    arguments = parser.parse_args(argv)
    if arguments.command == "recover":
        printed = recover(arguments)
    elif arguments.command == "range":
        printed = range_change(arguments)
    else:
        printed = supply_tone(arguments)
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
