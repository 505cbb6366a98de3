"""Harmonic distortion of a periodic record and in-band noise of a bitstream."""

import numpy as np

from . import MeasureError
from .columns import uniform


def thd_db(time, signal, fundamental, harmonics=9):
    """THD in dB of a record that holds an exact whole number of periods of the fundamental.

    The record is uniform in time, so the rectangular window is coherent and each harmonic falls in
    one bin. The last sample repeats the first period's start and is dropped when it closes the record.
    """
    step = uniform(time, "THD record")
    span = time[-1] - time[0]
    if np.isclose((span + step) * fundamental, round((span + step) * fundamental), atol=1e-3):
        samples = signal
    elif np.isclose(span * fundamental, round(span * fundamental), atol=1e-3):
        samples = signal[:-1]
    else:
        raise MeasureError(f"THD record spans {span * fundamental:.4f} periods, not a whole number")
    periods = round(len(samples) * step * fundamental)
    if periods < 1:
        raise MeasureError("THD record is shorter than one period")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    bins = [periods * order for order in range(1, harmonics + 1) if periods * order < len(spectrum)]
    if len(bins) < 3:
        raise MeasureError("THD record has too few samples a period to see the third harmonic")
    fundamental_power = spectrum[bins[0]] ** 2
    if fundamental_power == 0:
        raise MeasureError("THD record has no fundamental")
    distortion = sum(spectrum[index] ** 2 for index in bins[1:])
    return 10 * np.log10(max(distortion, 1e-30) / fundamental_power)


def window_shape(window, count):
    """A periodic window of count points: hann, rect or the four-term blackman-harris."""
    angle = 2 * np.pi * np.arange(count) / count
    if window == "hann":
        return 0.5 - 0.5 * np.cos(angle)
    if window == "rect":
        return np.ones(count)
    if window == "blackman-harris":
        return 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)
    raise MeasureError(f"unknown window {window}")


def sqndr_db(bits, tone_bin, band_bins, window="hann"):
    """In-band signal to noise and distortion of a +-1 bitstream with a coherent tone.

    The tone's power is taken from its bin and the bins beside it that hold the window's main lobe (one
    on each side for Hann, four for the four-term Blackman-Harris). The DC bin and the rest of DC's main
    lobe are left out; every other bin up to band_bins is noise or distortion.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    lobe = {"hann": 1, "rect": 1, "blackman-harris": 4}.get(window)
    if lobe is None:
        raise MeasureError(f"unknown window {window}")
    if not 2 * lobe <= tone_bin <= band_bins - 2 * lobe:
        raise MeasureError(f"tone bin {tone_bin} must lie inside the band clear of DC and the band edge")
    if count < 4 * band_bins:
        raise MeasureError(f"{count} bits are too few for a band of {band_bins} bins")
    power = np.abs(np.fft.rfft(bits * window_shape(window, count))) ** 2
    signal_bins = list(range(tone_bin - lobe, tone_bin + lobe + 1))
    signal = power[signal_bins].sum()
    noise = sum(power[index] for index in range(lobe, band_bins + 1) if index not in signal_bins)
    if signal == 0:
        raise MeasureError("the bitstream holds no tone in its bin")
    return 10 * np.log10(signal / max(noise, 1e-30))


def harmonic_dbc(bits, tone_bin, order, window="hann"):
    """A coherent tone's harmonic against the tone, each read in its own centre bin."""
    bits = np.asarray(bits, dtype=float)
    spectrum = np.abs(np.fft.rfft(bits * window_shape(window, len(bits))))
    if order * tone_bin >= len(spectrum) or spectrum[tone_bin] == 0:
        raise MeasureError(f"harmonic {order} of bin {tone_bin} lies beyond the record, or the tone is missing")
    return 20 * np.log10(max(spectrum[order * tone_bin], 1e-30) / spectrum[tone_bin])
