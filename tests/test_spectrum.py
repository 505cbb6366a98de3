import numpy as np
import pytest

from measure import MeasureError, spectrum
from tests import ideal


def record(third, periods=4, points=128, closed=False):
    time = np.arange(periods * points + closed) / (points * 33e3)
    phase = 2 * np.pi * 33e3 * time
    return time, 7.5e-6 * (np.sin(phase) + third * np.sin(3 * phase))


def test_thd_of_a_known_third_harmonic():
    assert spectrum.thd_db(*record(1e-3), 33e3) == pytest.approx(-60.0, abs=0.01)


def test_thd_sees_a_doubled_harmonic():
    assert spectrum.thd_db(*record(2e-3), 33e3) == pytest.approx(-53.98, abs=0.01)


def test_thd_accepts_a_record_closed_on_its_first_sample():
    assert spectrum.thd_db(*record(1e-3, closed=True), 33e3) == pytest.approx(-60.0, abs=0.01)


def test_thd_refuses_a_part_period():
    time, signal = record(1e-3)
    with pytest.raises(MeasureError):
        spectrum.thd_db(time[:-40], signal[:-40], 33e3)


def test_thd_refuses_an_uneven_step():
    time, signal = record(1e-3)
    time = time.copy()
    time[10] += 0.3 * (time[1] - time[0])
    with pytest.raises(MeasureError):
        spectrum.thd_db(time, signal, 33e3)


def test_sqndr_of_an_ideal_loop_with_offset_needs_the_hann_window():
    bits = ideal.bitstream(ideal.tone(2048, 2, 0.5, offset=0.02, settle=128))[128:]
    hann = spectrum.sqndr_db(bits, 2, 8)
    rectangular = spectrum.sqndr_db(bits, 2, 8, window="rect")
    assert hann > 70
    assert rectangular < 55


def test_sqndr_falls_with_a_doubled_quantiser_error():
    clean = ideal.bitstream(ideal.tone(2048, 2, 0.5, settle=128))[128:]
    noisy = clean.copy()
    rng = np.random.default_rng(7)
    noisy[rng.choice(2048, 20, replace=False)] *= -1
    assert spectrum.sqndr_db(noisy, 2, 8) < spectrum.sqndr_db(clean, 2, 8) - 6


def test_sqndr_of_an_inverted_bitstream_is_unchanged_but_its_tone_bin_matters():
    bits = ideal.bitstream(ideal.tone(2048, 2, 0.5, settle=128))[128:]
    assert spectrum.sqndr_db(-bits, 2, 8) == pytest.approx(spectrum.sqndr_db(bits, 2, 8))
    assert spectrum.sqndr_db(bits, 5, 8) < 10


def test_sqndr_refuses_a_tone_at_the_band_edge():
    with pytest.raises(MeasureError):
        spectrum.sqndr_db(np.ones(2048), 8, 8)


def test_sqndr_with_blackman_harris_reads_a_known_noise():
    # a tone of amplitude 0.5 in bin 13 over white noise of rms 1e-3: signal 0.125, in-band noise
    # 1e-6 * (band bins - lobe bins) / (count / 2), 8192 points
    count, band = 8192, 256
    rng = np.random.default_rng(7)
    time = np.arange(count)
    signal = 0.5 * np.sin(2 * np.pi * 13 * time / count) + 1e-3 * rng.standard_normal(count)
    expected = 10 * np.log10(0.125 / (1e-6 * (band + 1 - 4 - 9) / (count / 2)))
    assert spectrum.sqndr_db(signal, 13, band, window="blackman-harris") == pytest.approx(expected, abs=0.5)
    assert spectrum.sqndr_db(signal, 13, band, window="blackman-harris") == pytest.approx(
        spectrum.sqndr_db(signal, 13, band), abs=0.5)


def test_sqndr_refuses_an_unknown_window_or_a_tone_inside_the_dc_lobe():
    with pytest.raises(MeasureError):
        spectrum.sqndr_db(np.ones(2048), 4, 64, window="kaiser")
    with pytest.raises(MeasureError):
        spectrum.sqndr_db(np.ones(2048), 6, 64, window="blackman-harris")
