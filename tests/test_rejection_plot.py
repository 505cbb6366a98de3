import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).parent.parent


def record(path, frequency, input_gain, supply_gain):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([frequency, input_gain, supply_gain]), header="frequency hin hsup",
               comments="")


def plot(*words):
    done = subprocess.run([sys.executable, "-m", "measure.rejection_plot", *map(str, words)], capture_output=True,
                          text=True, cwd=ROOT)
    return done.returncode, done.stdout


def test_worst_record_of_each_corner_in_both_orders(tmp_path):
    frequency = np.logspace(0, 7, 71)
    hin = 1e3 / (1 + 1j * frequency / 1e3)
    record(tmp_path / "a/s1/psrr_0_0.txt", frequency, np.abs(hin), np.full_like(frequency, 1e-3))
    record(tmp_path / "a/s2/psrr_0_1.txt", frequency, np.abs(hin), np.full_like(frequency, 1e-2))
    for names in (("a", "b"), ("b", "a")):
        code, text = plot("--fmax", 1e7, *(f"{name}={tmp_path / 'a'}" for name in names), tmp_path / "p.png")
        assert code == 0 and (tmp_path / "p.png").stat().st_size > 1000
        lines = dict(line.split(" = ") for line in text.splitlines())
        # at 10 MHz the input gain is 0.1, so the 1e-2 record reads 20 dB
        assert abs(float(lines[f"{names[0]}_psrr_min_db"]) - 20.0) < 0.01
        assert lines[f"{names[1]}_worst_record"] == "s2/psrr_0_1.txt"


def test_missing_or_garbled_records_fail(tmp_path):
    assert plot("--fmax", 1e7, f"a={tmp_path}", tmp_path / "p.png")[0] != 0
    (tmp_path / "psrr_0_0.txt").write_text("frequency hin hsup\n1 2 x\n")
    assert plot("--fmax", 1e7, f"a={tmp_path}", tmp_path / "p.png")[0] != 0
    assert plot("--fmax", 1e7, str(tmp_path), tmp_path / "p.png")[0] != 0


def test_a_folder_pattern_takes_the_folders_that_match(tmp_path):
    frequency = np.logspace(0, 7, 71)
    hin = 1e3 / (1 + 1j * frequency / 1e3)
    record(tmp_path / "tt_sample_1/psrr_0_0.txt", frequency, np.abs(hin), np.full_like(frequency, 1e-3))
    record(tmp_path / "tt_sample_2/psrr_0_0.txt", frequency, np.abs(hin), np.full_like(frequency, 1e-2))
    record(tmp_path / "ff_sample_1/psrr_0_0.txt", frequency, np.abs(hin), np.full_like(frequency, 1e-1))
    code, text = plot("--fmax", 1e7, f"tt={tmp_path}/tt_sample_*", f"ff={tmp_path}/ff_sample_*", tmp_path / "p.png")
    assert code == 0
    lines = dict(line.split(" = ") for line in text.splitlines())
    assert abs(float(lines["tt_psrr_min_db"]) - 20.0) < 0.01
    assert abs(float(lines["ff_psrr_min_db"]) - 0.0) < 0.01
    assert lines["tt_worst_record"] == "tt_sample_2/psrr_0_0.txt"
    assert plot("--fmax", 1e7, f"tt={tmp_path}/none_*", tmp_path / "p.png")[0] != 0
