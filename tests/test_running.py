import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, running

PERIOD = 39.0625e-9
EDGE = 5.25e-9


def pattern(count, phase=0):
    """The bits of a DC input of half full scale: three ones and a minus one."""
    return np.array([1, 1, 1, -1] * (count // 4 + 2))[phase:phase + count].astype(float)


def test_mean_recovery_counts_the_cycles_with_wrong_bits():
    bits = pattern(500)
    bits[200:300] = 1
    bits[300:310] = -1
    assert running.mean_recovery(bits, 300, 0.5, 32, 0.01, 64) == 10


def test_mean_recovery_is_zero_when_the_bits_are_right_at_once():
    bits = pattern(400)
    bits[200:300] = 1
    assert running.mean_recovery(bits, 300, 0.5, 32, 0.01, 64) == 0


def test_mean_recovery_needs_record_after_it():
    bits = pattern(400)
    bits[300:370] = -1
    with pytest.raises(MeasureError):
        running.mean_recovery(bits, 300, 0.5, 32, 0.01, 64)


def test_swing_recovery_after_an_excursion():
    time = np.arange(0, 400 * PERIOD, 0.5e-9)
    signal = np.sin(2 * np.pi * time / (8 * PERIOD))
    end = 100 * PERIOD
    signal[(time >= end) & (time < end + 5 * PERIOD)] = 2.0
    band = running.swing_band(time, signal, 10 * PERIOD, 90 * PERIOD, 0.2)[:2]
    assert band == pytest.approx((-1.4, 1.4), abs=1e-3)
    assert running.swing_recovery(time, signal, band, end, PERIOD, 64) == pytest.approx(5, abs=0.02)


def test_swing_that_never_returns_is_an_error():
    time = np.arange(0, 200 * PERIOD, 0.5e-9)
    signal = np.where(time < 100 * PERIOD, 0.0, 1.0)
    with pytest.raises(MeasureError):
        running.swing_recovery(time, signal, (-0.1, 0.1), 100 * PERIOD, PERIOD, 64)


def test_cycle_means_leave_out_a_ripple_of_the_clock():
    time = np.arange(0, 40 * PERIOD, 0.5e-9)
    level = 0.3 + np.where(time > EDGE + 20 * PERIOD, 0.01, 0.0) + 0.05 * np.sin(2 * np.pi * (time - EDGE) / PERIOD)
    means = running.cycle_means(time, level, EDGE, PERIOD, 38)
    assert means[:20] == pytest.approx(0.3, abs=2e-5)
    assert means[21:] == pytest.approx(0.31, abs=2e-5)


def test_spurs_beside_the_tone_are_read_with_its_lobe_removed():
    index = np.arange(2048)
    record = (0.5 * np.sin(2 * np.pi * 3 * index / 2048) + 1e-3 * np.cos(2 * np.pi * 4 * index / 2048 + 0.3)
              + 3e-4 * np.sin(2 * np.pi * 6 * index / 2048) + 2e-4 * np.cos(2 * np.pi * 9 * index / 2048))
    assert running.line_amplitudes(record)[4] > 0.2
    found = running.spurs(record, 3, 8)
    assert found["spur_bin"] == 4
    assert found["spur_dbfs"] == pytest.approx(-60.0, abs=0.01)
    assert found["tone_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert found["spur_dbc"] == pytest.approx(-53.98, abs=0.01)
    assert found["hd2_dbc"] == pytest.approx(20 * np.log10(3e-4 / 0.5), abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(20 * np.log10(2e-4 / 0.5), abs=0.01)


def test_supply_ripple_amplitude_over_whole_periods():
    time = np.arange(0, 2200 * PERIOD, 0.5e-9)
    supply = 1.2 + 0.01 * np.sin(2 * np.pi * 12.75e6 * time + 0.4)
    start = EDGE + 128 * PERIOD
    assert running.tone_amplitude(time, supply, start, start + 2048 * PERIOD, 12.75e6) == pytest.approx(0.01, rel=1e-3)
    with pytest.raises(MeasureError):
        running.tone_amplitude(time, supply, start, start + 2000 * PERIOD, 12.75e6)


def test_held_ratio_is_interpolated_inside_the_record_only(tmp_path):
    path = tmp_path / "held_0.txt"
    np.savetxt(path, [[12.7e6, 0.04, 8e-4], [12.8e6, 0.04, 1e-3]], header="frequency hin_run held_run", comments="")
    assert running.held_ratio(path, 12.75e6) == pytest.approx(0.0225)
    with pytest.raises(MeasureError):
        running.held_ratio(path, 10e6)


def test_alternating_bits_fold_a_tone_near_half_the_clock():
    frequency = 0.5 / PERIOD - 50e3
    bits = (-1.0) ** np.arange(2048)
    most, least = running.folded_lines(bits, EDGE, PERIOD, 128, frequency)
    assert most[4] == pytest.approx(np.sinc(frequency * PERIOD), rel=1e-6)
    assert least[4] == pytest.approx(np.sinc(frequency * PERIOD), rel=1e-6)
    assert most[2] < 1e-9


def test_recover_command_on_a_held_clock(tmp_path):
    count, stop, restart = 400, 192, 260
    bits = pattern(count)
    bits[stop:restart] = bits[stop]
    time = np.arange(0, EDGE + count * PERIOD, 0.5e-9)
    cycle = np.clip(((time - EDGE) // PERIOD).astype(int), 0, count - 1)
    level = np.where(bits[cycle] > 0, 1.2, 0.0)
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, level]), header="time v(bs)", comments="")
    swing = 0.05 * np.sin(2 * np.pi * time / (4 * PERIOD))
    stopped = (time > EDGE + stop * PERIOD) & (time < EDGE + restart * PERIOD)
    swing[stopped] = 0.4
    nodes = np.column_stack([time, 0.6 + swing, 0.6 - swing, 0.65 + swing, 0.65 - swing])
    np.savetxt(tmp_path / "integrators.txt", nodes, header="time o1p o1n o2p o2n", comments="")
    done = subprocess.run([sys.executable, "-m", "measure.running", "recover", "--period", str(PERIOD),
                           "--first-edge", str(EDGE), "--count", str(count), "--reference", "64", "192",
                           "--event", str(stop), str(restart), "--stopped", "--ideal", "0.5", "--tolerance", "0.1",
                           "--margin", "0.2", "--threshold", "0.6", tmp_path / "bits.txt", tmp_path / "integrators.txt"],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 0, done.stderr
    values = {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}
    assert values["mean_recovery_cycles"] == 0
    assert values["v1_end_mv"] == pytest.approx(800, abs=0.1)
    assert values["swing_recovery_cycles"] == pytest.approx(0, abs=0.02)


def test_recover_command_refuses_a_missing_record(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.running", "recover", "--period", str(PERIOD),
                           "--first-edge", str(EDGE), "--count", "400", "--reference", "64", "192", "--event", "192", "292",
                           "--ideal", "0.5", "--tolerance", "0.1", "--margin", "0.2", "--threshold", "0.6",
                           tmp_path / "bits.txt", tmp_path / "integrators.txt"],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_range_command_times_a_bias_step(tmp_path):
    count, switch = 512, 192
    quarter = np.array([1, -1, 1, 1, 1, -1, 1, -1] * (count // 8), dtype=float)
    bits = np.where(np.arange(count) < switch, quarter, pattern(count))
    time = np.arange(0, EDGE + count * PERIOD + 10e-9, 0.5e-9)
    cycle = np.clip(((time - EDGE) // PERIOD).astype(int), 0, count - 1)
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, np.where(bits[cycle] > 0, 1.2, 0.0)]),
               header="time v(bs)", comments="")
    after = np.clip(time - (EDGE + switch * PERIOD), 0, None)
    vbl = np.where(after > 0, 1.2, 0.366)
    vbla = 0.366 - 0.016 * np.exp(-after / 1e-6) * (after > 0)
    np.savetxt(tmp_path / "bias.txt", np.column_stack([time, vbl, vbla]), header="time vbl vbla", comments="")
    done = subprocess.run([sys.executable, "-m", "measure.running", "range", "--period", str(PERIOD),
                           "--first-edge", str(EDGE), "--count", str(count), "--reference", "64", "192",
                           "--switch", str(switch), "--ideal-before", "0.25", "--ideal-after", "0.5",
                           "--tolerance", "0.1", "--band", "1e-3", "--names", "vbl,vbla", "--threshold", "0.6",
                           tmp_path / "bits.txt", tmp_path / "bias.txt"],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 0, done.stderr
    values = {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}
    assert values["mean_before"] == 0.25
    assert values["vbl_settle_cycles"] == 1
    assert values["vbla_settle_us"] == pytest.approx(1e6 * np.log(16) * 1e-6, abs=0.04)
