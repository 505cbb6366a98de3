import itertools
import math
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


# floorplan: nmos rows from the bottom, pmos rows above them, every row centred on one line
centre = 75.0
extent = {"ptap1": (centre - 74.1, centre + 72.6), "ntap1": (centre - 72.6, centre + 72.6)}
spines = {"ptap1": (centre - 73.5,), "ntap1": (centre - 72.0, centre + 72.0)}
bars = {}
trunks = {}
twins = {}
pieces = {}
rows = {}
resistors = []
side_heads = []
y = 0.0

# metal3 drops as x, lowest, highest and net, checked against each other as they are drawn
verticals = []
drops = []
trunk_x = {}


def trunk_y(net, x):
    """the net's metal4 track at x, the tracks of a twisted pair swapped right of the centre line"""
    return trunks[twins[net]] if net in twins and x > centre else trunks[net]


def line(net, x, y):
    return (x, min(y, trunk_y(net, x)) - 0.25, max(y, trunk_y(net, x)) + 0.25, net)


def clash(new, old):
    x, y0, y1, net = new
    other_x, other_y0, other_y1, other_net = old
    near = abs(other_x - x) < 0.62 and (other_net != net or other_x != x)
    return near and y0 < other_y1 + 0.35 and other_y0 < y1 + 0.35


def near_twist(new):
    """whether a drop would pass a crossing of two twisted trunks at the centre line"""
    x, y0, y1, _ = new
    return abs(x - centre) < 1.2 and any(y0 < trunks[net] < y1 for net in twins)


def drop(net, x, y, level):
    """stacks vias from metal1 or metal2 up to metal3 at y and runs metal3 to the net's metal4 trunk"""
    verticals.append(line(net, x, y))
    drops.append((net, x, y))
    _, y0, y1, _ = verticals[-1]
    rect("m3", x - 0.15, y0, x + 0.15, y1)
    if level == 1:
        square("via1", x, y, 0.095)
        rect("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    square("via2", x, y, 0.095)
    square("via3", x, trunk_y(net, x), 0.095)
    trunk_x.setdefault(net, []).append(x)


def slots(x0, x1, pitch=0.65):
    """metal3 places over a bus, nearest its middle first, mirrored on the right half of the cell"""
    middle = (x0 + x1) / 2
    count = int((x1 - x0 - 0.3) / pitch / 2)
    signs = (-1, 1) if middle > centre else (1, -1)
    return [middle + sign * index * pitch for index in range(count + 1) for sign in signs][1:] or [middle]


def mos(name, x, y, fingers=None, drains=None, gate=None, tied=False):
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

    # a piece right of the centre line is wired as the mirror image of one on the left
    if x + width / 2 > centre + 0.01:
        strips.reverse()

    # gate strap
    for index in range(fingers):
        gx = x + 0.34 + index * pitch
        rect("poly", gx, y + height + 0.1, gx + device["l"], y + height + 0.7)
        square("cont", gx + device["l"] / 2, y + height + 0.5, 0.08)
    rect("poly", x + 0.34, y + height + 0.3, x + width - 0.34, y + height + 0.7)
    rect("m1", x, y + height + 0.35, x + width, y + height + 0.65)

    # sources, on a rail straight into the tie bar below
    rail = tied or source_net in ("VSSA", "VDDA")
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


def needs(piece):
    """the drops of a piece as net, metal3 places, height and the metal they start from"""
    y, height = piece["y"], piece["height"]
    places = slots(piece["x0"], piece["x1"])
    clear = [x for x in places if all(abs(x - drain) > 0.52 for drain in piece["strips"][1::2])]
    wanted = [(piece["gate"], clear, y + height + 0.5, 1)]
    if piece["source"] not in ("VSSA", "VDDA"):
        wanted.append((piece["source"], places, y - 0.65, 1))
    wanted.append((piece["drains"][0], places, y + height + 1.15, 2))
    if len(piece["drains"]) > 1:
        wanted.append((piece["drains"][1], places, y - 0.65, 2))
    return wanted


def connect(*halves):
    """drops from the buses of one piece, or of a piece on the left and its mirror image on the right"""
    wanted = [needs(piece) for piece in halves]
    assert len(set(map(len, wanted))) == 1, halves[0]["key"]
    for requests in zip(*wanted):
        # a rail's drop may pass a twist only when nothing else is free, as in a netlist with a slip in it
        for strict in (True, False):
            for x in requests[0][1]:
                lines = [line(net, place_x, height) for (net, _, height, _), place_x in zip(requests, (x, 2 * centre - x))]
                crossed = any(clash(new, old) for new in lines for old in verticals)
                if strict or requests[0][0] not in ("VDDA", "VSSA"):
                    crossed = crossed or any(map(near_twist, lines))
                if not crossed and not (len(lines) == 2 and clash(*lines)):
                    break
            else:
                continue
            break
        else:
            raise RuntimeError("no free metal3 place for %s of %s" % (requests[0][0], halves[0]["key"]))
        for (net, _, height, level), new in zip(requests, lines):
            drop(net, new[0], height, level)


def partner(piece):
    """the piece at the mirror place in the same row, if there is one"""
    for other in pieces.values():
        facing = (abs(other["x0"] + piece["x1"] - 2 * centre) < 0.001 and
                  abs(other["x1"] + piece["x0"] - 2 * centre) < 0.001)
        if other is not piece and other["y"] == piece["y"] and facing:
            return other
    return None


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


def tap(kind, x0, x1, y):
    """a tie bar below a row, reaching the rails' metal3 spines"""
    height = 0.8 if kind == "ptap1" else 1.0
    pcell(kind, x0, y - 1.1 - height, w=microns(x1 - x0), l=microns(height))
    bar = y - 1.1 - height / 2
    for spine in spines[kind]:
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


def row(y, items, taps, gap=1.0):
    """places pieces left to right about the centre line and returns them by name"""
    placed = {}
    x = centre - (sum(item_width(item) for item in items) + gap * (len(items) - 1)) / 2
    assert extent[taps][0] + 1.0 < x < centre, "row too wide at y=%.2f" % y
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
        placed[key] = dict(mos(name, x, y, **options), key=key)
        x = placed[key]["x1"] + gap
    tap(taps, *extent[taps], y)
    return placed


def balanced(left, middle, right, gap=1.0):
    """pads the shorter side so that the middle items sit on the centre line"""
    difference = sum(map(item_width, left)) - sum(map(item_width, right)) + gap * (len(left) - len(right))
    if difference > gap:
        return left + middle + right + [("space", difference - gap)]
    if difference < -gap:
        return [("space", -difference - gap)] + left + middle + right
    return left + middle + right


def finger(name):
    return devices[name]["w"] / devices[name]["ng"]


def edge(name):
    """a dummy finger with the length and width of the device beside it"""
    return ("dummy", devices[name]["kind"], devices[name]["l"], finger(name))


def each(*names):
    return [(name, name) for name in names]


def group(key, order, **options):
    """a matched group, its pieces in the given order between two dummies"""
    items = [edge(order[0])]
    for index, name in enumerate(order):
        count = order.count(name)
        assert devices[name]["ng"] % count == 0, "%s does not split into %d pieces" % (name, count)
        extra = {option: value[name] for option, value in options.items() if name in value}
        items.append(("%s_%d" % (key, index), name, dict(extra, fingers=devices[name]["ng"] // count)))
    return items + [edge(order[-1])]


def interleave(first, second, count):
    """count pieces of each device, every piece facing one of the other device across the centre line"""
    order = [None] * (2 * count)
    for index in range(count):
        outer = index % 4 in (0, 3)
        order[index], order[-1 - index] = (first, second) if outer else (second, first)
    return order


def place(key, items, taps, spacing=0.0):
    global y
    rows[key] = y
    pieces.update(row(y, items, taps))
    heights = [item[3] if item[0] == "dummy" else finger(item[1]) for item in items if item[0] != "space"]
    y += max(heights) + 3.6 + spacing


def side_resistors(left, right):
    """two resistors along a row of their own, one at each end, the right one the mirror image of the left, so
    that their outer heads lie above the drain capacitors at the cell's edges; side_heads gets each one's
    outer head and then its inner head, which connect_resistors wires"""
    global y
    device = devices[left]
    assert devices[right] == dict(device, nets=devices[right]["nets"]), right
    rows[left] = y
    x = centre - min(centre - extent["ptap1"][0], extent["ptap1"][1] - centre) + 2.5
    cell = layout.create_cell("rppd", "SG13_dev", {"w": microns(device["w"]), "l": microns(device["l"]), "b": "0"})
    placement = pya.DTrans(pya.DTrans.R270, pya.DVector(x, y))
    middle = y - device["w"] / 2
    for name, mirror in ((left, False), (right, True)):
        inner_net, outer_net = devices[name]["nets"][:2]
        heads = {outer_net: x - 0.28, inner_net: x + device["l"] + 0.28}
        if mirror:
            placement = pya.DTrans(pya.DTrans.M90, pya.DVector(2 * centre, 0)) * placement
            heads = {key: 2 * centre - value for key, value in heads.items()}
        top.insert(pya.DCellInstArray(cell.cell_index(), placement))
        side_heads.extend((net, head, middle) for net, head in heads.items())
    tap("ptap1", *extent["ptap1"], y)
    y += device["w"] + 3.6


def resistor_row(name, mirrored=False):
    """a poly resistor laid along its own row over a tie bar; its VSSA end is strapped down to the bar"""
    global y
    device = devices[name]
    net, ground = device["nets"][:2]
    assert ground == "VSSA", name
    rows[name] = y
    x = centre - device["l"] / 2
    cell = layout.create_cell("rppd", "SG13_dev", {"w": microns(device["w"]), "l": microns(device["l"]), "b": "0"})
    placement = pya.DTrans(pya.DTrans.R270, pya.DVector(x, y))
    heads = {net: x - 0.28, ground: x + device["l"] + 0.28}
    if mirrored:
        placement = pya.DTrans(pya.DTrans.M90, pya.DVector(2 * centre, 0)) * placement
        heads = {key: 2 * centre - value for key, value in heads.items()}
    top.insert(pya.DCellInstArray(cell.cell_index(), placement))
    middle = y - device["w"] / 2
    rect("m1", heads[ground] - 0.15, y - 1.4, heads[ground] + 0.15, middle + 0.2)
    resistors.append((net, heads[net], middle))
    tap("ptap1", *extent["ptap1"], y)
    y += device["w"] + 3.6


def isolated(key, groups):
    """each follower's pieces side by side over its own sink, in a p-well of their own whose tap is strapped
    to their source; the drain bus of a piece on VDDA is joined to the well's ring"""
    global y
    rows[key] = y
    tap("ptap1", *extent["ptap1"], y)

    # the rings keep NW.f and NBL.f clear of the tie bars below and above the row
    base = y + 2.6
    gap = 1.0
    for names, sink in groups:
        source = devices[sink]["nets"][0]
        assert all(devices[name]["nets"][2:] == [source] * 2 for name in names), names
        assert len(set(finger(name) for name in names)) == 1, names
        widths = [item_width((name, name)) for name in names]
        height = finger(names[0])
        x = round((pieces[sink]["x0"] + pieces[sink]["x1"] - sum(widths) - gap * (len(names) - 1)) / 2, 3)
        first = x
        for name, width in zip(names, widths):
            pieces[name] = dict(mos(name, x, base, tied=True), key=name)
            if devices[name]["nets"][0] == "VDDA":
                for via_x in (x + 0.15, x + width - 0.15):
                    square("via1", via_x, base + height + 1.15, 0.095)
            x += width + gap
        width = x - gap - first

        # Magic joins the p-wells that it grows around active areas only across gaps of about 1.1 um, and a
        # body cut off from its tap extracts as a floating net. The tap therefore sits 0.9 um under the device.
        pcell("ptap1", first, base - 1.7, w=microns(width), l="0.8u")

        # The hole clears every active area by 0.6 um, which with the ring's 0.65 um over the buried layer
        # meets the 1.24 um enclosure of nmosi.b. Its top puts the ring's metal1 under the drain buses.
        left, bottom, right, top = first - 0.6, base - 2.3, first + width + 0.6, base + height + 0.61
        pcell("isolbox", left, bottom, l=microns(right - left + 2.1), w=microns(top - bottom + 2.1), cont_ring="O")
    y = base + max(finger(names[0]) for names, _ in groups) + 3.9


def connect_resistors(heads):
    """m1 from each head to a metal3 place, the same distance out for every head, then to the net's trunk"""
    for index in range(16):
        places = [x + (0.65 if x > centre else -0.65) * index for _, x, _ in heads]
        if not any(clash(line(net, place_x, middle), old) for (net, _, middle), place_x in zip(heads, places)
                   for old in verticals):
            break
    else:
        raise RuntimeError("no free metal3 places for the resistor heads")
    for (net, x, middle), place_x in zip(heads, places):
        drop(net, place_x, middle, 1)
        rect("m1", min(x, place_x) - 0.2, middle - 0.2, max(x, place_x) + 0.2, middle + 0.2)

    # every drop runs up to the highest head, so that the drops of the two rows have the same length
    highest = max(middle for _, _, middle in heads) + 0.25
    for (net, _, middle), place_x in zip(heads, places):
        if middle + 0.25 < highest:
            verticals.append((place_x, middle, highest, net))
            rect("m3", place_x - 0.15, middle, place_x + 0.15, highest)


def stub(net, x, y0, y1):
    """a metal3 stub hanging from the net's trunk, as long as the drops around it allow"""
    level = trunk_y(net, x)
    far = y1 if abs(y0 - level) < abs(y1 - level) else y0
    while abs(far - level) > 1.5:
        new = (x, min(level - 0.25, far), max(level + 0.25, far), net)
        if not any(clash(new, old) for old in verticals):
            verticals.append(new)
            rect("m3", x - 0.15, new[1], x + 0.15, new[2])
            square("via3", x, level, 0.095)
            trunk_x[net].append(x)
            return
        far += 0.1 if far < level else -0.1


# sinks, one piece a row with strips alternating between sinkp and sinkn
assert devices["XM31"]["ng"] % 2 == 0 and devices["XM31"] == dict(devices["XM33"], nets=devices["XM31"]["nets"])
total = 2 * devices["XM31"]["ng"]
sink_strips = ["sinkp", "sinkn"] * (devices["XM31"]["ng"] // 2)
for index, start in enumerate(range(0, total, 14)):
    fingers = min(14, total - start)
    place("sinks_%d" % index, [edge("XM31"), ("sinks_%d" % index, "XM31", {
        "fingers": fingers, "drains": sink_strips[start // 2:(start + fingers) // 2]}), edge("XM33")], "ptap1")
last_sinks = "sinks_%d" % index

# sink cascodes, a quad over four rows with the odd fingers in the outer rows
assert devices["XM30"] == dict(devices["XM32"], nets=devices["XM30"]["nets"])
share, extra = divmod(devices["XM30"]["ng"], 4)
for index, order in enumerate((["XM30", "XM32"], ["XM32", "XM30"], ["XM32", "XM30"], ["XM30", "XM32"])):
    key = "sink_cascodes_%d" % index
    fingers = share + ((0, 3, 1, 2).index(index) < extra)
    place(key, [edge(order[0])] + [("%s_%d" % (key, side), name, {"fingers": fingers})
                                   for side, name in enumerate(order)] + [edge(order[1])], "ptap1")

# collector diode split to both sides of the cascode bias
assert devices["XM29"]["ng"] % 2 == 0
halves = {"fingers": devices["XM29"]["ng"] // 2}
place("collector", [("collector_0", "XM29", halves), ("XM37", "XM37"), ("collector_1", "XM29", halves)], "ptap1")

# cmfb1 trim amplifier, the reference XM41 split to both sides of the sense pair
assert devices["XM41"]["ng"] % 2 == 0
reference = {"fingers": devices["XM41"]["ng"] // 2}
single = {"fingers": 1}
padding = ("space", item_width(("XM45", "XM45")) - item_width(("XM42", "XM42")) - 1.0)
assert padding[1] >= 0
# the cascode bias diode and the mirror's sink are split the same way, each half beside its own image
assert devices["XM38"]["ng"] == devices["XM34"]["ng"] == 2
place("trim_amplifier", balanced(
    [edge("XM38"), ("cascodemid_0", "XM38", single), ("mirror_0", "XM34", single)] + each("XM45", "XM46") +
    [("reference_0", "XM41", reference)],
    group("sense_pair", interleave("XM39", "XM40", devices["XM39"]["ng"])),
    [("reference_1", "XM41", reference)] + each("XM47", "XM42") + [padding] +
    [("mirror_1", "XM34", single), ("cascodemid_1", "XM38", single), edge("XM34")]),
    "ptap1")

# tails in common centroid between the followers' sinks
place("tails", [edge("XM20")] + each("XM20") +
      group("tails", ["XM8", "XM7", "XM9", "XM10"] * 2) +
      each("XM22") + [edge("XM22")], "ptap1")

# drain followers, bodies on their sources: the always-on part beside the part that vbl switches off in range b
isolated("followers", [(["XM19", "XM19S"], "XM20"), (["XM21S", "XM21"], "XM22")])

# input-gated pair, with room above it for the trunks that it shares with the input pair
place("gated_pair", group("gated_pair", interleave("XM5", "XM6", 2)), "ptap1", 1.3)

# input pair and the degeneration resistors
place("input_pair", group("input_pair", interleave("XM1", "XM2", devices["XM1"]["ng"])), "ptap1")
# the drain zero resistors in a row of their own, one at each end; of the degeneration resistors the second is
# mirrored, so that the two heads and their drops face each other across the centre line
side_resistors("XR52", "XR53")
resistor_row("XR5")
resistor_row("XR6", mirrored=True)
tap("ptap1", *extent["ptap1"], y)
ring_sides("ptap1", *extent["ptap1"])
y += 2.0
nmos_top = y

# pmos loads with the cmfb1 mirror and pull-ups, then the load cascodes
y += 1.5
pmos_bottom = y - 3.0
# the cmfb1 diode and its copy are split to both sides, so that sense and trim drop on both halves
assert devices["XM43"]["ng"] == devices["XM44"]["ng"] == 2
place("loads", [edge("XM48")] + each("XM48", "XM49", "XM35") + [("sense_0", "XM43", single), ("trim_0", "XM44", single)] +
      group("triode_loads", ["XM12", "XM11", "XM13", "XM14"] * 2) +
      [("trim_1", "XM44", single), ("sense_1", "XM43", single)] + each("XM36", "XM51", "XM50") + [edge("XM50")],
      "ntap1", 0.5)
# the followers' switches at the ends of the cascodes' row
place("load_cascodes", each("XM19W") + group("load_cascodes", ["XM16", "XM15", "XM17", "XM18"]) + each("XM21W"), "ntap1", 0.5)

# output copies, the common-mode copies beside them in the same row
# The copy trunks are the only trunks over the copies and sit midway between the VDDA rail below and the tie
# bar above, so that copyp and copyn couple equally to VDDA. The row spacing is chosen to put two tracks there.
assert devices["XM23"]["ng"] % 2 == 0
copy_track = math.ceil((finger("XM23") + 3.45) / 1.3)
place("copies", group("copies", interleave("XM23", "XM24", devices["XM23"]["ng"] // 2)), "ntap1",
      1.3 * copy_track - finger("XM23") - 2.95)
place("output_copies", [edge("XM26"), ("common_mode_copies_0", "XM26"), ("output_copies_0", "XM25"),
                        ("output_copies_1", "XM27"), ("common_mode_copies_1", "XM28"), edge("XM28")], "ntap1")
tap("ntap1", *extent["ntap1"], y)
ring_sides("ntap1", *extent["ntap1"])
pmos_top = y

# n-well over the pmos rows and their ties
rect("nwell", extent["ntap1"][0] - 0.9, pmos_bottom, extent["ntap1"][1] + 0.9, pmos_top - 0.5)

# metal4 trunks by row and track
# gatep and gaten drop only on their own halves of the cell, so they share one track, as do zerop and zeron.
tracks = {
    "sinkp": (last_sinks, 2), "sinkn": (last_sinks, 5),
    "collect": ("sink_cascodes_1", 2), "cascode": ("sink_cascodes_1", 5),
    "OUTP": ("collector", 3), "OUTN": ("collector", 4), "cascodemid": ("collector", 6),
    "trim": ("trim_amplifier", 3), "cmtail": ("trim_amplifier", 4), "VCM1": ("trim_amplifier", 5),
    "sense": ("trim_amplifier", 6),
    "VBN": ("tails", 0), "stackp": ("tails", 3), "stackn": ("tails", 4),
    "degenp": ("gated_pair", 0), "degenn": ("gated_pair", 1), "INP": ("gated_pair", 8), "INN": ("gated_pair", 9),
    "sourcep": ("input_pair", 0), "sourcen": ("input_pair", 1), "VDDA": ("input_pair", 8),
    "drainp": ("input_pair", 13), "drainn": ("input_pair", 14), "zerop": ("input_pair", 12), "zeron": ("input_pair", 12),
    "mirror": ("XR6", 2),
    "VBP": ("loads", 1), "pullp": ("loads", 2), "pulln": ("loads", 3), "VBLA": ("loads", 4), "VBL": ("loads", 5),
    "followp": ("load_cascodes", 10), "follown": ("load_cascodes", 11),
    "loadp": ("load_cascodes", 1), "loadn": ("load_cascodes", 2), "rangep": ("load_cascodes", 3),
    "rangen": ("load_cascodes", 4), "gatep": ("load_cascodes", 8), "gaten": ("load_cascodes", 8),
    "copyp": ("copies", copy_track), "copyn": ("copies", copy_track + 1)}
for net, (key, track) in tracks.items():
    trunks[net] = round(rows[key] - 1.3 + 0.65 * track, 3)

# The nets of a pair swap tracks at the centre line, so that every drop on one half crosses the mirror
# image of what its partner's drop crosses on the other half.
for first, second in (("OUTP", "OUTN"), ("stackp", "stackn"), ("degenp", "degenn"), ("INP", "INN"),
                      ("sourcep", "sourcen"), ("drainp", "drainn"), ("pullp", "pulln"), ("loadp", "loadn"),
                      ("rangep", "rangen"), ("copyp", "copyn"), ("followp", "follown")):
    assert abs(abs(trunks[first] - trunks[second]) - 0.65) < 0.001, first
    twins[first], twins[second] = second, first

# narrow pieces have the fewest metal3 places, so they are connected first, and of equal widths the input
# pair's pieces at the centre line, whose places the twisted trunks narrow further
connected = set()
for piece in sorted(pieces.values(), key=lambda item: (item["x1"] - item["x0"], not item["key"].startswith("input_pair"))):
    if piece["key"] not in connected:
        pair = sorted(filter(None, (piece, partner(piece))), key=lambda item: item["x0"])
        connect(*pair)
        connected.update(item["key"] for item in pair)
connect_resistors(resistors)
# the outer heads (every other entry, from the first) apart from the inner ones, so that a crowded place inward
# does not push the outer drops into the rings
connect_resistors(side_heads[0::2])
connect_resistors(side_heads[1::2])

# A net that serves both halves gets a stub at the mirror place of every drop that has no image of its
# own, so that the nets of a pair see the same wiring of it on their two sides.
for x, y0, y1, net in list(verticals):
    single = net not in twins and net not in ("gatep", "gaten", "zerop", "zeron", "sinkp", "sinkn", "VSSA")
    image = [old for old in verticals if old[3] == net and abs(old[0] + x - 2 * centre) < 0.01]
    if single and abs(x - centre) > 0.7 and not image:
        stub(net, 2 * centre - x, y0, y1)

# drain capacitors at the outer edges, hung below the drain trunks so that the VDDA trunk runs under them;
# each top plate goes up to the trunk of its zero resistor's outer head
cap_top = min(trunks["drainp"], trunks["drainn"]) - 2.0
for name, side in (("XC52", -1), ("XC53", 1)):
    net, width, length = devices[name]["nets"][0], devices[name]["w"], devices[name]["l"]
    x0 = centre - 71.0 if side < 0 else centre + 71.0 - width
    assert cap_top - length + 1.0 < trunks["VDDA"] < cap_top - 1.0 and width < 70.0, name
    pcell("cmim", x0, cap_top - length, w=microns(width), l=microns(length))
    island = round((x0 + width / 2) / 0.005) * 0.005
    count = max(1, int(width // 5))
    for index in range(count):
        square("via4", island + 5.0 * (index - (count - 1) / 2), trunks["VDDA"], 0.095)
        trunk_x["VDDA"].append(island + 5.0 * (index - (count - 1) / 2))
    rect("tm1", island - 0.82, cap_top - 1.0, island + 0.82, trunk_y(net, island) + 0.82)
    square("topvia1", island, trunk_y(net, island), 0.21)
    square("m5", island, trunk_y(net, island), 0.5)
    square("via4", island, trunk_y(net, island), 0.095)
    trunk_x[net].append(island)

# rails
rect("m3", spines["ptap1"][0] - 0.4, -2.0, spines["ptap1"][0] + 0.4, nmos_top)
for spine in spines["ntap1"]:
    rect("m3", spine - 0.4, trunks["VDDA"] - 0.4, spine + 0.4, pmos_top - 1.0)
    square("via3", spine, trunks["VDDA"], 0.095)
    trunk_x["VDDA"].append(spine)

# trunks from the first drop to the last
spans = []


def trunk(net, y, x0, x1):
    rect("m4", x0, y - 0.15, x1, y + 0.15)
    spans.append((net, y, x0, x1))


for net, xs in trunk_x.items():
    left, right = [x for x in xs if x < centre], [x for x in xs if x > centre]
    if net not in twins or not left or not right:
        middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.2, 1.0)
        trunk(net, trunk_y(net, xs[0]), middle - half, middle + half)
        continue
    assert len(left) + len(right) == len(xs), net
    lower, upper = trunks[net], trunks[twins[net]]

    # a twisted pair crosses at the centre line, the first net in metal4 and the second over it in metal5
    if lower < upper:
        trunk(net, lower, min(left) - 0.2, centre + 0.15)
        trunk(net, upper, centre - 0.15, max(right) + 0.2)
        rect("m4", centre - 0.15, lower - 0.15, centre + 0.15, upper + 0.15)
    else:
        trunk(net, lower, min(left) - 0.2, centre - 0.6)
        trunk(net, upper, centre + 0.6, max(right) + 0.2)
        for x, y in ((centre - 0.8, lower), (centre + 0.8, upper)):
            square("via4", x, y, 0.095)
        rect("m5", centre - 0.95, upper - 0.15, centre - 0.65, lower + 0.15)
        rect("m5", centre - 0.95, upper - 0.15, centre + 0.95, upper + 0.15)
for (first, first_y, first_x0, first_x1), (second, second_y, second_x0, second_x1) in itertools.combinations(spans, 2):
    apart = first_x1 + 0.3 < second_x0 or second_x1 + 0.3 < first_x0
    assert abs(first_y - second_y) > 0.6 or apart or first == second, "trunks of %s and %s too close" % (first, second)

# mirror pairs and VDDA must come out as mirror images about the centre line
for first, second in (("OUTP", "OUTN"), ("copyp", "copyn"), ("drainp", "drainn"), ("gatep", "gaten"), ("VDDA", "VDDA")):
    image = sorted((round(2 * centre - x, 3), round(y, 3)) for net, x, y in drops if net == first)
    assert image == sorted((round(x, 3), round(y, 3)) for net, x, y in drops if net == second), first

# port labels
for net in ("VDDA", "INP", "INN", "OUTP", "OUTN", "VBL", "VBLA", "VBN", "VBP", "VCM1"):
    x = min(trunk_x[net]) + 0.3 if net in twins else (min(trunk_x[net]) + max(trunk_x[net])) / 2
    rect("m4pin", x - 0.5, trunk_y(net, x) - 0.15, x + 0.5, trunk_y(net, x) + 0.15)
    for layer in ("m4pin", "m4text"):
        top.shapes(layers[layer]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, trunk_y(net, x)))))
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
