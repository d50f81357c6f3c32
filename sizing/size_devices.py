#!/usr/bin/env python3
"""Size the Meeda core units from the gm/ID tables and print the sizing and budget tables."""
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CIRCUITS = ROOT / "circuits"
BLOCKS = ["meeda_fdda", "meeda_cmfb", "meeda_bias"]

# kit figures used by the budgets
A_VT_NMOS = 3.9e-3   # V um, threshold mismatch per device
A_VT_PMOS = 2.2e-3
BOLTZMANN = 1.380649e-23
GAMMA = 1.4          # thermal noise factor of the kit model at l=1u
GAMMA_SINK = 0.7     # long NMOS near weak inversion, about n/2
FINGER_MAX_UM = 10.0  # a wider single finger loses current in the model's width binning
Z1_UM, Z2_UM = 0.34, 0.38  # the kit's diffusion lengths, outer and shared
GATE_CAP = 5e-15     # F/um2, gate capacitance in saturation, for the line loads
LONGEST_TABLE_UM = 4.0

# operating points
TEMP_SS_HOT = 358.15
TEMP_TABLE = 300.15
CC = 2.5e-12
BETA = 1 / 11
VDD_TT = 1.2
BIAS_BANK_UA = 50.0  # vbp diode, vbpc, vbn and vbnc generators

# Units. Each one is sized from a target at 27 C: a gm/ID, or the vbp diode's current
# per square for the devices that share its gate, and rounded to whole fingers.
UNITS = [
    # name, kind, current A, l um, fingers, target, value, role
    ("pair", "p", 10e-6, 1.0, 12, "gm_id", 24.2, "input pair unit, 4 per device, also pair B"),
    ("tail", "p", 10e-6, 7.0, 7, "per_square", 1.0e-6, "pair tail unit, 8 per pair"),
    ("vbp10", "p", 10e-6, 4.0, 4, "per_square", 1.0e-6, "vbp diode unit: top, CMFB tail, replica"),
    ("load", "p", 45e-6, 2.0, 9, "per_square", 1.0e-6, "stage-2 load unit, 2 per side"),
    ("pcas", "p", 10e-6, 0.5, 2, "gm_id", 17.6, "stage-1 PMOS cascode"),
    ("cpair", "p", 30e-6, 0.5, 8, "gm_id", 19.5, "CMFB pair device"),
    ("sink", "n", 5e-6, 4.0, 4, "gm_id", 19.9, "folding sink unit, near IC 1"),
    ("ncas", "n", 10e-6, 4.0, 8, "gm_id", 21.0, "stage-1 NMOS cascode"),
    ("ncas_rep", "n", 10e-6, 4.0, 5, "gm_id", 18.5, "vbnc cascode replica, denser than ncas"),
    ("stage2", "n", 90e-6, 0.13, 2, "gm_id", 14.9, "stage-2 NMOS, short channel"),
]

# netlist devices that hold each unit
HOLDERS = {
    "pair": [("meeda_fdda", r"xm[ab]\d[a-d]")],
    "tail": [("meeda_fdda", r"xmt[ab]\d")],
    "vbp10": [("meeda_fdda", r"xmtop\d"), ("meeda_cmfb", r"xmt[12][a-c]|xmrs"), ("meeda_bias", r"xmdp\d")],
    "load": [("meeda_fdda", r"xml[pn]\d")],
    "pcas": [("meeda_fdda", r"xmpc\d")],
    "cpair": [("meeda_cmfb", r"xmc[12]")],
    "sink": [("meeda_fdda", r"xmskc?[12][a-l]"), ("meeda_cmfb", r"xm(cd|rd)\d|xmrep\d"),
             ("meeda_bias", r"xmdn\d|xmdnc[12]")],
    "ncas": [("meeda_fdda", r"xmnc\d")],
    "ncas_rep": [("meeda_bias", r"xmdnc3")],
    "stage2": [("meeda_fdda", r"xm2[pn]")],
}


def load(device):
    with open(TABLES / f"{device}.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"{device}: empty table")
    table = {}
    for row in rows:
        table.setdefault(float(row["l_um"]), []).append({key: float(value) for key, value in row.items()})
    return table


def interpolate(rows, key, value):
    for lower, upper in zip(rows, rows[1:]):
        if min(lower[key], upper[key]) <= value <= max(lower[key], upper[key]) and lower[key] != upper[key]:
            t = (value - lower[key]) / (upper[key] - lower[key])
            return {name: lower[name] + t * (upper[name] - lower[name]) for name in lower}
    sys.exit(f"{key} = {value} out of range")


def table_rows(table, length):
    """Rows for a length; a longer device than the sweep takes the longest one per square."""
    if length in table:
        return table[length], 1.0
    if length > LONGEST_TABLE_UM:
        return table[LONGEST_TABLE_UM], LONGEST_TABLE_UM / length
    sys.exit(f"no table for l = {length} um")


def point_at_density(table, length, density):
    """Table row at a current per um of width."""
    rows, scale = table_rows(table, length)
    return interpolate(rows, "id_ua_per_um", density / scale * 1e6)


def width_from_target(table, current, length, target, value):
    """Width for a gm/ID on the strong-inversion side of the peak, or for a current per square."""
    rows, scale = table_rows(table, length)
    if target == "gm_id":
        peak = max(range(len(rows)), key=lambda i: rows[i]["gm_id"])
        point = interpolate(rows[peak:], "gm_id", value)
        density = point["id_ua_per_um"] * 1e-6 * scale
    else:
        density = value / length
    return current / density


def junctions(width_um, fingers):
    finger = width_um / fingers
    area = finger * (Z1_UM + (fingers - 1) / 2 * Z2_UM)
    perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1_UM + (fingers - 1) / 2 * Z2_UM)
    return area, perimeter


def read_netlists():
    """Every MOS of the three blocks: name, nodes, model and parameters."""
    devices = []
    for block in BLOCKS:
        text = (CIRCUITS / f"{block}.sp").read_text()
        for line in text.splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith("x") or len(fields) < 6:
                continue
            if not fields[5].startswith("sg13_lv_"):
                continue
            params = dict(field.split("=") for field in fields[6:])
            devices.append({"block": block, "name": fields[0], "nodes": fields[1:5],
                            "model": fields[5], "params": params})
    return devices


def micro(text):
    scale = {"u": 1.0, "p": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def main():
    tables = {"n": load("sg13_lv_nmos"), "p": load("sg13_lv_pmos")}
    devices = read_netlists()
    failures = []

    print("Units, sized at 27 C and rounded to whole fingers of at most 10 um")
    print(f"{'unit':9s} {'role':42s} {'I uA':>6s} {'L um':>5s} {'W table':>8s} {'W net':>6s} {'ng':>3s} "
          f"{'gm/ID':>6s} {'vgs':>5s} {'vdsat':>6s} {'count':>5s}")
    points, areas = {}, {}
    for name, kind, current, length, fingers, target, value, role in UNITS:
        width = width_from_target(tables[kind], current, length, target, value)
        width = math.ceil(width / fingers * 2 - 1e-9) / 2 * fingers
        if width / fingers > FINGER_MAX_UM + 1e-9:
            failures.append(f"{name}: finger of {width / fingers:.2f} um")
        holders = [device for device in devices for block, pattern in HOLDERS[name]
                   if device["block"] == block and re.fullmatch(pattern, device["name"])]
        if not holders:
            failures.append(f"{name}: no device in the netlists")
            continue
        net_width = {micro(device["params"]["w"]) for device in holders}
        net_length = {micro(device["params"]["l"]) for device in holders}
        net_fingers = {int(device["params"]["ng"]) for device in holders}
        if len(net_width | {0}) != 2 or net_length != {length} or net_fingers != {fingers}:
            failures.append(f"{name}: the netlists hold w {sorted(net_width)} l {sorted(net_length)} "
                            f"ng {sorted(net_fingers)}")
        net = min(net_width)
        if abs(net - width) > 0.1 * width:
            failures.append(f"{name}: netlist width {net} um against {width} um from the table")
        point = point_at_density(tables[kind], length, current / net)
        points[name] = point
        areas[name] = net * length
        for device in holders:
            area, perimeter = junctions(net, fingers)
            for key, expected in (("as", area), ("ad", area), ("ps", perimeter), ("pd", perimeter)):
                if abs(micro(device["params"][key]) - expected) > 0.01 * expected + 0.005:
                    failures.append(f"{device['block']}.{device['name']}: {key} differs from {expected:.4g}")
        print(f"{name:9s} {role:42s} {current * 1e6:6.1f} {length:5.2f} {width:8.1f} {net:6.1f} {fingers:3d} "
              f"{point['gm_id']:6.1f} {point['vgs']:5.2f} {point['vdsat']:6.3f} {len(holders):5d}")

    # lines and their gate loads
    print("\nGate area on each bias line (um2) and its estimated load")
    for line in ["vbp", "vbpc", "vbn", "vbnc", "cmc"]:
        area = sum(micro(device["params"]["w"]) * micro(device["params"]["l"])
                   for device in devices if device["nodes"][1] == line)
        print(f"  {line:5s} {area:8.0f} um2  {area * GATE_CAP * 1e12:6.1f} pF")

    # offset, input-referred, from the units
    pair, sink, top = points["pair"], points["sink"], points["vbp10"]
    gm1 = 4 * pair["gm_id"] * 10e-6
    gm_sink = 18 * sink["gm_id"] * 5e-6
    gm_top = top["gm_id"] * 10e-6
    sigma_pair = A_VT_PMOS / math.sqrt(4 * areas["pair"])
    sigma_sink = A_VT_NMOS / math.sqrt(18 * areas["sink"])
    sigma_top = A_VT_PMOS / math.sqrt(areas["vbp10"])
    offsets = {
        "pairs": 2 * sigma_pair,
        "sinks": math.sqrt(2) * sigma_sink * gm_sink / gm1,
        "top sources": math.sqrt(2) * sigma_top * gm_top / gm1,
    }
    total = math.sqrt(sum(value ** 2 for value in offsets.values()))
    print("\nOffset sigma, input-referred at 27 C (mV)")
    for name, value in offsets.items():
        print(f"  {name:14s} {value * 1e3:5.2f}")
    print(f"  {'total':14s} {total * 1e3:5.2f}")

    # thermal noise at ss_hot
    four_kt = 4 * BOLTZMANN * TEMP_SS_HOT
    gm1_hot = gm1 * TEMP_TABLE / TEMP_SS_HOT
    gm_sink_hot = gm_sink * TEMP_TABLE / TEMP_SS_HOT
    noise = {
        "input devices": 4 * four_kt * GAMMA / gm1_hot,
        "sinks": 2 * four_kt * GAMMA_SINK * gm_sink_hot / gm1_hot ** 2,
        "top sources": 2 * four_kt * GAMMA * gm_top / gm1_hot ** 2,
        "divider": four_kt * 2 * (10e3 * 1.1 / 11 * 1.1),
    }
    print("\nThermal noise at ss_hot, input-referred (nV/rtHz)")
    for name, value in noise.items():
        print(f"  {name:14s} {math.sqrt(value) * 1e9:5.1f}")
    print(f"  {'total':14s} {math.sqrt(sum(noise.values())) * 1e9:5.1f}")

    crossover = BETA * gm1_hot / (2 * math.pi * CC * 1.1)
    print(f"\nDifferential crossover at ss_hot, first order, Cc {CC * 1e12:.1f} pF +10 %: {crossover / 1e6:.2f} MHz "
          f"(gm1 {gm1_hot * 1e3:.2f} mS)")

    # branch currents at typical
    branches = [
        ("bias bank", BIAS_BANK_UA),
        ("pair A tail, pair B tail", 2 * 8 * 10.0),
        ("stage 1 top sources", 2 * 10.0),
        ("stage 2", 2 * 2 * 45.0),
        ("CMFB", 2 * 3 * 10.0),
        ("centre-tap driver", 4.0),
    ]
    print("\nBranch currents at typical (uA)")
    for name, value in branches:
        print(f"  {name:26s} {value:6.0f}")
    supply = sum(value for _, value in branches)
    print(f"  {'total':26s} {supply:6.0f}  ({supply * VDD_TT * 1e-3:.2f} mW at {VDD_TT} V)")

    if failures:
        print("\nSizing does not match the netlists:")
        for failure in failures:
            print(f"  {failure}")
        sys.exit(1)


if __name__ == "__main__":
    main()
