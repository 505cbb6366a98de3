import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "kit_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(folder, boxes, name="case.gds", cell="top"):
    """Boxes as (layer, x1, y1, x2, y2) in um, written as a GDS of one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = folder / name
    layout.write(str(path))
    return path


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return result.returncode, figures


def tie(x, y):
    """A 1 um P+ tap with its pSD, lower left corner at x, y."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


# wide-metal spacing

def wide_pair(layer, width, space, run, length=20.0):
    """A line of the given width and a 0.3 um neighbour above it over run um."""
    return [(layer, 0, 0, length, width), (layer, 0, width + space, run, width + space + 0.3)]


@pytest.mark.parametrize("space, violations", [(0.238, "1"), (0.242, "0")])
def test_metal2_wide_space(tmp_path, space, violations):
    code, figures = run(draw(tmp_path, wide_pair(METAL2, 0.5, space, 5.0)))
    assert figures["m2_e_violations"] == violations
    assert float(figures["m2_e_least_um"]) == pytest.approx(space, abs=1e-4)
    assert code == (1 if violations == "1" else 0)


@pytest.mark.parametrize("run_um, violations", [(0.99, "0"), (1.0, "0"), (1.01, "1")])
def test_metal2_parallel_run(tmp_path, run_um, violations):
    code, figures = run(draw(tmp_path, wide_pair(METAL2, 0.5, 0.23, run_um)))
    assert figures["m2_e_violations"] == violations


@pytest.mark.parametrize("width, violations", [(0.38, "0"), (0.39, "0"), (0.40, "1")])
def test_metal2_width_threshold(tmp_path, width, violations):
    code, figures = run(draw(tmp_path, wide_pair(METAL2, width, 0.23, 5.0)))
    assert figures["m2_e_violations"] == violations


@pytest.mark.parametrize("space, violations", [(0.218, "1"), (0.222, "0")])
def test_metal1_wide_space(tmp_path, space, violations):
    code, figures = run(draw(tmp_path, wide_pair(METAL1, 0.31, space, 5.0)))
    assert figures["m1_e_violations"] == violations


def test_metal1_narrow_line_has_no_wide_rule(tmp_path):
    code, figures = run(draw(tmp_path, wide_pair(METAL1, 0.29, 0.2, 5.0)))
    assert figures["m1_e_violations"] == "0"
    assert code == 0


@pytest.mark.parametrize("space, run_um, width, violations", [
    (0.59, 12.0, 11.0, "1"),
    (0.61, 12.0, 11.0, "0"),
    (0.5, 9.99, 11.0, "0"),
    (0.5, 10.01, 11.0, "1"),
    (0.5, 12.0, 9.99, "0"),
])
def test_metal3_very_wide_space(tmp_path, space, run_um, width, violations):
    code, figures = run(draw(tmp_path, wide_pair(METAL3, width, space, run_um)))
    assert figures["m3_f_violations"] == violations
    assert figures["m3_e_violations"] == "0"


def test_metal5_uses_the_metal2_numbers(tmp_path):
    code, figures = run(draw(tmp_path, wide_pair(METAL5, 0.5, 0.238, 5.0)))
    assert figures["m5_e_violations"] == "1"
    assert figures["m2_e_violations"] == "0"


@pytest.mark.parametrize("space, run_um, width, violations", [
    (4.99, 60.0, 6.0, "1"),
    (5.01, 60.0, 6.0, "0"),
    (4.0, 49.99, 6.0, "0"),
    (4.0, 50.01, 6.0, "1"),
    (4.0, 60.0, 4.99, "0"),
])
def test_topmetal2_wide_space(tmp_path, space, run_um, width, violations):
    boxes = [(TOPMETAL2, 0, 0, 80, width), (TOPMETAL2, 0, width + space, run_um, width + space + 2)]
    code, figures = run(draw(tmp_path, boxes))
    assert figures["tm2_br_violations"] == violations


def test_topmetal2_inside_inductor_is_left_out(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 80, 6), (TOPMETAL2, 0, 10, 60, 12), (IND, -1, -1, 81, 13)]
    code, figures = run(draw(tmp_path, boxes))
    assert figures["tm2_br_violations"] == "0"


def test_two_wide_lines_count_once(tmp_path):
    boxes = [(METAL2, 0, 0, 5, 0.5), (METAL2, 0, 0.73, 5, 1.23)]
    code, figures = run(draw(tmp_path, boxes))
    assert figures["m2_e_violations"] == "1"


# latch-up

@pytest.mark.parametrize("gap, violations", [(19.99, "0"), (20.01, "1")])
def test_nplus_distance_to_tie(tmp_path, gap, violations):
    boxes = [(ACTIV, 0, 0, 1, 1)] + tie(gap, 0)
    code, figures = run(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == violations
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(gap, abs=2e-3)
    assert code == (1 if violations == "1" else 0)


@pytest.mark.parametrize("offset, violations", [(14.135, "0"), (14.150, "1")])
def test_nplus_distance_to_tie_diagonal(tmp_path, offset, violations):
    boxes = [(ACTIV, 0, 0, 1, 1)] + tie(offset, offset)
    code, figures = run(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == violations
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(offset * math.sqrt(2), abs=3e-3)


def test_every_part_of_a_long_nplus_area(tmp_path):
    boxes = [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0)
    code, figures = run(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == "1"
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(31.0, abs=2e-3)


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)] + tie(40, 0)
    code, figures = run(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == "0"
    assert code == 0


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1), (NWELL, 4, -2, 8, 3)] + tie(5, 0)
    code, figures = run(draw(tmp_path, boxes))
    assert figures["lu_b_violations"] == "1"
    assert figures["lu_b_farthest_um"] == "inf"


# files that can't be judged

def test_missing_file(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code == 2
    assert not figures


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, figures = run(path)
    assert code == 2
    assert not figures


def test_empty_cell(tmp_path):
    code, figures = run(draw(tmp_path, []))
    assert code == 2


def test_file_without_cells(tmp_path):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    code, figures = run(path)
    assert code == 2


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path, wide_pair(METAL2, 0.5, 0.3, 5.0))
    assert run(path, "--top", "top")[0] == 0
    code, figures = run(path, "--top", "other")
    assert code == 2
