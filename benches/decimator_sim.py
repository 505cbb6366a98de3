"""Self-checking Icarus bench of the sinc3 decimator, fed by the modulator's real-number model.

    python3 benches/decimator_sim.py [--model model/dsm_model.sv] [--params model/nominal.params] [--cycles N]

Works in $SIGNOFF_DIR, or build/decimator_sim without it, and keeps the simulator's output in sim.log, with
the unknowns after reset of each register. --cycles cuts the run short, which only a look at the reset wants.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sinc3.sv", "rtl/tb/sinc3_check.sv", "rtl/tb/sinc3_tb.sv"]
FIGURES = ["words", "failures", "reset_unknowns"]


def run(command, log, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        sys.exit(f"decimator_sim: {command[0]} exited with {done.returncode}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default="model/dsm_model.sv")
    parser.add_argument("--params", default="model/nominal.params")
    parser.add_argument("--cycles", type=int)
    options = parser.parse_args()
    if options.cycles is not None and options.cycles < 1:
        sys.exit("decimator_sim: --cycles must be at least 1")

    model = (ROOT / options.model).resolve()
    params = (ROOT / options.params).resolve()
    for path in (model, params):
        if not path.is_file():
            sys.exit(f"decimator_sim: {path} is missing")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator_sim")
    folder.mkdir(parents=True, exist_ok=True)

    with open(folder / "sim.log", "w") as log:
        run(["iverilog", "-g2012", "-Wall", "-o", "sinc3_tb.vvp", "-s", "sinc3_tb", f'-DPARAMS_FILE="{params}"',
             *(str(ROOT / source) for source in SOURCES), str(model)], log, folder)
        length = [] if options.cycles is None else [f"+cycles={options.cycles}"]
        output = run(["vvp", "-n", "sinc3_tb.vvp", *length], log, folder)

    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)$", output)
        if len(found) != 1:
            sys.exit(f"decimator_sim: the simulation printed {len(found)} lines '{name} = N'")
        values[name] = int(found[0])
    if values["words"] == 0:
        sys.exit("decimator_sim: the decimator gave no words")

    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
