import numpy as np
import pytest

from measure import MeasureError, bitstream


def waveform(bits, period=39.0625e-9, first_edge=5e-9, delay=3e-9, vdd=1.2):
    """BS as a piecewise-linear wave that changes delay after each rising clock edge."""
    time, level = [0.0], [vdd if bits[0] > 0 else 0.0]
    for index, bit in enumerate(bits):
        edge = first_edge + index * period + delay
        time += [edge, edge + 0.2e-9]
        level += [level[-1], vdd if bit > 0 else 0.0]
    time.append(first_edge + len(bits) * period + delay)
    level.append(level[-1])
    return np.array(time), np.array(level)


def test_bits_are_read_from_each_cycle():
    bits = np.array([1, -1, -1, 1, 1, 1, -1, 1])
    time, level = waveform(bits)
    assert list(bitstream.sample(time, level, 5e-9, 39.0625e-9, 0.6, 8)) == list(bits)


def test_a_bit_read_on_the_wrong_edge_phase_shows():
    bits = np.array([1, -1, 1, -1, 1, -1, 1, -1])
    time, level = waveform(bits)
    shifted = bitstream.sample(time, level, 5e-9 + 39.0625e-9 / 2, 39.0625e-9, 0.6, 7)
    assert list(shifted) != list(bits[:7])


def test_a_run_shorter_than_the_bits_asked_is_an_error():
    time, level = waveform(np.ones(8))
    with pytest.raises(MeasureError):
        bitstream.sample(time, level, 5e-9, 39.0625e-9, 0.6, 9)


def test_a_level_between_the_rails_is_no_bit():
    time, level = waveform(np.ones(8))
    with pytest.raises(MeasureError):
        bitstream.sample(time, 0.5 + 0 * level, 5e-9, 39.0625e-9, 0.6, 4)


@pytest.mark.parametrize("ideal, expected", [(0.48, 2.0), (-0.5, 100.0)])
def test_mean_error_in_percent_of_full_scale(ideal, expected):
    bits = np.array([1] * 3 + [-1] * 1 + [1, 1, -1, 1] * 64)
    assert bitstream.mean_error_pct(bits, 4, 256, ideal)[0] == pytest.approx(expected)


def test_mean_error_needs_a_whole_window():
    with pytest.raises(MeasureError):
        bitstream.mean_error_pct(np.ones(300), 64, 256, 0.5)


def test_a_bias_that_moves_in_the_window_is_named():
    time = np.linspace(0, 1e-5, 1001)
    columns = {"vbn": 0.5 + 0 * time, "vbd": 0.6 + 1e-3 * time / 1e-5}
    assert bitstream.steady(time, columns, 2e-6, 1e-5, 1e-6, 3e-4) == ["vbd moved 0.701 mV"]


def test_clock_ripple_on_a_bias_is_not_drift():
    time = np.linspace(0, 1e-5, 10001)
    ripple = {"vbl": 0.3 + 2e-3 * np.sin(2 * np.pi * time / 39.0625e-9)}
    assert bitstream.steady(time, ripple, 2.5e-6, 2.5e-6 + 160 * 39.0625e-9, 16 * 39.0625e-9, 3e-4) == []
