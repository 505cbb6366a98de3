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
    model = next(index for index, field in enumerate(fields) if index and "=" not in field and
                 field.startswith(("sg13_", "cap_", "rppd")))
    devices[fields[0].upper()] = {
        "nets": fields[1:model] if "mos" in fields[model] else fields[1:3],
        "kind": fields[model].split("_")[-1] if "mos" in fields[model] else fields[model].replace("cap_c", "c"),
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
    """stacks vias from metal1 or metal2 up to metal3 at y and runs metal3 to the net's metal4 trunk"""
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
    square("via2", x, y, 0.095)
    square("via3", x, target, 0.095)
    trunk_x.setdefault(net, []).append(x)


def slots(x0, x1, pitch=0.65):
    """metal3 places over a bus, nearest its middle first, mirrored on the right half of the cell"""
    middle = (x0 + x1) / 2
    count = int((x1 - x0 - 0.3) / pitch / 2)
    signs = (-1, 1) if middle > centre else (1, -1)
    return [middle + sign * index * pitch for index in range(count + 1) for sign in signs][1:] or [middle]


def mos(name, x, y, fingers=None, drains=None, gate=None):
    """one piece of a device: gate strap on top, source strips down to a metal1 bus, drains to metal2 buses"""
    device = devices[name]
    drain_net, gate_net, source_net = device["nets"][:3]
    gate_net = gate or gate_net
    finger = device["w"] / device["ng"]
    fingers = fingers or device["ng"]
    cell = pcell(device["kind"], x, y, w=microns(finger * fingers), l=microns(device["l"]), ng=fingers)
    pitch = device["l"] + 0.38
    width = fingers * pitch + 0.3

    # the wiring below assumes the PCell's strip pitch, so a PCell that draws otherwise stops the script
    assert abs(cell.dbbox_per_layer(layers["activ"]).width() - width) < 0.002, name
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

    # sources, on a rail straight into the tie bar below
    rail = source_net in ("VSSA", "VDDA")
    for sx in strips[0::2]:
        rect("m1", sx - 0.08, y - (1.4 if rail else 0.8), sx + 0.08, y)
    rect("m1", x, y - (1.4 if rail else 0.8), x + width, y - 0.5)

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


def connect(piece):
    """drops from a piece's buses to its nets' trunks"""
    y, height = piece["y"], piece["height"]
    clear = [x for x in slots(piece["x0"], piece["x1"]) if all(abs(x - drain) > 0.52 for drain in piece["strips"][1::2])]
    drop(piece["gate"], clear, y + height + 0.5, 1)
    if piece["source"] not in ("VSSA", "VDDA"):
        drop(piece["source"], slots(piece["x0"], piece["x1"]), y - 0.65, 1)
    drop(piece["drains"][0], slots(piece["x0"], piece["x1"]), y + height + 1.15, 2)
    if len(piece["drains"]) > 1:
        drop(piece["drains"][1], slots(piece["x0"], piece["x1"]), y - 0.65, 2)


def dummy(kind, x, y, l, finger):
    """a single finger whose gate, source and drain sit on the rail below"""
    pcell(kind, x, y, w=microns(finger), l=microns(l), ng=1)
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
    return placed


def balanced(left, middle, right, gap=1.0):
    """pads the shorter side so that the middle items sit on the centre line"""
    difference = sum(map(item_width, left)) - sum(map(item_width, right)) + gap * (len(left) - len(right))
    if difference > gap:
        return left + middle + right + [("space", difference - gap)]
    if difference < -gap:
        return [("space", -difference - gap)] + left + middle + right
    return left + middle + right


# floorplan: nmos rows from the bottom, pmos rows above them, metal3 rails at both sides
spines = {"ptap1": (-2.0,), "ntap1": (150.0,)}
extent = {"ptap1": (-2.6, 143.0), "ntap1": (-0.6, 150.6)}
bars = {}
centre = 73.0
trunks = {}
pieces = {}
rows = {}
y = 0.0


def finger(name):
    return devices[name]["w"] / devices[name]["ng"]


def edge(name, length=None):
    """a dummy finger as wide as the device beside it"""
    return ("dummy", devices[name]["kind"], length or devices[name]["l"], finger(name))


def each(*names):
    return [(name, name) for name in names]


def place(key, items, taps, spacing=0.0):
    global y
    rows[key] = y
    pieces.update(row(y, items, taps=taps))
    heights = [item[3] if item[0] == "dummy" else finger(item[1]) for item in items if item[0] != "space"]
    y += max(heights) + 3.6 + spacing


def resistor_row(name):
    """a poly resistor laid along its own row over a tie bar; its VSSA end is strapped down to the bar"""
    global y
    device = devices[name]
    net, ground = device["nets"][:2]
    assert ground == "VSSA", name
    rows[name] = y
    x = centre - device["l"] / 2
    cell = layout.create_cell("rppd", "SG13_dev", {"w": microns(device["w"]), "l": microns(device["l"]), "b": "0"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R270, pya.DVector(x, y))))
    heads = {net: x - 0.28, ground: x + device["l"] + 0.28}
    middle = y - device["w"] / 2
    rect("m1", heads[ground] - 0.15, y - 1.4, heads[ground] + 0.15, middle + 0.2)
    resistors.append((net, heads[net], middle))
    tap("ptap1", *extent["ptap1"], y, spines["ptap1"][0])
    y += device["w"] + 3.6


def connect_resistor(net, x, middle):
    """m1 from the head to a free metal3 place, then up to the net's trunk"""
    drop(net, [x - 0.65 * index for index in range(8)], middle, 1)
    chosen = verticals[-1][0]
    rect("m1", min(x, chosen) - 0.2, middle - 0.2, max(x, chosen) + 0.2, middle + 0.2)


resistors = []


# sinks, one piece a row with strips alternating between sinkp and sinkn
assert devices["XM31"]["ng"] % 2 == 0 and devices["XM31"] == dict(devices["XM33"], nets=devices["XM31"]["nets"])
total = 2 * devices["XM31"]["ng"]
sink_strips = ["sinkp", "sinkn"] * (devices["XM31"]["ng"] // 2)
for index, start in enumerate(range(0, total, 14)):
    fingers = min(14, total - start)
    place("sink%d" % index, [edge("XM31"), ("sink%d" % index, "XM31", {"fingers": fingers,
          "drains": sink_strips[start // 2:(start + fingers) // 2]}), edge("XM31")], "ptap1")

# sink cascodes, common centroid over four rows
for index, name in enumerate(["XM30", "XM32", "XM32", "XM30"]):
    half = devices[name]["ng"] // 2 + (devices[name]["ng"] % 2 if index < 2 else 0)
    place("cascode%d" % index, [edge(name), ("%s_%d" % (name, index), name, {"fingers": half}), edge(name)], "ptap1")

# collector diode and cascode bias, then the cmfb1 trim amplifier
place("collect", each("XM29", "XM37"), "ptap1")
place("trim", balanced(each("XM38", "XM45"), each("XM46", "XM39", "XM41", "XM40", "XM47"), each("XM42", "XM34")),
      "ptap1")

# tails and drain followers, input pair, input-gated pair and its degeneration resistors
place("tail", each("XM20", "XM19") + [edge("XM8")] + each("XM8", "XM7", "XM9", "XM10") + [edge("XM10")] +
      each("XM21", "XM22"), "ptap1")
place("input", [edge("XM1")] + each("XM1", "XM2") + [edge("XM2")], "ptap1")
place("triode", [edge("XM5")] + each("XM5", "XM6") + [edge("XM6")], "ptap1")
for name in ("XR5", "XR6"):
    resistor_row(name)
tap("ptap1", *extent["ptap1"], y, spines["ptap1"][0])
ring_sides("ptap1", *extent["ptap1"])
y += 2.0
nmos_top = y

# pmos loads with the cmfb1 mirror and pull-ups, load cascodes with the common-mode copies
y += 1.5
pmos_bottom = y - 3.0
place("load", each("XM48", "XM49", "XM35", "XM43") + [edge("XM12")] + each("XM12", "XM11", "XM13", "XM14") +
      [edge("XM14")] + each("XM44", "XM36", "XM51", "XM50"), "ntap1", 0.5)
place("cascode", each("XM26") + [("space", 0.65), edge("XM16")] + each("XM16", "XM15", "XM17", "XM18") +
      [edge("XM18"), ("space", 0.65)] + each("XM28"), "ntap1", 0.5)

# output copies in one piece, drain strips in the order p n n p p n n p ...
copy_strips = ["copyn" if (index + 1) // 2 % 2 else "copyp" for index in range(devices["XM23"]["ng"])]
place("copy", [edge("XM23"), ("copy", "XM23", {"fingers": 2 * devices["XM23"]["ng"], "drains": copy_strips}),
               edge("XM24")], "ntap1", 0.5)
place("output", [edge("XM25")] + each("XM25", "XM27") + [edge("XM27")], "ntap1")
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
    "sourcep": ("input", 1), "sourcen": ("input", 2), "INP": ("input", 5), "INN": ("input", 6),
    "mirror": ("triode", 2), "degenp": ("triode", 4), "degenn": ("triode", 5), "VBP": ("load", 1), "pullp": ("load", 2), "pulln": ("load", 3),
    "VBLA": ("load", 4), "VBL": ("load", 5), "loadp": ("cascode", 1), "rangep": ("cascode", 2),
    "loadn": ("cascode", 3), "rangen": ("cascode", 4), "gatep": ("cascode", 20), "gaten": ("cascode", 21),
    "copyp": ("copy", 1), "copyn": ("copy", 2)}
for net, (key, track) in tracks.items():
    trunks[net] = round(rows[key] - 1.3 + 0.65 * track, 3)
levels = sorted(trunks.values())
assert all(upper - lower > 0.6 for lower, upper in zip(levels, levels[1:])), "two trunks too close"

for piece in pieces.values():
    connect(piece)
for net, x, middle in resistors:
    connect_resistor(net, x, middle)

# drain capacitors over the sinks: bottom plates on VDDA from below, top plates to islands on their trunks
for name, side in (("XC52", -1), ("XC53", 1)):
    net, width, length = devices[name]["nets"][0], devices[name]["w"], devices[name]["l"]
    x0 = centre + 1.5 if side > 0 else centre - 1.5 - width
    assert trunks["VDDA"] < length - 2.0 and trunks[net] > length + 0.2, name
    pcell("cmim", x0, -1.5, w=microns(width), l=microns(length))
    for index in range(int(width // 5)):
        square("via4", x0 + 2.0 + 5.0 * index, trunks["VDDA"], 0.095)
        trunk_x["VDDA"].append(x0 + 2.0 + 5.0 * index)
    island = x0 + width / 2
    rect("tm1", island - 0.82, length - 2.5, island + 0.82, trunks[net] + 0.82)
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
