#!/usr/bin/env python3
"""The project's own check of two SG13G2 layout rules on a GDS: LU.b and the wide-metal spacings.

Prints one 'name = value' line a figure and exits 1 on any violation, 2 when the layout can't be judged.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# layer and datatype as in the kit's layer map (sg13g2.lyp) and its DRC layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

TIE_REACH_UM = 20.0

# rule, metal, least space, width that the wide line must exceed, parallel run that must be exceeded (um)
WIDE_SPACING = [("m1_e", "m1", 0.22, 0.3, 1.0), ("m1_f", "m1", 0.6, 10.0, 10.0)]
for _metal in ("m2", "m3", "m4", "m5"):
    WIDE_SPACING += [(f"{_metal}_e", _metal, 0.24, 0.39, 1.0), (f"{_metal}_f", _metal, 0.6, 10.0, 10.0)]
WIDE_SPACING.append(("tm2_br", "tm2", 5.0, 5.0, 50.0))

# a disk drawn as a polygon whose sides touch the circle, so that growing by it covers every point
# within the radius and reaches at most 0.01% beyond it; the axes and diagonals are exact
DISK_SIDES = 256


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not readable as a layout ({error})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    apothem = radius / math.cos(math.pi / DISK_SIDES)
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * (k + 0.5) / DISK_SIDES
        points.append(db.Point(round(apothem * math.cos(angle)), round(apothem * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(disk(radius)).merged()


def latchup(layout, top):
    """LU.b: N+ active outside an N-well, every part within 20 um of a substrate tie."""
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    nwell = shapes(layout, top, NWELL)

    # p-well as the kit's deck derives it: the cell's extent less NWell, PWell:block and the 1 nm
    # border of DigiSub
    digisub = shapes(layout, top, DIGISUB)
    border = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = db.Region(top.bbox()) - nwell - shapes(layout, top, PWELL_BLOCK) - border

    # the deck takes N+ as every Activ outside pSD and nSD:block, because nSD is implied and seldom
    # drawn, and a substrate tie as Activ under pSD in p-well
    psd = shapes(layout, top, PSD)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    reach = round(TIE_REACH_UM / dbu)
    far = nplus - grown(ties, reach)
    violations = far.count()

    # farthest N+ point from any tie, by bisection on the growth, to one database unit
    if nplus.is_empty():
        farthest = "none"
    elif ties.is_empty():
        farthest = "inf"
    else:
        box = top.bbox()
        low, high = 0, box.width() + box.height()
        for _ in range(64):
            if high - low <= 1:
                break
            middle = (low + high) // 2
            if (nplus - grown(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        farthest = round(high * dbu, 4)
    return [("lu_b_violations", violations), ("lu_b_farthest_um", farthest)]


def wide_spacing(layout, top, rule, metal, space, width, run):
    """Space beside the part of a line wider than width, where the facing run exceeds run."""
    dbu = layout.dbu
    region = shapes(layout, top, METAL[metal])
    if rule == "tm2_br":
        # the kit does not apply this rule inside inductor regions
        region = region - shapes(layout, top, IND)
    half = round(width / dbu / 2)
    wide = region.sized(-half).sized(half)
    limit = round(space / dbu)
    least_run = round(run / dbu) + 1

    # unshielded, because a wide line's own edge shields it from a wide neighbour, and the check as
    # the kit writes it finds no space between two wide lines; the search goes twice as far as the
    # rule to report the least space that the rule looks at
    pairs = region.separation_check(wide, 2 * limit, min_projection=least_run, shielded=False)
    distances = [pair.distance() for pair in pairs.each()]
    close = db.EdgePairs()
    for pair in pairs.each():
        if pair.distance() < limit:
            close.insert(pair)
    violations = close.polygons(1).merged().count()
    least = round(min(distances) * dbu, 4) if distances else "none"
    return [(f"{rule}_violations", violations), (f"{rule}_least_um", least)]


def check(path, top_name=None):
    layout, top = load(path, top_name)
    figures = latchup(layout, top)
    for rule in WIDE_SPACING:
        figures += wide_spacing(layout, top, *rule)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check, when the file has several top cells")
    arguments = parser.parse_args(argv)
    try:
        figures = check(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}")
    failed = sum(value for name, value in figures if name.endswith("_violations"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
