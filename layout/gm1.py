import os
import re

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
output = os.environ.get("GM1_GDS", os.path.join(root, "build", "layout", "gm1.gds"))
picture = os.environ.get("GM1_PNG", "")

# device sizes from the schematic
devices = {}
for line in open(os.path.join(root, "spice", "gm1.spice")):
    fields = line.split(";")[0].split()
    if not fields or not fields[0].upper().startswith("X"):
        continue
    values = dict(re.findall(r"(\w+)=([\d.]+)u?", " ".join(fields)))
    devices[fields[0].upper()] = {
        "nets": fields[1:5] if "mos" in fields[5] else fields[1:3],
        "kind": "pmos" if "pmos" in fields[5] else "nmos" if "nmos" in fields[5] else "cmim",
        "w": float(values["w"]), "l": float(values["l"]), "ng": int(values.get("ng", 1))}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("gm1")
layers = {name: layout.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "m3pin": (30, 2), "m4pin": (50, 2),
    "m4text": (50, 25), "m3text": (30, 25)}.items()}


def rect(layer, x0, y0, x1, y1):
    top.shapes(layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def microns(value):
    return "%gu" % round(value, 3)


# vertical metal3 drops, checked against each other as they are drawn
verticals = []
trunk_x = {}


def free(x, y0, y1, net):
    for other_x, other_y0, other_y1, other_net in verticals:
        near = abs(other_x - x) < 0.62 and (other_net != net or other_x != x)
        if near and y0 < other_y1 + 0.35 and other_y0 < y1 + 0.35:
            return False
    return True


def drop(net, candidates, y, level):
    """stack vias from level up to metal3 at y and run metal3 to the net's metal4 trunk"""
    target = trunks[net]
    y0, y1 = min(y, target) - 0.25, max(y, target) + 0.25
    for x in candidates:
        if free(x, y0, y1, net):
            break
    else:
        raise RuntimeError("no free metal3 slot for %s near x=%.2f y=%.2f" % (net, candidates[0], y))
    verticals.append((x, y0, y1, net))
    rect("m3", x - 0.15, y0, x + 0.15, y1)
    if level == 1:
        square("via1", x, y, 0.095)
        rect("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    if level <= 2:
        square("via2", x, y, 0.095)
    if level == 4:
        square("via3", x, y, 0.095)
    square("via3", x, target, 0.095)
    trunk_x.setdefault(net, []).append(x)
    return x


def slots(x0, x1, pitch=0.65):
    """metal3 places over a bus, nearest its middle first, mirrored on the right half of the cell"""
    middle = (x0 + x1) / 2
    count = int((x1 - x0 - 0.3) / pitch / 2)
    signs = (-1, 1) if middle > centre else (1, -1)
    return [middle + sign * index * pitch for index in range(count + 1) for sign in signs][1:] or [middle]


def mos(name, x, y, fingers=None, drains=None, gate=None, rails=True):
    """one piece of a device: gate strap on top, source strips down to a metal1 bus, drains to metal2 buses"""
    device = devices[name]
    drain_net, gate_net, source_net = device["nets"][:3]
    gate_net = gate or gate_net
    finger = device["w"] / device["ng"]
    fingers = fingers or device["ng"]
    cell = pcell(device["kind"], x, y, w=microns(finger * fingers), l=microns(device["l"]), ng=fingers)
    pitch = device["l"] + 0.38
    width = fingers * pitch + 0.3
    strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    drains = drains or [drain_net] * (fingers // 2 + fingers % 2)
    height = finger

    # gate strap
    for index in range(fingers):
        gx = x + 0.34 + index * pitch
        rect("poly", gx, y + height + 0.1, gx + device["l"], y + height + 0.7)
        square("cont", gx + device["l"] / 2, y + height + 0.5, 0.08)
    rect("poly", x + 0.34, y + height + 0.3, x + width - 0.34, y + height + 0.7)
    rect("m1", x, y + height + 0.35, x + width, y + height + 0.65)

    # sources
    for sx in strips[0::2]:
        rect("m1", sx - 0.08, y - 0.8 if source_net not in ("VSSA", "VDDA") or not rails else y - 1.4, sx + 0.08, y)
    if source_net in ("VSSA", "VDDA") and rails:
        rect("m1", x, y - 1.4, x + width, y - 0.5)
    else:
        rect("m1", x, y - 0.8, x + width, y - 0.5)

    # drains, the first net on top and a second one below
    nets = sorted(set(drains), key=drains.index)
    for index, sx in enumerate(strips[1::2]):
        below = drains[index] != nets[0]
        vy = y + (0.35 if below else height - 0.35)
        rect("m1", sx - 0.115, vy - 0.2, sx + 0.115, vy + 0.2)
        square("via1", sx, vy, 0.095)
        if below:
            rect("m2", sx - 0.15, y - 0.8, sx + 0.15, vy + 0.15)
        else:
            rect("m2", sx - 0.15, vy - 0.15, sx + 0.15, y + height + 1.3)
    for net, below in zip(nets, (False, True)):
        by = y - 0.8 if below else y + height + 1.0
        rect("m2", x, by, x + width, by + 0.3)
    return {"x0": x, "x1": x + width, "y": y, "height": height, "strips": strips, "gate": gate_net,
            "source": source_net, "drains": nets}


def connect(piece, source=True, gate=True, drain=True):
    """drops from a piece's buses to its nets' trunks"""
    y, height = piece["y"], piece["height"]
    if gate:
        clear = [x for x in slots(piece["x0"], piece["x1"])
                 if all(abs(x - drain) > 0.52 for drain in piece["strips"][1::2])]
        drop(piece["gate"], clear, y + height + 0.5, 1)
    if source and piece["source"] not in ("VSSA", "VDDA"):
        drop(piece["source"], slots(piece["x0"], piece["x1"]), y - 0.65, 1)
    if drain:
        drop(piece["drains"][0], slots(piece["x0"], piece["x1"]), y + height + 1.15, 2)
        if len(piece["drains"]) > 1:
            drop(piece["drains"][1], slots(piece["x0"], piece["x1"]), y - 0.65, 2)


def dummy(kind, x, y, l, finger):
    """a single finger whose gate, source and drain sit on the rail below"""
    cell = pcell(kind, x, y, w=microns(finger), l=microns(l), ng=1)
    width = l + 0.68
    rect("poly", x + 0.34, y - 0.7, x + 0.34 + l, y - 0.1)
    square("cont", x + 0.34 + l / 2, y - 0.5, 0.08)
    rect("m1", x, y - 1.4, x + width, y - 0.35)
    rect("m1", x + 0.07, y - 1.4, x + 0.23, y)
    rect("m1", x + width - 0.23, y - 1.4, x + width - 0.07, y)
    return width


def tap(kind, x0, x1, y, spine):
    """a tie bar below a row, reaching the rail's metal3 spine"""
    height = 0.8 if kind == "ptap1" else 1.0
    pcell(kind, x0, y - 1.1 - height, w=microns(x1 - x0), l=microns(height))
    bar = y - 1.1 - height / 2
    square("via1", spine, bar, 0.095)
    rect("m2", spine - 0.25, bar - 0.25, spine + 0.25, bar + 0.25)
    square("via2", spine, bar, 0.095)
    bars.setdefault(kind, []).append((y - 1.1 - height, y - 1.1))


def ring_sides(kind, x0, x1):
    """closes the tie bars into rings with short bars at both sides, joined in metal1"""
    width = 0.8 if kind == "ptap1" else 1.0
    clear = 0.45 if kind == "ptap1" else 2.1
    for (_, lower), (upper, _) in zip(bars[kind], bars[kind][1:]):
        for x in (x0, x1 - width):
            pcell(kind, x, lower + clear, w=microns(width), l=microns(upper - lower - 2 * clear))
            rect("m1", x + 0.1, lower - 0.1, x + width - 0.1, upper + 0.1)


def item_width(item):
    if item[0] == "dummy":
        return item[2] + 0.68
    if item[0] == "space":
        return item[1]
    device = devices[item[1]]
    fingers = (item[2] if len(item) > 2 else {}).get("fingers", device["ng"])
    return fingers * (device["l"] + 0.38) + 0.3


def row(y, items, gap=1.0, taps=None):
    """places pieces left to right about the centre line and returns them by name"""
    placed = {}
    x = centre - (sum(item_width(item) for item in items) + gap * (len(items) - 1)) / 2
    for item in items:
        if item[0] == "space":
            x += item[1] + gap
            continue
        if item[0] == "dummy":
            kind, l, finger = item[1:]
            x += dummy(kind, x, y, l, finger) + gap
            continue
        key, name = item[0], item[1]
        options = item[2] if len(item) > 2 else {}
        placed[key] = mos(name, x, y, **options)
        x = placed[key]["x1"] + gap
    if taps:
        tap(taps, *extent[taps], y, spines[taps][0])
    return placed, x - gap


def balanced(left, middle, right, gap=1.0):
    """pads the shorter side so that the middle items sit on the centre line"""
    difference = sum(map(item_width, left)) - sum(map(item_width, right)) + gap * (len(left) - len(right))
    if difference > gap:
        return left + middle + right + [("space", difference - gap)]
    if difference < -gap:
        return [("space", -difference - gap)] + left + middle + right
    return left + middle + right


def row_height(names):
    return max(devices[name]["w"] / devices[name]["ng"] for name in names) + 3.6


# floorplan: nmos rows from the bottom, pmos rows above them, metal3 rails at both sides
spines = {"ptap1": (-2.0,), "ntap1": (150.0,)}
extent = {"ptap1": (-2.6, 143.0), "ntap1": (-0.6, 150.6)}
bars = {}
centre = 73.0
trunks = {}
pieces = {}
y = 0.0
rows = {}

# interdigitated sinks, strips alternating between sinkp and sinkn
sink_strips = (["sinkp", "sinkn"] * 23)
sink_rows = [14, 14, 14, 14, 14, 14, 8]
offset = 0
for index, fingers in enumerate(sink_rows):
    drains = sink_strips[offset:offset + fingers // 2]
    offset += fingers // 2
    finger = devices["XM31"]["w"] / devices["XM31"]["ng"]
    rows["sink%d" % index] = y
    placed, end = row(y, [("dummy", "nmos", 8.0, finger), ("sink%d" % index, "XM31", {"fingers": fingers, "drains": drains}),
                          ("dummy", "nmos", 8.0, finger)],
                        taps="ptap1")
    pieces.update(placed)
    y += row_height(["XM31"])

# sink cascodes, common centroid over four rows
for index, name in enumerate(["XM30", "XM32", "XM32", "XM30"]):
    finger = devices[name]["w"] / devices[name]["ng"]
    rows["cascode%d" % index] = y
    placed, end = row(y, [("dummy", "nmos", 4.0, finger), ("%s_%d" % (name, index), name,
                          {"fingers": devices[name]["ng"] // 2}), ("dummy", "nmos", 4.0, finger)], taps="ptap1")
    pieces.update(placed)
    y += row_height([name])

# collector diode and cascode bias
rows["collect"] = y
placed, end = row(y, [("XM29", "XM29"), ("XM37", "XM37")], taps="ptap1")
pieces.update(placed)
y += row_height(["XM29", "XM37"])

# cmfb1 trim amplifier
rows["trim"] = y
placed, end = row(y, balanced([("XM38", "XM38"), ("XM45", "XM45")],
                              [("XM46", "XM46"), ("XM39", "XM39"), ("XM41", "XM41"), ("XM40", "XM40"), ("XM47", "XM47")],
                              [("XM42", "XM42"), ("XM34", "XM34")]), taps="ptap1")
pieces.update(placed)
y += row_height(["XM38", "XM45", "XM46", "XM39", "XM41", "XM42", "XM34"])

# tails and drain followers, mirrored about the centre
rows["tail"] = y
finger = devices["XM7"]["w"] / devices["XM7"]["ng"]
placed, end = row(y, [("XM20", "XM20"), ("XM19", "XM19"), ("dummy", "nmos", 2.0, finger), ("XM8", "XM8"),
                      ("XM7", "XM7"), ("XM9", "XM9"), ("XM10", "XM10"), ("dummy", "nmos", 2.0, finger),
                      ("XM21", "XM21"), ("XM22", "XM22")], taps="ptap1")
pieces.update(placed)
y += row_height(["XM19", "XM7"])

# input pair between its degeneration devices
rows["input"] = y
finger = devices["XM1"]["w"] / devices["XM1"]["ng"]
placed, end = row(y, [("dummy", "nmos", 2.88, devices["XM3"]["w"]), ("XM3", "XM3"), ("dummy", "nmos", 2.88, finger),
                      ("XM1", "XM1"), ("XM2", "XM2"), ("dummy", "nmos", 2.88, finger), ("XM4", "XM4"),
                      ("dummy", "nmos", 2.88, devices["XM4"]["w"])], taps="ptap1")
pieces.update(placed)
y += row_height(["XM1", "XM3"])

# input-gated triode pair
rows["triode"] = y
finger = devices["XM5"]["w"]
placed, end = row(y, [("dummy", "nmos", 2.88, finger), ("XM5", "XM5"), ("XM6", "XM6"), ("dummy", "nmos", 2.88, finger)],
                  taps="ptap1")
pieces.update(placed)
y += row_height(["XM5"])
tap("ptap1", *extent["ptap1"], y, spines["ptap1"][0])
ring_sides("ptap1", *extent["ptap1"])
y += 2.0
nmos_top = y

# pmos loads with the cmfb1 mirror and pull-ups
y += 1.5
pmos_bottom = y - 3.0
rows["load"] = y
finger = devices["XM11"]["w"] / devices["XM11"]["ng"]
placed, end = row(y, [("XM48", "XM48"), ("XM49", "XM49"), ("XM35", "XM35"), ("XM43", "XM43"),
                      ("dummy", "pmos", 6.0, finger), ("XM12", "XM12"), ("XM11", "XM11"), ("XM13", "XM13"),
                      ("XM14", "XM14"), ("dummy", "pmos", 6.0, finger), ("XM44", "XM44"), ("XM36", "XM36"),
                      ("XM51", "XM51"), ("XM50", "XM50")], taps="ntap1")
pieces.update(placed)
y += row_height(["XM11"]) + 0.5

# load cascodes and common-mode copies
rows["cascode"] = y
finger = devices["XM15"]["w"] / devices["XM15"]["ng"]
placed, end = row(y, [("XM26", "XM26"), ("dummy", "pmos", 6.0, finger), ("XM16", "XM16"), ("XM15", "XM15"),
                      ("XM17", "XM17"), ("XM18", "XM18"), ("dummy", "pmos", 6.0, finger), ("XM28", "XM28")],
                  taps="ntap1")
pieces.update(placed)
y += row_height(["XM15"]) + 0.5

# output copies, one piece with drain strips alternating between copyp and copyn
rows["copy"] = y
finger = devices["XM23"]["w"] / devices["XM23"]["ng"]
copy_strips = ["copyp", "copyn", "copyn", "copyp", "copyp", "copyn", "copyn", "copyp", "copyp", "copyn"]
placed, end = row(y, [("dummy", "pmos", 6.0, finger), ("copy", "XM23", {"fingers": 2 * devices["XM23"]["ng"],
                      "drains": copy_strips}), ("dummy", "pmos", 6.0, finger)], taps="ntap1")
pieces.update(placed)
y += row_height(["XM23"]) + 0.5

# output cascodes
rows["output"] = y
finger = devices["XM25"]["w"] / devices["XM25"]["ng"]
placed, end = row(y, [("dummy", "pmos", 6.0, finger), ("XM25", "XM25"), ("XM27", "XM27"),
                      ("dummy", "pmos", 6.0, finger)], taps="ntap1")
pieces.update(placed)
y += row_height(["XM25"])
tap("ntap1", *extent["ntap1"], y, spines["ntap1"][0])
ring_sides("ntap1", *extent["ntap1"])
pmos_top = y

# n-well over the pmos rows and their ties
rect("nwell", extent["ntap1"][0] - 0.5, pmos_bottom, extent["ntap1"][1] + 0.9, pmos_top - 0.5)
# metal4 trunks, one track each, by row and track
tracks = {
    "sinkp": ("sink5", 2), "sinkn": ("sink5", 5), "VDDA": ("cascode3", 6), "collect": ("cascode1", 2),
    "cascode": ("cascode3", 2), "cascodemid": ("collect", 6), "drainp": ("trim", 0), "drainn": ("trim", 1),
    "trim": ("trim", 3), "cmtail": ("trim", 4), "VCM1": ("trim", 5), "OUTP": ("trim", 6), "OUTN": ("trim", 7),
    "VBN": ("tail", 0), "stackp": ("tail", 3), "stackn": ("tail", 4), "sense": ("tail", 9),
    "sourcep": ("input", 1), "sourcen": ("input", 2), "middle": ("input", 4), "INP": ("input", 5),
    "INN": ("input", 6), "mirror": ("triode", 2), "VBP": ("load", 1), "pullp": ("load", 2), "pulln": ("load", 3),
    "VBLA": ("load", 4), "VBL": ("load", 5), "loadp": ("cascode", 1), "rangep": ("cascode", 2),
    "loadn": ("cascode", 3), "rangen": ("cascode", 4), "gatep": ("cascode", 20), "gaten": ("cascode", 21),
    "copyp": ("copy", 1), "copyn": ("copy", 2)}
for net, (key, track) in tracks.items():
    trunks[net] = round(rows[key] - 1.3 + 0.65 * track, 3)
levels = sorted(trunks.values())
assert all(upper - lower > 0.6 for lower, upper in zip(levels, levels[1:])), "two trunks too close"

for piece in pieces.values():
    connect(piece)

# drain capacitors over the sinks: bottom plates on VDDA from below, top plates to islands on their trunks
for x0, net in ((4.0, "drainp"), (70.0, "drainn")):
    pcell("cmim", x0, -1.5, w=microns(devices["XC52"]["w"]), l=microns(devices["XC52"]["l"]))
    for index in range(12):
        square("via4", x0 + 2.0 + 5.0 * index, trunks["VDDA"], 0.095)
        trunk_x["VDDA"].append(x0 + 2.0 + 5.0 * index)
    island = x0 + 31.5
    rect("tm1", island - 0.82, -1.5 + devices["XC52"]["l"] - 1.0, island + 0.82, trunks[net] + 0.82)
    square("topvia1", island, trunks[net], 0.21)
    square("m5", island, trunks[net], 0.5)
    square("via4", island, trunks[net], 0.095)
    trunk_x[net].append(island)

# rails
nmos_bottom = -1.9 - 0.1
rect("m3", spines["ptap1"][0] - 0.4, nmos_bottom, spines["ptap1"][0] + 0.4, nmos_top)
rect("m3", spines["ntap1"][0] - 0.4, trunks["VDDA"] - 0.4, spines["ntap1"][0] + 0.4, pmos_top - 1.0)
square("via3", spines["ntap1"][0], trunks["VDDA"], 0.095)
trunk_x["VDDA"].append(spines["ntap1"][0])

for net, xs in trunk_x.items():
    middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.2, 1.0)
    rect("m4", middle - half, trunks[net] - 0.15, middle + half, trunks[net] + 0.15)

# port labels
for net in ("VDDA", "INP", "INN", "OUTP", "OUTN", "VBL", "VBLA", "VBN", "VBP", "VCM1"):
    x = (min(trunk_x[net]) + max(trunk_x[net])) / 2
    rect("m4pin", x - 0.5, trunks[net] - 0.15, x + 0.5, trunks[net] + 0.15)
    for layer in ("m4pin", "m4text"):
        top.shapes(layers[layer]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, trunks[net]))))
x, y = spines["ptap1"][0], nmos_top / 2
rect("m3pin", x - 0.4, y - 0.5, x + 0.4, y + 0.5)
for layer in ("m3pin", "m3text"):
    top.shapes(layers[layer]).insert(pya.DText("VSSA", pya.DTrans(pya.DVector(x, y))))

os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
box = top.dbbox()
print("gm1: %.1f x %.1f um, %d metal3 drops" % (box.width(), box.height(), len(verticals)))

# picture for the documents, tagged as generated
if picture:
    import struct
    import zlib
    view = pya.LayoutView()
    view.load_layout(output, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 800, 800)
    data = open(picture, "rb").read()
    text = b"Comment\0generated by make layout-png from layout/gm1.py"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    open(picture, "wb").write(data[:33] + chunk + data[33:])
