import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model.__main__ import run_model

NOMINAL = Path(__file__).parent.parent / "model" / "nominal.params"
CYCLES = 2048


def parameters(tmp_path, name="loop.params", **changes):
    text = NOMINAL.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^{key} \S+$", f"{key} {value}", text)
        assert count == 1, key
    path = tmp_path / name
    path.write_text(text)
    return path


def mean(tmp_path, params, dc, name="run"):
    return float(np.mean(run_model(tmp_path, params, CYCLES, name, dc=dc)[256:]))


@pytest.mark.parametrize("level", [0.5, -0.25])
def test_dc_input_gives_the_ideal_mean(tmp_path, level):
    # full scale is ID1 / Gm1 = 0.3 V
    assert mean(tmp_path, NOMINAL, level * 0.3) == pytest.approx(level, abs=2 / (CYCLES - 256))


def test_doubled_dac_current_halves_the_mean(tmp_path):
    doubled = parameters(tmp_path, d1="-15e-6", d2="-6e-6")
    single = mean(tmp_path, NOMINAL, 0.12, "single")
    double = mean(tmp_path, doubled, 0.12, "double")
    assert single == pytest.approx(0.4, abs=0.005)
    assert double == pytest.approx(single / 2, abs=0.005)


def test_flipped_comparator_saturates_the_loop(tmp_path):
    flipped = parameters(tmp_path, cmp_sign="-1")
    assert abs(mean(tmp_path, flipped, 0.03)) > 0.99


def test_seeded_noise_repeats_and_moves_the_bits(tmp_path):
    noisy = parameters(tmp_path, noise_density="1e-6", chain_white="1e-6", chain_flicker="1e-3")
    first = run_model(tmp_path, noisy, 512, "first", dc=0.03)
    again = run_model(tmp_path, noisy, 512, "again", dc=0.03)
    quiet = run_model(tmp_path, NOMINAL, 512, "quiet", dc=0.03)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, quiet)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in NOMINAL.read_text().splitlines() if not line.startswith("go1 ")))
    with pytest.raises(MeasureError):
        run_model(tmp_path, path, 64, "short")


@pytest.mark.parametrize("line", ["g1 twenty", "g1", "gain 25e-6"])
def test_garbled_parameter_fails(tmp_path, line):
    path = tmp_path / "garbled.params"
    path.write_text(NOMINAL.read_text().replace("g1 25e-6", line))
    with pytest.raises(MeasureError):
        run_model(tmp_path, path, 64, "garbled")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_model(tmp_path, tmp_path / "none.params", 64, "none")


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")
