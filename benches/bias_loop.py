"""Phase margin of every feedback loop inside the bias cell.

Each loop is opened at the gate of one device of the bias cell that signoff hands over in
$SIGNOFF_NETLIST: a copy of the cell gets that gate on a port of its own, a large inductor closes
the loop for the operating point, and a large capacitor injects the AC test signal. The copy is made
here from the netlist, so the loops measured are always those of the cell as it stands.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure import MeasureError, columns, loop  # noqa: E402

# loop name, device whose gate opens it, and whether it is negative feedback
LOOPS = [
    ("vbla", "xmas", True),
    ("ifs", "xmd", True),
    ("boost", "xmdb", True),
    ("replica_p", "xmr19", True),
    ("replica_n", "xmr21", True),
    ("core", "xmn2", False),
]

PORTS = "VDDA VSSA VREFP VREFN RANGE VBL VBLA VBN VBP VCM1 VCM2 VBD VBDC"

BENCH = """* bias_loop {name}, range {range_b}
.include "{header}"
.include "{netlist}"
{opened}
vdda vdda 0 {{vdd}}
vrefp vrefp_source 0 0.85
rrefp vrefp_source vrefp 1k
crefp vrefp 0 1p
vrefn vrefn_source 0 0.55
rrefn vrefn_source vrefn 1k
crefn vrefn 0 1p
vrange range 0 {range_level}

xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc {drive} loop_gate bias_open
lopen {drive} loop_gate 1e12
copen loop_gate inject 1
vinject inject 0 dc 0 ac 1

* the dac on vbd and vbdc, outputs held at the common modes
xdac vdda 0 0 vdda o1p o1n o2p o2n vbd vbdc dac
vo1p o1p 0 0.60
vo1n o1n 0 0.60
vo2p o2p 0 0.65
vo2n o2n 0 0.65

* gate loads of gm1, gm2 and the comparator
xloadbn 0 vbn 0 0 sg13_lv_nmos w=13u l=13u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u
xloadbp vdda vbp vdda vdda sg13_lv_pmos w=13u l=13u ng=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u
xloadbl vdda vbl vdda vdda sg13_lv_pmos w=16u l=6u ng=4 as=2.04p ad=2.04p ps=13.02u pd=13.02u
xloadbla vdda vbla vdda vdda sg13_lv_pmos w=96u l=6u ng=24 as=7.48p ad=7.48p ps=47.74u pd=47.74u
xloadcm1 0 vcm1 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xloadcm2 0 vcm2 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=1.7p ad=1.7p ps=11.7u pd=11.7u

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


def bias_cell(netlist):
    match = re.search(r"(?ims)^\.subckt\s+bias\s+(.*?)$(.*?)^\.ends\b[^\n]*", netlist)
    if not match:
        raise MeasureError("the netlist holds no subcircuit bias")
    ports = match[1].split()
    if [port.lower() for port in ports] != PORTS.lower().split():
        raise MeasureError(f"bias has the ports {' '.join(ports)}, not {PORTS}")
    return match[2]


def opened(body, device):
    """The bias cell with the gate of device on the port loop_gate, and the node it left on a port too."""
    lines, drive = [], None
    for line in body.split("\n"):
        words = line.split()
        if words and words[0].lower() == device:
            drive = words[2]
            words[2] = "loop_gate"
            line = " ".join(words)
        lines.append(line)
    if drive is None:
        raise MeasureError(f"bias holds no device {device}")
    # a node that is a port already gets a spare port, which the bench ties to the same net
    inner = drive.lower() not in PORTS.lower().split()
    header = f".subckt bias_open {PORTS} {drive if inner else 'spare_drive'} loop_gate"
    return header + "\n".join(lines) + "\n.ends bias_open\n", drive.lower()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    body = bias_cell(netlist.read_text())
    margins, printed = [], []
    for range_b in (0, 1):
        for name, device, negative in LOOPS:
            text, drive = opened(body, device)
            record = f"loop_{name}_{range_b}.txt"
            deck = folder / f"bias_loop_{name}_{range_b}.sp"
            deck.write_text(BENCH.format(name=name, range_b=range_b, header=os.environ["SIGNOFF_HEADER"],
                                         netlist=netlist, opened=text, range_level=f"{{{range_b}*vdd}}",
                                         drive=drive, record=record))
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
            (folder / f"bias_loop_{name}_{range_b}.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or not (folder / record).exists():
                raise MeasureError(f"ngspice failed on loop {name} in range {range_b}; see {deck.with_suffix('.log')}")
            _, data = columns.read(folder / record, 3)
            gain = data[:, 1] + 1j * data[:, 2]
            if negative:
                margin, crossing = loop.phase_margin(data[:, 0], gain)
                margins.append(margin)
                printed.append((f"pm_{name}_{range_b}_deg", margin))
            else:
                printed.append((f"core_gain_{range_b}", -gain[0].real))
    printed.append(("pm_deg", min(margins)))
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        sys.exit(1)
