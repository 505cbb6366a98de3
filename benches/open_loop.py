"""Phase margins of the feedback loops inside one cell, each opened at the gate of one of its devices.

    python3 benches/open_loop.py CELL TEMPLATE NAME:DEVICE[:positive] ...

The cell comes from the netlist that signoff hands over in $SIGNOFF_NETLIST. DEVICE is an instance name
(xm19), or GATE/END/END (drainp/vdda/gatep): every MOS whose gate is on GATE and whose drain and source are
on the two ENDs, in either order, which finds each finger of a drawn device in an extracted netlist, where
the instances are numbered afresh. Devices joined by + (xm19+xm19s) are opened together, as the parts of
one device that share its gate. For each loop a copy of the cell gets those gates on a port of its own
(loop_gate) and the node the gates left on another
(the node keeps its name, or spare_drive where it is a port already). TEMPLATE is a deck body that
instantiates the copy as CELL_open with those two ports last, names the node as {drive}, and is run
with {range_b} at 0 and 1 and {case} at each of its cases; it writes the loop gain to {record}. A
positive loop (a constant-gm core) prints its gain at the lowest frequency, which must stay below one.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, columns, loop  # noqa: E402

BREAK = """
lopen {drive} loop_gate 1e12
copen loop_gate inject 1
vinject inject 0 dc 0 ac 1

.control
op
ac dec 20 1 10g
let gain = -v({drive})/v(loop_gate)
let tr = real(gain)
let ti = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata {record} tr ti
.endc
.end
"""


def cell_body(netlist, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends\b[^\n]*", netlist)
    if not match:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    return match[1].split(), match[2]


def chosen(words, device):
    if "+" in device:
        return any(chosen(words, part) for part in device.split("+"))
    if "/" not in device:
        return words[0].lower() == device
    gate, *ends = device.split("/")
    if len(ends) != 2:
        raise MeasureError(f"{device}: give GATE/END/END")
    return (len(words) > 5 and words[0][0].lower() == "x" and words[2].lower() == gate
            and sorted(word.lower() for word in (words[1], words[3])) == sorted(ends))


def opened(cell, ports, body, device):
    """The cell with the gates of device on the port loop_gate, and the node the gates left."""
    lines, drive = [], None
    for line in body.split("\n"):
        words = line.split()
        if words and chosen(words, device):
            if drive is not None and words[2] != drive:
                raise MeasureError(f"{device}: the chosen gates sit on two nodes")
            drive, words[2] = words[2], "loop_gate"
            line = " ".join(words)
        lines.append(line)
    if drive is None:
        raise MeasureError(f"{cell} holds no device {device}")
    inner = drive.lower() not in (port.lower() for port in ports)
    header = f".subckt {cell}_open {' '.join(ports)} {drive if inner else 'spare_drive'} loop_gate"
    return header + "\n".join(lines) + f"\n.ends {cell}_open\n", drive.lower()


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}; see {folder / name}.log")


def main(cell, template, loops):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    ports, body = cell_body(netlist.read_text(), cell)
    head = f'* {{name}}\n.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{netlist}"\n'
    cases = sorted(set(re.findall(r"\{case=(\w+)\}", Path(template).read_text()))) or [""]
    margins, printed = [], []
    for entry in loops:
        name, device, *kind = entry.split(":")
        text, drive = opened(cell, ports, body, device.lower())
        for range_b in (0, 1):
            for case in cases:
                label = "_".join(filter(None, [name, str(range_b), case]))
                record = f"loop_{label}.txt"
                deck = Path(template).read_text()
                deck = re.sub(r"\{case=(\w+)\}", lambda match: "1" if match[1] == case else "0", deck)
                deck = deck.replace("{range_b}", str(range_b)).replace("{drive}", drive)
                run(folder, f"loop_{label}", head.replace("{name}", label) + text + deck +
                    BREAK.format(drive=drive, record=record))
                _, data = columns.read(folder / record, 3)
                gain = data[:, 1] + 1j * data[:, 2]
                if kind == ["positive"]:
                    printed.append((f"loop_gain_{label}", -gain[0].real))
                else:
                    margin, _ = loop.phase_margin(data[:, 0], gain)
                    margins.append(margin)
                    printed.append((f"pm_{label}_deg", margin))
    if not margins:
        raise MeasureError("no negative-feedback loop was measured")
    printed.append(("pm_deg", min(margins)))
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print("usage: open_loop.py CELL TEMPLATE NAME:DEVICE[:positive] ...", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3:])
    except MeasureError as error:
        print(f"open_loop: {error}", file=sys.stderr)
        sys.exit(1)
