import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def measure(*words):
    done = subprocess.run([sys.executable, "-m", "measure", *map(str, words)], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)
    return done.returncode, done.stdout


def values(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def write(path, header, rows):
    np.savetxt(path, rows, header=header, comments="")
    return path


def test_ratio_of_two_sweeps_in_both_orders(tmp_path):
    vid = np.linspace(-0.3, 0.3, 41)
    a = write(tmp_path / "a.txt", "vid i", np.column_stack([vid, 25e-6 * vid + 1e-7]))
    b = write(tmp_path / "b.txt", "vid i", np.column_stack([vid / 2, 50e-6 * vid / 2]))
    code, text = measure("ratio", a, b)
    assert code == 0 and values(text)["ratio"] == pytest.approx(2.0)
    assert values(measure("ratio", b, a)[1])["ratio"] == pytest.approx(0.5)


def test_least_margin_of_two_loops_in_both_orders(tmp_path):
    frequency = np.logspace(0, 10, 201)
    s = 2j * np.pi * frequency
    paths = []
    for second in (3e6, 300e6):
        value = 1e3 / ((1 + s / 2 / np.pi / 1e4) * (1 + s / 2 / np.pi / second))
        paths.append(write(tmp_path / f"loop{second:g}.txt", "frequency tr ti",
                           np.column_stack([frequency, value.real, value.imag])))
    forward, backward = (values(measure("pm", *order)[1])["pm_deg"] for order in (paths, paths[::-1]))
    assert forward == backward == pytest.approx(values(measure("pm", paths[0])[1])["pm_deg"])
    assert forward < 60


def test_supply_rejection_takes_the_worst_frequency_in_both_orders(tmp_path):
    frequency = np.array([1e3, 1e5, 1e7, 1e8])
    rows = np.column_stack([frequency, [1.0, 1.0, 1.0, 1.0], [1e-3, 1e-2, 1e-3, 1.0]])
    path = write(tmp_path / "psrr.txt", "frequency hin hsup", rows)
    assert values(measure("psrr", "--fmax", 1e7, path)[1])["psrr_min_db"] == pytest.approx(40.0)
    rows[[0, 1], 2] = rows[[1, 0], 2]
    path = write(tmp_path / "psrr2.txt", "frequency hin hsup", rows)
    assert values(measure("psrr", "--fmax", 1e7, path)[1])["psrr_min_db"] == pytest.approx(40.0)


def test_supply_rejection_between_sweep_points_is_interpolated_at_the_limit(tmp_path):
    # 40 dB at 8 MHz and 20 dB at 12.5 MHz: 10 MHz lies at 0.5 of the way in log frequency
    frequency = np.array([1e3, 8e6, 12.5e6, 20e6])
    rows = np.column_stack([frequency, [1.0] * 4, [1e-3, 1e-2, 1e-1, 1e-1]])
    path = write(tmp_path / "psrr.txt", "frequency hin hsup", rows)
    code, text = measure("psrr", "--fmax", 1e7, path)
    assert code == 0 and values(text)["psrr_min_db"] == pytest.approx(30.0)
    short = write(tmp_path / "short.txt", "frequency hin hsup", rows[:2])
    code, text = measure("psrr", "--fmax", 1e7, short)
    assert code != 0 and "psrr_min_db" not in text


def test_held_code_difference_and_the_operating_points_of_the_row(tmp_path):
    frequency = np.array([1e3, 1e5, 1e7])
    row = write(tmp_path / "psrr_0.txt", "frequency hin hsup", np.column_stack([frequency, [1.0] * 3, [1e-3] * 3]))
    fold = np.linspace(12.4e6, 13.2e6, 9)
    held = write(tmp_path / "held_0.txt", "frequency hin held", np.column_stack([fold, [0.1] * 9, [1e-3] * 9]))
    log = tmp_path / "run.log"
    log.write_text("Note: Dynamic gmin stepping completed\npsrr: held codes\nNote: Transient op started\n")
    code, text = measure("psrr", "--fmax", 1e7, row, "--held", held, "--held-fmax", 13.2e6, "--log", log)
    assert code == 0
    assert values(text) == pytest.approx({"psrr_min_db": 60.0, "held_code_min_db": 40.0, "held_code_transient_ops": 1})
    log.write_text("Note: Transient op started\npsrr: held codes\n")
    code, text = measure("psrr", "--fmax", 1e7, row, "--log", log)
    assert code != 0 and "psrr_min_db" not in text


@pytest.mark.parametrize("case", ["garbled_row.txt", "ragged_row.txt", "empty.txt", "absent.txt"])
def test_a_missing_or_garbled_record_fails(case):
    code, text = measure("thd", "--f0", 33e3, f"thd_a_db={CASES / case}")
    assert code != 0 and "thd_a_db" not in text


def test_a_bias_that_moves_fails_the_run(tmp_path):
    time = np.linspace(0, 6e-6, 61)
    still = write(tmp_path / "still.txt", "time vbn vbd", np.column_stack([time, 0.5 + 0 * time, 0.6 + 0 * time]))
    moving = write(tmp_path / "moving.txt", "time vbn vbd", np.column_stack([time, 0.5 + 0 * time, 0.6 + 1e-4 * time / 1e-6]))
    window = ("--from", 0.6e-6, "--to", 5.6e-6, "--span", 0.6e-6, "--tolerance", 3e-4)
    assert measure("steady", *window, still)[0] == 0
    for order in ([still, moving], [moving, still]):
        assert measure("steady", *window, *order)[0] != 0
