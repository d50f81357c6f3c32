#!/usr/bin/env python3
"""Our own measurement of latch-up rule LU.b and the wide-metal spacing rules on a GDS file."""
import argparse
import math
import re
import sys

import klayout.db as db

# GDS layer numbers from the kit's layer map
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# (wider than, parallel run above, least space) in um, for each metal
NORMAL = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
SPACING = {"Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)], "Metal2": NORMAL, "Metal3": NORMAL,
           "Metal4": NORMAL, "Metal5": NORMAL, "TopMetal2": [(5.0, 50.0, 5.0)]}
SEARCH_UM = 2.0  # spaces this much above a rule's value are not looked at


class RuleError(Exception):
    pass


def load(path, netlist=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError for unreadable streams
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    if netlist is not None:
        try:
            text = open(netlist).read()
        except OSError as error:
            raise RuleError(f"cannot read {netlist}: {error}") from None
        if not re.search(rf"(?im)^\.subckt\s+{re.escape(top.name)}\s", text):
            raise RuleError(f"{netlist} holds no subcircuit {top.name}, the top cell of {path}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()
    return layout, region


def um(layout, value):
    return value * layout.dbu


def circle(radius, points=256):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(layout, region):
    """Largest distance from any N+ point outside an n-well to the nearest substrate tie, in um."""
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    if activ.is_empty():
        raise RuleError("no Activ shapes")
    if psd.is_empty():
        raise RuleError("no pSD shapes, so no substrate tie")
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ outside n-wells but no substrate tie")

    # bisect on the radius that grows the ties over every N+ point
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(box.width() + box.height())
    step = round(0.001 / layout.dbu)
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return um(layout, high)


def spacing(layout, region):
    """Least margin of the space beside a wide line against the rule, in um, and the layer it is on."""
    worst, where, measured = math.inf, None, False
    for name, layer in METALS.items():
        metal = region(layer)
        if metal.is_empty():
            continue
        measured = True
        for wider, run, least in SPACING[name]:
            margin = wide_space(layout, metal, wider, run, least)
            if margin < worst:
                worst, where = margin, name
    if not measured:
        raise RuleError("no metal shapes")
    return worst, where


def wide_space(layout, metal, wider, run, least):
    """Least (space - least) between a line wider than 'wider' and any other shape, over a run above 'run'."""
    grid = 5  # database units, the kit's 5 nm grid
    half = (round(wider / layout.dbu) + grid) // 2
    search = round((least + SEARCH_UM) / layout.dbu)
    projection = round(run / layout.dbu) + 1
    worst = SEARCH_UM
    for polygon in metal.interacting(metal.sized(-half).sized(half)).each():
        piece = db.Region(polygon)
        wide = piece.sized(-half).sized(half) & piece
        others = metal.interacting(piece.sized(search)) - piece
        if others.is_empty():
            continue
        pairs = wide.separation_check(others, search, False, db.Metrics.Projection, None, projection)
        for pair in pairs.each():
            worst = min(worst, um(layout, pair.distance()) - least)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="a netlist that must hold the GDS's top cell, so the figures are its own")
    args = parser.parse_args()
    try:
        layout, region = load(args.gds, args.netlist)
        distance = latchup(layout, region)
        margin, where = spacing(layout, region)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_worst_um = {distance:.3f}")
    print(f"wide_space_margin_um = {margin:.3f}")
    print(f"least spacing margin on {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
