#!/usr/bin/env python3
"""Size the Meeda core and bias devices from the gm/ID tables and print one row per device."""
import csv
import math
import sys
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

# kit figures used by the budgets
A_VT_NMOS = 3.9e-3   # V um, threshold mismatch per device
A_VT_PMOS = 2.2e-3
BOLTZMANN = 1.380649e-23
GAMMA = 1.4          # thermal noise factor of the kit model at l=1u, weak inversion
FINGER_MAX_UM = 10.0  # a wider single finger loses current in the model's width binning
Z1_UM, Z2_UM = 0.34, 0.38  # the kit's diffusion lengths, outer and shared

# budgets
GM1_SS_HOT = 0.55e-3      # S, input device at ss_hot
TEMP_SS_HOT = 358.15
TEMP_TABLE = 300.15
OFFSET_PAIRS = 0.6e-3     # V, input-referred sigma for the four input devices
OFFSET_SINKS = 0.6e-3     # V, main and cmc-controlled sinks together
CC = 2.5e-12
BETA = 1 / 11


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


def at_gm_id(table, length, gm_id):
    """Interpolate a table row at the given gm/ID on the strong-inversion side of the peak."""
    if length not in table:
        sys.exit(f"no table for l = {length} um")
    rows = table[length]
    peak = max(range(len(rows)), key=lambda i: rows[i]["gm_id"])
    rows = rows[peak:]
    for lower, upper in zip(rows, rows[1:]):
        if lower["gm_id"] >= gm_id >= upper["gm_id"]:
            t = (lower["gm_id"] - gm_id) / (lower["gm_id"] - upper["gm_id"])
            return {key: lower[key] + t * (upper[key] - lower[key]) for key in lower}
    sys.exit(f"gm/ID {gm_id} out of range at l = {length} um")


def at_vgs(table, length, vgs):
    rows = table[length]
    for lower, upper in zip(rows, rows[1:]):
        if lower["vgs"] <= vgs <= upper["vgs"]:
            t = (vgs - lower["vgs"]) / (upper["vgs"] - lower["vgs"])
            return {key: lower[key] + t * (upper[key] - lower[key]) for key in lower}
    sys.exit(f"vgs {vgs} out of range at l = {length} um")


def junctions(width_um, fingers):
    finger = width_um / fingers
    area = finger * (Z1_UM + (fingers - 1) / 2 * Z2_UM)
    perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1_UM + (fingers - 1) / 2 * Z2_UM)
    return area, perimeter


class Device:
    def __init__(self, name, role, kind, current, length, width, fingers, units, point):
        self.name, self.role, self.kind = name, role, kind
        self.current, self.length, self.width = current, length, width
        self.fingers, self.units, self.point = fingers, units, point

    def area(self):
        return self.width * self.length * self.units

    def row(self):
        area, perimeter = junctions(self.width, self.fingers)
        return (f"{self.name:10s} {self.role:34s} {self.current * 1e6:7.1f} {self.point['gm_id']:6.1f} "
                f"{self.point['vgs']:5.2f} {self.width:7.1f} {self.length:5.2f} {self.fingers:3d} {self.units:3d} "
                f"{area:6.2f} {perimeter:6.2f}")


def unit_device(name, role, kind, table, current, length, gm_id, width=None, fingers=None, units=1):
    """One repeated unit of the given current; width from gm/ID unless given."""
    point = at_gm_id(table, length, gm_id) if width is None else None
    if width is None:
        width = current / units / (point["id_ua_per_um"] * 1e-6)
        fingers = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
        width = round(width / fingers * 2) / 2 * fingers
    density = current / units / width * 1e6
    point = min(table[length], key=lambda row: abs(row["id_ua_per_um"] - density))
    return Device(name, role, kind, current, length, width, fingers, units, point)


def main():
    nmos, pmos = load("sg13_lv_nmos"), load("sg13_lv_pmos")
    devices = []

    # input pairs, gm from the bandwidth, area from the offset
    gm_id_hot = GM1_SS_HOT / 30e-6
    gm_id_table = gm_id_hot * TEMP_SS_HOT / TEMP_TABLE
    sigma_device = OFFSET_PAIRS / 2
    area_pair = (A_VT_PMOS / sigma_device) ** 2
    print(f"input device: gm/ID {gm_id_table:.1f} at 27 C for {gm_id_hot:.1f} at ss_hot, "
          f"WL >= {area_pair:.0f} um2 for {OFFSET_PAIRS * 1e3:.1f} mV from the pairs")
    # l=1u: the model's thermal noise is 1.8 times 4kT gm at l=0.5u and 1.4 times at l=1u
    pair = unit_device("ma1..mb2", "input pair device (4 units)", "p", pmos, 30e-6, 1.0, None,
                       width=80, fingers=8, units=4)
    devices.append(pair)

    # PMOS current sources on vbp: one unit, long for the tails' Early voltage
    devices += [
        unit_device("mta, mtb", "pair tail (6 units)", "p", pmos, 60e-6, 4.0, 11.5, width=40, fingers=4, units=6),
        unit_device("mtop", "stage-1 top source", "p", pmos, 15e-6, 4.0, 11.5, width=60, fingers=6),
        unit_device("mload", "stage-2 load (L=2, same vbp)", "p", pmos, 50e-6, 2.0, 11.5, width=50, fingers=5, units=2),
        unit_device("mpc", "stage-1 PMOS cascode", "p", pmos, 15e-6, 0.5, 15.5),
        unit_device("mcatch", "pair B catch, 30 uA when caught", "p", pmos, 30e-6, 0.5, 10.0),
    ]

    # NMOS sinks: main part on vbn, cmc part on its own shorter devices
    devices += [
        unit_device("msink", "sink on vbn (10 units)", "n", nmos, 50e-6, 4.0, 12.0, width=6, fingers=1, units=10),
        unit_device("msinkc", "sink on cmc (5 units)", "n", nmos, 25e-6, 2.0, None, width=3.5, fingers=1, units=5),
        unit_device("mnc", "stage-1 NMOS cascode", "n", nmos, 15e-6, 1.0, 16.0),
        unit_device("m2", "stage-2 NMOS, short channel", "n", nmos, 50e-6, 0.13, None, width=4, fingers=1),
    ]

    # CMFB pair
    devices.append(unit_device("mc1, mc2", "CMFB pair device", "p", pmos, 10e-6, 1.0, None, width=40, fingers=4))

    print(f"{'device':10s} {'role':34s} {'I uA':>7s} {'gm/ID':>6s} {'vgs':>5s} {'W um':>7s} {'L um':>5s} "
          f"{'ng':>3s} {'un':>3s} {'AS/u':>6s} {'PS/u':>6s}")
    for device in devices:
        print(device.row())

    # budgets from the chosen sizes
    by_name = {device.name: device for device in devices}
    gm1 = pair.point["gm_id"] * 30e-6
    sink, sinkc, top = by_name["msink"], by_name["msinkc"], by_name["mtop"]
    gm_sink = sink.point["gm_id"] * sink.current
    gm_sinkc = sinkc.point["gm_id"] * sinkc.current
    gm_top = top.point["gm_id"] * top.current
    sigma_pair = A_VT_PMOS / math.sqrt(pair.area())
    sigma_sink = A_VT_NMOS / math.sqrt(sink.area())
    sigma_sinkc = A_VT_NMOS / math.sqrt(sinkc.area())
    sigma_top = A_VT_PMOS / math.sqrt(top.area())
    offsets = {
        "pairs": 2 * sigma_pair,
        "sinks on vbn": math.sqrt(2) * sigma_sink * gm_sink / gm1,
        "sinks on cmc": math.sqrt(2) * sigma_sinkc * gm_sinkc / gm1,
        "top sources": math.sqrt(2) * sigma_top * gm_top / gm1,
    }
    total = math.sqrt(sum(value ** 2 for value in offsets.values()))
    print("\noffset sigma, input-referred (mV)")
    for name, value in offsets.items():
        print(f"  {name:14s} {value * 1e3:5.2f}")
    print(f"  {'total':14s} {total * 1e3:5.2f}")

    four_kt = 4 * BOLTZMANN * TEMP_SS_HOT
    gm1_hot = gm1 * TEMP_TABLE / TEMP_SS_HOT
    noise = {
        "input devices": 4 * four_kt * GAMMA / gm1_hot,
        "sinks": 2 * four_kt * GAMMA * (gm_sink + gm_sinkc) / gm1_hot ** 2,
        "top sources": 2 * four_kt * GAMMA * gm_top / gm1_hot ** 2,
        "divider": four_kt * 2 * (10e3 * 1.1 / 11 * 1.1),
    }
    print("\nthermal noise at ss_hot, input-referred (nV/rtHz)")
    for name, value in noise.items():
        print(f"  {name:14s} {math.sqrt(value) * 1e9:5.1f}")
    print(f"  {'total':14s} {math.sqrt(sum(noise.values())) * 1e9:5.1f}")

    crossover = BETA * gm1_hot / (2 * math.pi * CC * 1.1)
    print(f"\ndifferential crossover at ss_hot, Cc {CC * 1e12:.1f} pF +10 %: {crossover / 1e6:.2f} MHz "
          f"(gm1 {gm1_hot * 1e3:.2f} mS)")

    # common-mode loop: degenerated CMFB pair into a 2:5 mirror per side
    cmfb = by_name["mc1, mc2"]
    gm_cmfb = cmfb.point["gm_id"] * cmfb.current
    ratio = 2.5
    degeneration = 20e3
    loop_gm = ratio * gm_cmfb / (2 + gm_cmfb * degeneration)
    print(f"common-mode crossover, {degeneration / 1e3:.0f} kOhm degeneration: "
          f"{loop_gm / (2 * math.pi * CC) / 1e6:.2f} MHz (undegenerated "
          f"{ratio * gm_cmfb / 2 / (2 * math.pi * CC) / 1e6:.1f} MHz)")
    cmc_area = 2.4 * sinkc.area()
    cmc_pole = sinkc.point["gm_id"] * 10e-6 / (2 * math.pi * (cmc_area * 9e-15 + 50e-15))
    print(f"cmc pole, {cmc_area:.0f} um2 of gate: {cmc_pole / 1e6:.0f} MHz")


if __name__ == "__main__":
    main()
