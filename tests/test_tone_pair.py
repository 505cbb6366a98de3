import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests import ideal

ROOT = Path(__file__).parent.parent


def draw(record, png):
    done = subprocess.run([sys.executable, "-m", "measure.tone_pair", "--period", "39.0625e-9", "--skip", "128",
                           "--bin", "2", "--band-bins", "8", str(record), str(png)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout


def test_both_spectra_with_their_harmonics(tmp_path):
    phase = 2 * np.pi * 2 * np.arange(2176) / 2048
    clean = ideal.bitstream(0.5 * np.sin(phase))
    bent = ideal.bitstream(0.5 * np.sin(phase) + 0.01 * np.cos(2 * phase))
    record = tmp_path / "tone_bits.txt"
    np.savetxt(record, np.column_stack([bent, clean]), fmt="%d")
    code, text = draw(record, tmp_path / "pair.png")
    assert code == 0 and (tmp_path / "pair.png").stat().st_size > 1000
    figures = {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}
    assert figures["transistors_hd2_dbc"] == pytest.approx(20 * np.log10(0.01 / 0.5), abs=1.5)
    assert figures["model_hd2_dbc"] < figures["transistors_hd2_dbc"] - 20


def test_a_record_that_is_not_two_bit_columns_fails(tmp_path):
    record = tmp_path / "tone_bits.txt"
    np.savetxt(record, np.column_stack([np.ones(2176), np.full(2176, 0.5)]))
    assert draw(record, tmp_path / "pair.png")[0] != 0
