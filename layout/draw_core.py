#!/usr/bin/env python3
"""Draw meeda_core as a common-centroid unit array and write build/gds/meeda_core.gds."""
import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# GDS layers of the kit
ACTIV, GATPOLY, CONT, NWELL, PSD, SUBSTRATE = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (40, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {level: (layer, 25) for level, (layer, _) in METAL.items()}

SUPPLIES = ("vdd", "vss")
DUMMY = "dummy of "
PITCH = 0.45  # M2 track and M4 trunk pitch
TRACK = 0.22  # M2 track and M4 trunk width
RAIL = 1.0   # M3 supply rail width
ROW_LIMIT = 200.0
TRACK_SPACE = 0.5  # end to end, two nets on one track
GAPS = {"P": 0.8, "N": 0.8, "R": 1.5, "C": 3.0}
WELL_GAP = 2.8  # n-wells on different nets, 1.8 um apart


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Netlists

def read_subcircuits(*paths):
    cells = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": [word.lower() for word in words[2:]], "devices": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                cells[name]["devices"].append({"name": words[0].lower(), "nodes": nodes[:-1],
                                               "model": nodes[-1], "params": params})
    return cells


def flatten(cells, top):
    """Devices of top's subcircuits, nets named as in top; inner nets get their instance's prefix."""
    devices = {}
    for instance in cells[top]["devices"]:
        child = cells[instance["model"]]
        mapping = dict(zip(child["ports"], instance["nodes"]))
        for device in child["devices"]:
            nodes = [mapping.get(node, f"{instance['name']}_{node}") for node in device["nodes"]]
            devices[f"{instance['name']}/{device['name']}"] = dict(device, nodes=nodes)
    return devices


def microns(text):
    return float(text.lower().rstrip("u"))


# Kit devices

class Kit:
    """Generates the kit's PCells one at a time through KLayout and hands them to gdstk."""

    def __init__(self):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

        # The kit's PCell package writes and removes fixed file names in the
        # temporary folder as it loads, so two builds at once broke each other.
        # Each build gets a temporary folder of its own.
        self.scratch = tempfile.TemporaryDirectory(prefix="meeda_pcells_")
        tempfile.tempdir = self.scratch.name
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = klayout.db
        self.layout = klayout.db.Layout()
        self.made = {}

    def cell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = (f"{kind}_{len(self.made)}", self.layout.create_cell(kind, "SG13_dev", params))
        return self.made[key][0]

    def export(self, library):
        """Static copies of the generated cells, under names of our own."""
        plain = self.db.Layout()
        plain.dbu = self.layout.dbu
        for name, cell in self.made.values():
            plain.create_cell(name).copy_tree(cell)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pcells.gds")
            plain.write(path)
            cells = gdstk.read_gds(path, unit=1e-6).cells
        for cell in cells:
            if cell.name in {name for name, _ in self.made.values()}:
                library.add(cell.flatten())


class Element:
    """A placed device: its cell, x extent from 0 to width, and pins at its bottom and top edges."""

    def __init__(self, name, cell, width, bottom, top, low, high, floor, ceiling, well=None, kind="N"):
        self.name, self.cell, self.width = name, cell, width
        self.bottom, self.top = bottom, top      # [(x, net)]
        self.low, self.high = low, high          # where the pins' stubs start
        self.floor, self.ceiling = floor, ceiling
        self.well, self.kind = well, kind
        self.shapes = []                     # (layer, x0, y0, x1, y1) in element coordinates
        self.x = self.y = 0.0
        self.origin, self.rotation = (0.0, 0.0), 0.0


def mos(kit, name, nodes, params):
    drain, gate, source, bulk = nodes
    w, l, ng = microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))
    model = "pmos" if "pmos" in params.get("model", "") else "nmos"
    cell = kit.cell(model, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    height = snap(w / ng)
    pitch = l + 0.38
    strips = [snap(i * pitch + 0.15) for i in range(ng + 1)]
    gates = [snap(0.34 + i * pitch + l / 2) for i in range(ng)]
    bottom = [(x, source if i % 2 == 0 else drain) for i, x in enumerate(strips)]
    element = Element(name, cell, snap(ng * pitch + 0.3), bottom, [], 0.1, snap(height + 0.4), -0.18, snap(height + 0.58),
                      bulk if model == "pmos" else None, "P" if model == "pmos" else "N")

    # gate bar above the channel, contacted over every finger
    bar_left = min(0.34, gates[0] - 0.15)
    bar_right = max(0.34 + (ng - 1) * pitch + l, gates[-1] + 0.15)
    element.shapes.append((GATPOLY, bar_left, height + 0.18, bar_right, height + 0.58))
    for x in gates:
        element.shapes.append((CONT, x - 0.08, height + 0.30, x + 0.08, height + 0.46))
    element.shapes.append((METAL[1], gates[0] - 0.15, height + 0.28, gates[-1] + 0.15, height + 0.48))
    element.top = [(gates[len(gates) // 2], gate)]
    return element


def resistor(kit, name, nodes, params):
    """Turned on its side, both heads brought down to the band below."""
    w, l = microns(params["w"]), microns(params["l"])
    cell = kit.cell(params["model"], w=f"{w:g}u", l=f"{l:g}u")
    length = snap(l + 1.22)
    element = Element(name, cell, length, [(0.33, nodes[0]), (snap(length - 0.33), nodes[1])], [],
                      snap(w / 2 + 0.2), 0.0, 0.0, snap(w + 0.4), kind="R")
    element.origin = (0.61, snap(w + 0.2))
    element.rotation = -math.pi / 2
    return element


def capacitor(kit, name, nodes, params):
    """cmim laid over a row, the top plate first in the netlist; both plates come down to the row's lower band."""
    w, l = microns(params["w"]), microns(params["l"])
    cell = kit.cell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    element = Element(name, cell, w, [(0.9, nodes[1]), (snap(w - 1.6), nodes[0])], [], 0.0, 0.0, -0.6,
                      snap(l + 0.6), kind="C")
    element.plate, element.tall = nodes[1], l
    return element


def dummy(kit, like, index):
    """A copy of a unit with every terminal on its supply, which LVS drops."""
    supply = "vdd" if like.kind == "P" else "vss"
    element = mos(kit, f"dummy{index}", [supply] * 4, like.params)
    element.params = like.params

    # Source and drain strips tied up into the gate bar and on to the tap strip, so that a row of
    # pairs needs no supply rail below it for its two dummies.
    height = snap(element.high - 0.4)
    strips = [x for x, _ in element.bottom]
    for x in strips:
        element.shapes.append((METAL[1], x - 0.08, height - 0.3, x + 0.08, height + 0.48))
    element.shapes.append((METAL[1], strips[0] - 0.08, height + 0.28, strips[-1] + 0.08, height + 0.48))
    element.bottom = []
    return element


def stack(x, y, low, high, pads=True):
    """Vias from metal low up to metal high at one point, with a landing pad on each metal."""
    shapes = [(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)] if low == 1 else []
    for level in range(low, high):
        shapes.append((VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        if pads:
            shapes.append((METAL[level + 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    return shapes


def make(kit, devices, name):
    device = devices[name]
    model = device["model"]
    if model.startswith("sg13_lv"):
        element = mos(kit, name, device["nodes"], dict(device["params"], model=model))
    elif model in ("rppd", "rhigh"):
        element = resistor(kit, name, device["nodes"], dict(device["params"], model=model))
    elif model == "cap_cmim":
        element = capacitor(kit, name, device["nodes"], device["params"])
    else:
        raise SystemExit(f"{name}: no drawing for model {model}")
    element.params = dict(device["params"], model=model)
    return element


# Arrangement of the groups, top row first

def units(devices, pattern):
    return [name for name in devices if re.fullmatch(pattern, name)]


def dummies(names):
    """A shorted copy of the first and last unit at each end."""
    return [DUMMY + names[0]] + names + [DUMMY + names[-1]]


def mirrored(left, right):
    return left + right[::-1]


def interleave(*groups):
    out = []
    for index in range(max(len(group) for group in groups)):
        out += [group[index] for group in groups if index < len(group)]
    return out


def halves(names):
    return names[:len(names) // 2], names[len(names) // 2:]


def width(devices, names):
    """Width of a row of MOS units, as mos() draws them."""
    total = 0.0
    for name in names:
        params = devices[name]["params"]
        total += int(params.get("ng", 1)) * (microns(params["l"]) + 0.38) + 0.3 + GAPS["N"]
    return total


def fold(devices, names, rows=1):
    """names cut in order into as many rows as keep each within ROW_LIMIT, and at least rows."""
    count = max(rows, math.ceil(width(devices, names) / ROW_LIMIT))
    size, extra = divmod(len(names), count)
    parts, start = [], 0
    for index in range(count):
        end = start + size + (index < extra)
        parts.append(names[start:end])
        start = end
    return [part for part in parts if part]


def arrangement(devices):
    """Rows as (kind, instance names), top row first."""
    pick = lambda pattern: units(devices, pattern)
    rows = []

    # stage-2 loads, top sources, PMOS cascodes and the CMFB pair
    rows.append(("P", pick(r"xfdda/xinvp|xfdda/xnhp\d|xfdda/xinvhp|xfdda/xmhp\w|xcmfb/xinvap")
                 + mirrored(pick(r"xfdda/xmlp\d") + pick(r"xfdda/xmtop1") + pick(r"xfdda/xmpc1")
                            + pick(r"xcmfb/xmc1") + pick(r"xcmfb/xmi1"),
                            pick(r"xfdda/xmln\d") + pick(r"xfdda/xmtop2") + pick(r"xfdda/xmpc2")
                            + pick(r"xcmfb/xmc2") + pick(r"xcmfb/xmi2"))
                 + pick(r"xcmfb/xinvbp|xcmfb/xmrsw|xcmfb/xinvcp|xcmfb/xmbu|xcmfb/xmbd|xcmfb/xmit")
                 + pick(r"xcmfb/xms\d")))

    # tails side by side, A and B alternating, the CMFB tail pairs in the middle of the shortest rows
    tails = interleave(pick(r"xfdda/xmta\d+"), pick(r"xfdda/xmtb\d+"))
    cmfb_tails = interleave(pick(r"xcmfb/xmt1\w*"), pick(r"xcmfb/xmt2\w*")) + pick(r"xcmfb/xmrs|xcmfb/xmst")
    parts = fold(devices, tails, rows=len(fold(devices, tails + cmfb_tails)))
    shortest = sorted(range(len(parts)), key=lambda index: (width(devices, parts[index]), -index))
    extras = {index: [] for index in range(len(parts))}
    for k in range(0, len(cmfb_tails), 2):
        extras[min(extras, key=lambda index: (width(devices, parts[index] + extras[index]), shortest.index(index)))] \
            .extend(cmfb_tails[k:k + 2])
    for index, part in enumerate(parts):
        middle = len(part) // 2
        part = part[:middle] + extras[index] + part[middle:]
        rows.append(("P", part if index % 2 == 0 else part[::-1]))

    # pairs A and B in one 2-D common centroid
    sides = {key: pick(pattern) for key, pattern in
             (("a1", r"xfdda/xma1\w+"), ("a2", r"xfdda/xma2\w+"), ("b1", r"xfdda/xmb1\w+"), ("b2", r"xfdda/xmb2\w+"))}
    per_row = len(sides["a1"]) // 4
    for order in (("a1", "b1", "a2", "b2"), ("a2", "b2", "a1", "b1")):
        left, right = [], []
        for _ in range(per_row):
            for key in order:
                left.append(sides[key].pop(0))
            for key in order:
                right.append(sides[key].pop(0))
        rows.append(("P", dummies(mirrored(left, right))))

    # folding sinks, the two sides interdigitated, then the cmc sinks among the CMFB diodes and the cmc
    # replica; dummies at the ends of every row, and the integrator's mirror, the steering return and
    # the tail copy beyond them on the sink rows
    beyond = [pick(r"xcmfb/xmim\d"), pick(r"xcmfb/xmsc"), pick(r"xcmfb/xmb1")]
    for index, part in enumerate(fold(devices, pick(r"xfdda/xmsk\d\w+"))):
        rows.append(("N", dummies(part) + (beyond[index] if index < len(beyond) else [])))
    diodes = interleave(pick(r"xcmfb/xmcd\d+"), pick(r"xcmfb/xmrd\d+"))
    for part in fold(devices, interleave(pick(r"xfdda/xmskc\d\w+"), diodes) + pick(r"xcmfb/xmrep\d+")):
        rows.append(("N", dummies(part)))

    # NMOS cascodes, stage 2, clamps, nulling and sense resistors mirrored, control devices at the ends; the
    # Miller and sense capacitors laid over the row, mirrored too
    rows.append(("N", pick(r"xfdda/xinvn|xfdda/xnhn\d|xfdda/xinvhn|xcmfb/xinvan")
                 + pick(r"xfdda/xmnc1") + pick(r"xfdda/xm2p") + pick(r"xfdda/xmclp") + pick(r"xfdda/xmhp")
                 + pick(r"xfdda/xrzp\d") + pick(r"xcmfb/xrsp") + pick(r"xcmfb/xrdeg")
                 + (pick(r"xfdda/xmnc2") + pick(r"xfdda/xm2n") + pick(r"xfdda/xmcln") + pick(r"xfdda/xmhn")
                    + pick(r"xfdda/xrzn\d") + pick(r"xcmfb/xrsn"))[::-1]
                 + pick(r"xcmfb/xinvbn|xcmfb/xmsd|xcmfb/xmtie|xcmfb/xinvcn|xcmfb/xmbs|xcmfb/xmpr\w")
                 + pick(r"xfdda/xccp\d") + pick(r"xcmfb/xcsp") + pick(r"xcmfb/xci")
                 + (pick(r"xfdda/xccn\d") + pick(r"xcmfb/xcsn"))[::-1]))
    return rows


# Placement and wiring



class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def shapes(self, shapes, dx=0.0, dy=0.0):
        for layer, x0, y0, x1, y1 in shapes:
            self.box(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    def stub(self, x, y0, y1):
        self.box(METAL[1], x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))

    def via1(self, x, y):
        self.shapes(stack(x, y, 1, 2, pads=False))

    def place(self, name, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(name, (snap(x), snap(y)), rotation=rotation))


class Row:
    dummies = 0

    def __init__(self, kit, devices, kind, names):
        self.kind = kind
        self.elements = []
        self.track_y = {}
        for name in names:
            if name.startswith(DUMMY):
                unit = dummy(kit, make(kit, devices, name[len(DUMMY):]), Row.dummies)
                Row.dummies += 1
            else:
                unit = make(kit, devices, name)
            self.elements.append(unit)
        self.overlays = [element for element in self.elements if element.kind == "C"]
        self.elements = [element for element in self.elements if element.kind != "C"]

        # capacitors laid over the row, centred
        x = 0.0
        for element in self.overlays:
            element.x = snap(x)
            x += element.width + GAPS["C"]
        for element in self.overlays:
            element.x = snap(element.x - (x - GAPS["C"]) / 2)

        # x placement, centred on the centre line; wells group neighbours on one net
        x = 0.0
        self.groups = []
        for index, element in enumerate(self.elements):
            if index:
                before = self.elements[index - 1]
                if kind == "P":
                    x += WELL_GAP if before.well != element.well else GAPS["P"]
                else:
                    x += max(GAPS[before.kind], GAPS[element.kind])
            element.x = snap(x)
            x += element.width
            if kind == "P" and self.groups and self.groups[-1][2] == element.well:
                self.groups[-1][1] = element.x + element.width
            elif kind == "P":
                self.groups.append([element.x, element.x + element.width, element.well])
        shift = snap(-x / 2)
        for element in self.elements:
            element.x = snap(element.x + shift)
        for group in self.groups:
            group[0], group[1] = snap(group[0] + shift), snap(group[1] + shift)
        self.left, self.right = self.elements[0].x, self.elements[-1].x + self.elements[-1].width

        # signals on M2 tracks, supplies on an M3 rail
        def ordered(nets):
            return list(dict.fromkeys(net for net in nets if net not in SUPPLIES))
        self.bottom_nets = ordered(net for element in self.elements + self.overlays for _, net in element.bottom)
        self.top_nets = ordered(net for element in self.elements for _, net in element.top)
        bulks = ordered(group[2] for group in self.groups)
        self.top_nets = [net for net in self.top_nets if net not in bulks] + bulks
        self.bottom_rail = any(net in SUPPLIES for element in self.elements for _, net in element.bottom)
        self.tapped = kind != "C"
        self.drop = None

    def pins(self, side):
        """x of every signal pin in a band, the well taps included, by net."""
        xs = {}
        for element in self.elements + self.overlays:
            for px, net in (element.bottom if side == "bottom" else element.top):
                if net not in SUPPLIES:
                    xs.setdefault(net, []).append(element.x + px)
        if side == "top":
            for x0, _, net in self.groups:
                if net not in SUPPLIES:
                    xs.setdefault(net, []).append(x0 + 0.5)
        return xs

    def place_tracks(self, trunk_x):
        """Tracks in each band, nets sharing one where their spans leave room; a trunk net's track reaches its trunk."""
        self.bottom_y, self.top_y = {}, {}
        floor = min(element.floor for element in self.elements)
        ceiling = max(element.ceiling for element in self.elements)
        counts = {}
        for side, nets, start, step in (("bottom", self.bottom_nets, floor - 0.45, -PITCH),
                                        ("top", self.top_nets, ceiling + 0.45, PITCH)):
            xs = self.pins(side)
            spans = [(*extent(xs[net] + ([trunk_x[net]] if net in trunk_x else [])), net) for net in nets]
            ends = []
            for low, high, net in sorted(spans, key=lambda span: span[0]):
                free = [k for k, end in enumerate(ends) if end + TRACK_SPACE <= low]
                k = free[0] if free else len(ends)
                if k == len(ends):
                    ends.append(high)
                ends[k] = high
                (self.bottom_y if side == "bottom" else self.top_y)[net] = snap(start + k * step)
            counts[side] = len(ends)

        lowest = snap(floor - 0.45 - (counts["bottom"] - 1) * PITCH) if counts["bottom"] else floor - 0.4
        self.lowest = lowest
        # room for the capacitors' Metal3 landing pads above the rail
        self.rail_y = snap(lowest - (1.05 if self.overlays else 0.85))
        for element in self.overlays:
            element.y = snap(max(self.bottom_y[net] for _, net in element.bottom) + 1.6)
        highest = snap(ceiling + 0.45 + (counts["top"] - 1) * PITCH) if counts["top"] else ceiling
        self.tap_y = snap(highest + 0.45)
        self.depth = snap(-(self.rail_y - RAIL / 2 - 0.1) if self.bottom_rail else -(lowest - 0.3))
        self.height = snap(self.tap_y + 1.0 + 0.3 if self.tapped else highest + 0.3)
        self.tap_span = (self.left, self.right)

    def drop_onto(self, below):
        """Land this row's supply pins on the tap strip of the row below, in place of a rail of its own."""
        self.drop = below
        below.tap_span = (min(below.tap_span[0], self.left), max(below.tap_span[1], self.right))
        self.depth = snap(-(self.lowest - 0.15))

    def supply(self):
        return "vdd" if self.kind == "P" else "vss"

    def bands(self):
        return [("bottom", net) for net in self.bottom_nets] + [("top", net) for net in self.top_nets]


def trunk_nets(rows, ports):
    """Every port, and every net met in two bands or more."""
    seen = {}
    for row in rows:
        for band in row.bands():
            seen.setdefault(band[1], set()).add((id(row), band[0]))
    return [net for net, bands in seen.items() if len(bands) > 1 or net in ports]


def place_trunks(rows, trunked, left, right, keep_out):
    """Metal4 trunk columns over the rows, each near the middle of its net's pins; nets whose bands
    do not overlap share a column."""
    bands, xs = {}, {}
    for index, row in enumerate(rows):
        for offset, side in enumerate(("top", "bottom")):
            for net, points in row.pins(side).items():
                if net in trunked:
                    bands.setdefault(net, []).append(2 * index + offset)
                    xs.setdefault(net, []).extend(points)
    columns = [snap(x) for x in frange(left, right, PITCH)
               if not any(low <= x <= high for low, high in keep_out)]
    taken = {x: [] for x in columns}
    trunk_x = {}
    for net in sorted(trunked, key=lambda net: (min(bands[net]) - max(bands[net]), net)):
        low, high = min(bands[net]), max(bands[net])
        wanted = sorted(xs[net])[len(xs[net]) // 2]
        for x in sorted(columns, key=lambda x: abs(x - wanted)):
            if all(high < start or low > end for start, end in taken[x]):
                taken[x].append((low, high))
                trunk_x[net] = x
                break
        else:
            raise SystemExit(f"no trunk column left for {net}")
    return trunk_x


def trunk_via(x, y):
    """Metal2 track up to a Metal4 trunk; the Metal3 pad is long and flat, so that pads on neighbouring
    columns and tracks keep their space."""
    return [(VIA[2], x - 0.095, y - 0.095, x + 0.095, y + 0.095), (METAL[3], x - 0.31, y - 0.12, x + 0.31, y + 0.12),
            (VIA[3], x - 0.095, y - 0.095, x + 0.095, y + 0.095)]


def build(rows, kit, ports, top):
    drawing = Drawing(top)

    # supply straps on the left, trunks kept off them and off the capacitors' landing stacks
    left = min(row.left for row in rows) - 1.0
    right = max(row.right for row in rows) + 1.0
    straps = {"vdd": (left + 0.5, left + 3.5), "vss": (left + 5.0, left + 8.0)}
    keep_out = [(left, straps["vss"][1] + 0.6)]
    keep_out += [(element.x + px - 1.0, element.x + px + 1.0)
                 for row in rows for element in row.overlays for px, _ in element.bottom]
    trunked = trunk_nets(rows, ports)
    trunk_x = place_trunks(rows, trunked, left, right - 0.5, keep_out)
    for row in rows:
        row.place_tracks(trunk_x)

    # a row whose supply matches the single tap strip of the row below uses that strip as its rail
    for row, below in zip(rows, rows[1:]):
        single = below.kind != "P" or [group[2] for group in below.groups] == ["vdd"]
        if row.bottom_rail and below.tapped and single and row.supply() == below.supply():
            row.drop_onto(below)

    # n-wells on other nets in the row below keep their distance
    for row, below in zip(rows, rows[1:]):
        wells = {group[2] for group in row.groups} | {group[2] for group in below.groups}
        if row.kind == below.kind == "P" and wells != {"vdd"}:
            row.depth = max(row.depth, snap(WELL_GAP - 0.7))

    # rows stacked upwards from the last, each row's own margins apart
    y = 0.0
    for row in reversed(rows):
        row.y = snap(y + row.depth)
        y = row.y + row.height
    core_top = y
    spans = {}

    for row in rows:
        oy = row.y
        for element in row.elements:
            drawing.place(element.cell, element.x + element.origin[0], oy + element.origin[1], element.rotation)
            drawing.shapes(element.shapes, element.x, oy)

        tracks = {("bottom", net): y0 + oy for net, y0 in row.bottom_y.items()}
        tracks |= {("top", net): y0 + oy for net, y0 in row.top_y.items()}
        reach = {key: [] for key in tracks}
        tap_y = oy + row.tap_y

        # pins down to the bottom tracks or the rail, up to the top tracks or the tap
        for element in row.elements:
            for px, net in element.bottom:
                x, start = element.x + px, oy + element.low
                if net in SUPPLIES and row.drop:
                    drawing.stub(x, start, row.drop.y + row.drop.tap_y + 0.5)
                elif net in SUPPLIES:
                    end = oy + row.rail_y
                    drawing.stub(x, start, end)
                    drawing.shapes(stack(x, end, 1, 3))
                else:
                    end = tracks[("bottom", net)]
                    drawing.stub(x, start, end)
                    drawing.via1(x, end)
                    reach[("bottom", net)].append(x)
            for px, net in element.top:
                x, start = element.x + px, oy + element.high
                if net in SUPPLIES:
                    drawing.stub(x, start, tap_y + 0.5)
                else:
                    end = tracks[("top", net)]
                    drawing.stub(x, start, end)
                    drawing.via1(x, end)
                    reach[("top", net)].append(x)

        # capacitors, each plate taken down to its track: the bottom plate by a Metal5 strip, the top
        # plate by TopMetal1 onto a Metal5 island below the bottom plate
        for element in row.overlays:
            y0 = oy + element.y
            drawing.place(element.cell, element.x, y0)
            for px, net in element.bottom:
                x, end = element.x + px, tracks[("bottom", net)]
                if net == element.plate:
                    drawing.box(METAL[5], x - 0.6, end - 0.3, x + 0.6, y0)
                else:
                    drawing.box(METAL[5], x - 0.6, end - 0.6, x + 0.6, end + 0.6)
                    drawing.box(VIA[5], x - 0.21, end - 0.21, x + 0.21, end + 0.21)
                    drawing.box(METAL[6], x - 1.0, end - 1.0, x + 1.0, y0 + 0.5)
                drawing.shapes(stack(x, end, 2, 5))
                reach[("bottom", net)].append(x)

        # taps: n-well strips per well group, one substrate strip across N and R rows
        if row.kind == "P":
            for x0, x1, net in row.groups:
                if len(row.groups) == 1:
                    x0, x1 = min(x0, row.tap_span[0]), max(x1, row.tap_span[1])
                drawing.place(kit.cell("ntap1", w=f"{x1 - x0:.3f}u", l="1u"), x0, tap_y)
                drawing.box(NWELL, x0 - 0.31, oy - 0.31, x1 + 0.31, tap_y + 1.24)
                if net in SUPPLIES:
                    for x in frange(x0 + 0.6, x1 - 0.6, 2.0):
                        drawing.shapes(stack(x, tap_y + 0.5, 1, 3))
                else:
                    x = x0 + 0.5
                    drawing.stub(x, tap_y + 0.2, tracks[("top", net)])
                    drawing.via1(x, tracks[("top", net)])
                    reach[("top", net)].append(x)
        elif row.tapped:
            x0, x1 = row.tap_span
            drawing.place(kit.cell("ptap1", w=f"{x1 - x0:.3f}u", l="1u"), x0, tap_y)
            for x in frange(x0 + 0.6, x1 - 0.6, 2.0):
                drawing.shapes(stack(x, tap_y + 0.5, 1, 3))

        # supply rails on M3 out to the straps
        supply = "vdd" if row.kind == "P" else "vss"
        if row.tapped:
            drawing.box(METAL[3], left, tap_y, right, tap_y + RAIL)
            spans.setdefault(supply, []).append(tap_y + RAIL / 2)
        if row.bottom_rail and not row.drop:
            y0 = oy + row.rail_y
            drawing.box(METAL[3], left, y0 - RAIL / 2, right, y0 + RAIL / 2)
            spans.setdefault(supply, []).append(y0)

        # M2 tracks, out to their trunks
        for key, y0 in tracks.items():
            low, high = extent(reach[key] + ([trunk_x[key[1]]] if key[1] in trunk_x else []))
            drawing.box(METAL[2], low, y0 - TRACK / 2, high, y0 + TRACK / 2)
            if key[1] in trunk_x:
                drawing.shapes(trunk_via(trunk_x[key[1]], y0))
            row.track_y[key] = y0

    # trunks
    trunk_span = {}
    for row in rows:
        for (side, net), y0 in row.track_y.items():
            if net in trunk_x:
                trunk_span.setdefault(net, []).append(y0)
    for net, ys in trunk_span.items():
        x = trunk_x[net]
        low, high = extent(ys, 0.3)
        drawing.box(METAL[4], x - TRACK / 2, low, x + TRACK / 2, high)

    # supply straps on M4 and M5 over the left ends of the rows
    bottom = min(row.y - row.depth for row in rows) - 1.0
    ring_left = left - 1.0
    ring = (snap(ring_left), snap(bottom - 1.0), snap(right + 1.0), snap(core_top + 1.5))
    for net, (x0, x1) in straps.items():
        drawing.box(METAL[4], x0, ring[1], x1, ring[3])
        drawing.box(METAL[5], x0, ring[1], x1, ring[3])
        for y0 in spans.get(net, []):
            for x in frange(x0 + 0.4, x1 - 0.4, 0.6):
                drawing.box(VIA[3], x - 0.095, y0 - 0.095, x + 0.095, y0 + 0.095)
        for y0 in frange(ring[1] + 1.0, ring[3] - 1.0, 2.0):
            for x in frange(x0 + 0.4, x1 - 0.4, 0.6):
                drawing.box(VIA[4], x - 0.095, y0 - 0.095, x + 0.095, y0 + 0.095)
        drawing.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((ring[1] + ring[3]) / 2)),
                                     layer=LABEL[4][0], texttype=LABEL[4][1]))

    # substrate ring, strapped to vss where the strap crosses it
    x0, y0, x1, y1 = ring
    drawing.place(kit.cell("ptap1", w=f"{x1 - x0:.3f}u", l="1u"), x0, y0)
    drawing.place(kit.cell("ptap1", w=f"{x1 - x0:.3f}u", l="1u"), x0, y1 - 1.0)
    # The side strips stop short of the corners, and plain diffusion closes the gaps, so that their end
    # contacts never come within Cnt.b of the corner strips' contacts, whatever the ring's size.
    for x in (x0, x1 - 1.0):
        drawing.place(kit.cell("ptap1", w="1u", l=f"{y1 - y0 - 2.6:.3f}u"), x, y0 + 1.3)
        for a, b in ((y0 + 0.9, y0 + 1.4), (y1 - 1.4, y1 - 0.9)):
            drawing.box(ACTIV, x, a, x + 1.0, b)
            drawing.box(PSD, x - 0.03, a, x + 1.03, b)
            drawing.box(SUBSTRATE, x, a, x + 1.0, b)
    for a, b, c, d in ((x0, y0, x1, y0 + 1.0), (x0, y1 - 1.0, x1, y1), (x0, y0, x0 + 1.0, y1), (x1 - 1.0, y0, x1, y1)):
        drawing.box(METAL[1], a + 0.03, b + 0.03, c - 0.03, d - 0.03)
    sx0, sx1 = straps["vss"]
    for yy in (y0 + 0.5, y1 - 0.5):
        for x in frange(sx0 + 0.4, sx1 - 0.4, 1.0):
            drawing.shapes(stack(x, yy, 1, 4))
    return trunk_x, ring


def extent(xs, margin=0.2, least=0.7):
    """Ends of a wire through every point of xs, long enough for the metal's least area."""
    low, high = min(xs) - margin, max(xs) + margin
    grow = max(least - (high - low), 0.0) / 2
    return snap(low - grow), snap(high + grow)


def frange(start, stop, step):
    count = max(int((stop - start) / step + 1e-9), 0)
    return [snap(start + (stop - start - count * step) / 2 + k * step) for k in range(count + 1)]


def label_ports(top, rows, trunk_x, ports):
    for net in ports:
        if net in SUPPLIES:
            continue
        ys = [y for row in rows for (side, name), y in row.track_y.items() if name == net]
        if not ys:
            raise SystemExit(f"port {net} has no wire to label")
        top.add(gdstk.Label(net, (trunk_x[net], snap(sum(ys) / len(ys))), layer=LABEL[4][0], texttype=LABEL[4][1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "meeda_core.gds"))
    args = parser.parse_args()

    cells = read_subcircuits(*(ROOT / "circuits" / f"{name}.sp" for name in ("meeda_core", "meeda_fdda", "meeda_cmfb")))
    devices = flatten(cells, "meeda_core")
    kit = Kit()
    rows = [Row(kit, devices, kind, names) for kind, names in arrangement(devices)]
    placed = [element.name for row in rows for element in row.elements + row.overlays
              if not element.name.startswith("dummy")]
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        raise SystemExit(f"devices not placed exactly once: {sorted(missing)}")

    library = gdstk.Library("meeda", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("meeda_core")
    trunk_x, ring = build(rows, kit, cells["meeda_core"]["ports"], top)
    label_ports(top, rows, trunk_x, cells["meeda_core"]["ports"])
    kit.export(library)
    library.add(top)

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    width, height = ring[2] - ring[0], ring[3] - ring[1]
    print(f"meeda_core: {len(placed)} devices, {width:.1f} x {height:.1f} um, {width * height / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
