"""Tests of layout/merge_fingers.py: which fingers merge, and that a merged netlist simulates as the drawn one."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0"


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    return result, (target.read_text() if target.exists() else "")


def devices(text):
    return [line for line in text.splitlines() if re.match(r"^X\S+\s.*sg13_", line)]


def test_parallel_fingers_become_one_device_with_a_multiplier(tmp_path):
    text = ".subckt c a b g s\nX0 a g s s " + FINGER + "\nX1 a g s s " + FINGER + "\n.ends c\n"
    result, out = run(tmp_path, text)
    assert result.returncode == 0
    lines = devices(out)
    assert len(lines) == 1
    assert " m=2" in lines[0] and " w=2u" in lines[0] and " l=2u" in lines[0]


def test_junction_areas_are_the_mean_so_that_their_sum_holds(tmp_path):
    edge = "sg13_lv_nmos ad=0.2p pd=2u as=0.6p ps=6u w=2u l=2u"
    text = ".subckt c a g s\nX0 a g s s " + edge + "\nX1 a g s s " + FINGER.replace(" pre_layout=0", "") + "\n.ends\n"
    _, out = run(tmp_path, text)
    line = devices(out)[0]
    assert "as=4.9e-13" in line and "ad=2.9e-13" in line


def test_a_finger_facing_the_other_way_has_its_areas_swapped(tmp_path):
    one = "sg13_lv_nmos ad=0.2p pd=2u as=0.6p ps=6u w=2u l=2u"
    text = ".subckt c a g s\nX0 a g s s " + one + "\nX1 s g a s " + one + "\n.ends\n"
    _, out = run(tmp_path, text)
    lines = devices(out)
    assert len(lines) == 1
    # X0 has a as drain (0.2p), X1 has a as source (0.6p): a's mean is 0.4p either way round
    assert "as=4e-13" in lines[0] and "ad=4e-13" in lines[0] and "m=2" in lines[0]


def test_other_length_gate_or_bulk_stays_apart(tmp_path):
    text = (".subckt c a g h s\nX0 a g s s " + FINGER + "\nX1 a g s s " + FINGER.replace("l=2u", "l=4u") +
            "\nX2 a h s s " + FINGER + "\nX3 a g s a " + FINGER + "\n.ends\n")
    _, out = run(tmp_path, text)
    assert len(devices(out)) == 4


def test_a_dummy_with_all_terminals_on_one_net_is_left_out(tmp_path):
    text = ".subckt c a g s\nX0 s s s s " + FINGER + "\nX1 a g s s " + FINGER + "\n.ends\n"
    result, out = run(tmp_path, text)
    assert len(devices(out)) == 1
    assert "1 dummies left out" in result.stdout


def test_a_dummy_used_as_a_capacitor_is_kept(tmp_path):
    text = ".subckt c a g\nX0 a g a a " + FINGER + "\n.ends\n"
    _, out = run(tmp_path, text)
    assert len(devices(out)) == 1


def test_capacitors_and_mim_lines_are_copied(tmp_path):
    text = ".subckt c a b\nX9 a b cap_cmim l=63u w=32u\nCw0 a b 5.365e-17\n.ends\n"
    _, out = run(tmp_path, text)
    assert "X9 a b cap_cmim l=63u w=32u" in out and "Cw0 a b 5.365e-17" in out


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2


@pytest.mark.parametrize("text", [
    "X0 a g s s " + FINGER + "\n",
    ".subckt c a g s\nX0 a g s s sg13_lv_nmos w=2u l=2u\n.ends\n",
    ".subckt c a g s\nX0 a g s s sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2x\n.ends\n",
    ".subckt c a g s\nX0 a g s s sg13_lv_nmos\n+ w=2u l=2u\n.ends\n",
    ".subckt c a g s\nX0 a g s s " + FINGER + " m=2\n.ends\n",
    ".subckt c a g s\nX0 a g s s " + FINGER + "\n",
])
def test_unreadable_netlists_fail(tmp_path, text):
    result, _ = run(tmp_path, text)
    assert result.returncode == 2


def test_merge_function_counts():
    lines = [".subckt c a g s\n", "X0 a g s s " + FINGER + "\n", "X1 s g a s " + FINGER + "\n",
             "X2 s s s s " + FINGER + "\n", ".ends\n"]
    out, fingers, dropped = merge_fingers.merge(lines)
    assert (fingers, dropped) == (3, 1)
    assert sum(1 for line in out if " m=2" in line) == 1


def test_the_merged_netlist_simulates_as_the_fingers(tmp_path):
    """Four fingers with unequal junctions against their merged lines: the same DC current and drain capacitance."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    cell = (".subckt pair d g s\n"
            "X0 d g s s sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.5u pre_layout=0\n"
            "X1 s g d s sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0\n"
            "X2 d g s s sg13_lv_nmos ad=0.3p pd=2.1u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0\n"
            "X3 d g s s sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0\n"
            "X4 s s s s sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0\n"
            ".ends\n")
    (tmp_path / "fingers.spice").write_text(cell)
    subprocess.run([sys.executable, SCRIPT, str(tmp_path / "fingers.spice"), str(tmp_path / "merged.spice")],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text("".join(
        f"osdi {os.path.join(models, 'osdi', name)}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    currents = {}
    for name in ("fingers", "merged"):
        deck = (f"* {name}\n.lib {models}/models/cornerMOSlv.lib mos_tt\n.include {name}.spice\n"
                "xp d g 0 pair\nvd d 0 0.9 ac 1\nvg g 0 0.7\n"
                ".control\nop\nprint i(vd)\nac lin 1 1e9 1e9\nprint imag(i(vd))\n.endc\n.end\n")
        (tmp_path / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        found = re.findall(r"^i\(vd\) = (\S+)", result.stdout, re.MULTILINE)
        charge = re.findall(r"^imag\(i\(vd\)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        assert found and charge, result.stdout
        currents[name] = (float(found[0]), float(charge[0].rstrip(",")))
    assert currents["fingers"][0] < -1e-6
    # the drain current at DC, and at 1 GHz the drain's capacitance with its junctions
    assert currents["merged"][0] == pytest.approx(currents["fingers"][0], rel=1e-6)
    assert currents["merged"][1] == pytest.approx(currents["fingers"][1], rel=1e-6)
