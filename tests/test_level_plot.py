import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
HEADER = "row,where,value,unit,netlist\n"


def plot(*words):
    done = subprocess.run([sys.executable, "-m", "measure.level_plot", "--param", "level", *map(str, words)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout


def test_points_sorted_by_level_whatever_their_order(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "thd_a,tt level=1,-60,dB,schematic\nthd_a,tt level=0.5,-70,dB,schematic\n"
                      "thd_b,tt level=0.5,-80,dB,schematic\nthd_b,tt level=1,-65,dB,schematic\n")
    code, text = plot(values, "thd_a=range A", "thd_b", tmp_path / "p.png")
    assert code == 0 and (tmp_path / "p.png").stat().st_size > 1000
    assert text.splitlines() == ["thd_a level=0.5: -70", "thd_a level=1: -60",
                                 "thd_b level=0.5: -80", "thd_b level=1: -65"]


def test_missing_row_garbled_value_or_file_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "thd_a,tt level=1,-60,dB,schematic\nthd_a,tt level=0.5,-70,dB,schematic\n")
    assert plot(values, "thd_b", tmp_path / "p.png")[0] != 0
    values.write_text(HEADER + "thd_a,tt level=1,-60,dB,schematic\nthd_a,tt level=0.5,n/a,dB,schematic\n")
    assert plot(values, "thd_a", tmp_path / "p.png")[0] != 0
    values.write_text(HEADER + "thd_a,tt,-60,dB,schematic\nthd_a,tt level=0.5,-70,dB,schematic\n")
    assert plot(values, "thd_a", tmp_path / "p.png")[0] != 0
    assert plot(tmp_path / "none.csv", "thd_a", tmp_path / "p.png")[0] != 0


def test_curves_split_by_corner_and_a_second_panel(tmp_path):
    levels = tmp_path / "levels.csv"
    levels.write_text(HEADER + "thd_a,ss_cold level=1,-62,dB,extracted\nthd_a,tt level=1,-65,dB,extracted\n"
                      "thd_a,tt level=0.5,-75,dB,extracted\nthd_a,ss_cold level=0.5,-73,dB,extracted\n")
    units = tmp_path / "units.csv"
    units.write_text(HEADER + "thd_a,tt unit_ua=1,-64,dB,extracted\nthd_a,tt unit_ua=-1,-66,dB,extracted\n")
    code, text = plot("--by-corner", "--panel", units, "unit_ua", "1", "extra unit current", levels, "thd_a=A",
                      tmp_path / "p.png")
    assert code == 0 and (tmp_path / "p.png").stat().st_size > 1000
    assert text.splitlines() == ["thd_a ss_cold level=0.5: -73", "thd_a ss_cold level=1: -62",
                                 "thd_a tt level=0.5: -75", "thd_a tt level=1: -65",
                                 "thd_a tt unit_ua=-1: -66", "thd_a tt unit_ua=1: -64"]


def test_corner_with_one_point_or_panel_without_the_row_fails(tmp_path):
    levels = tmp_path / "levels.csv"
    levels.write_text(HEADER + "thd_a,ss_cold level=1,-62,dB,extracted\nthd_a,tt level=1,-65,dB,extracted\n"
                      "thd_a,tt level=0.5,-75,dB,extracted\n")
    assert plot("--by-corner", levels, "thd_a", tmp_path / "p.png")[0] != 0
    levels.write_text(HEADER + "thd_a,tt level=1,-65,dB,extracted\nthd_a,tt level=0.5,-75,dB,extracted\n")
    units = tmp_path / "units.csv"
    units.write_text(HEADER + "thd_b,tt unit_ua=1,-64,dB,extracted\nthd_b,tt unit_ua=-1,-66,dB,extracted\n")
    assert plot("--by-corner", "--panel", units, "unit_ua", "1", "x", levels, "thd_a", tmp_path / "p.png")[0] != 0
