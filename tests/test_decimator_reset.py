import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# enough for the first words of both decimators
CYCLES = 1500


def bench(folder, register=None):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the path"

    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "decimator_sim.py", folder / "benches")

    # drop the register's assignment from the reset branch alone
    if register:
        source = folder / "rtl" / "sinc3.sv"
        text = source.read_text()
        start = text.index("    if (reset) begin\n")
        end = text.index("    end else begin\n", start)
        branch, count = re.subn(rf"(?m)^\s*{register} <= [^;]*;\n", "", text[start:end])
        assert count == 1, f"{register} is reset {count} times"
        source.write_text(text[:start] + branch + text[end:])

    done = subprocess.run([sys.executable, str(folder / "benches" / "decimator_sim.py"),
                           "--model", str(ROOT / "model" / "dsm_model.sv"),
                           "--params", str(ROOT / "model" / "nominal.params"), "--cycles", str(CYCLES)],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder / "run")})

    # the simulator's own lines, because the bench script stops without figures when a decimator gives no
    # words, and one with an unknown phase never gives any
    log = (folder / "run" / "sim.log").read_text() if (folder / "run" / "sim.log").is_file() else ""
    assert "$finish called" in log, done.stdout + done.stderr
    figures = re.findall(r"(?m)^([\w.]+) = (\d+)$", log)
    names = [name for name, _ in figures]
    assert len(names) == len(set(names)) and "reset_unknowns" in names, log
    return done.returncode, {name: int(value) for name, value in figures}


def test_reset_leaves_nothing_unknown(tmp_path):
    status, figures = bench(tmp_path)
    assert status == 0
    assert figures["words"] > 0
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0


@pytest.mark.parametrize("register", ["integrator1", "integrator2", "integrator3", "delay1", "delay2", "delay3",
                                      "phase", "words", "data", "valid"])
def test_register_without_reset_is_counted(tmp_path, register):
    _, figures = bench(tmp_path, register)
    assert figures["reset_unknowns"] > 0
    assert figures[f"reset_unknowns.{register}"] > 0
