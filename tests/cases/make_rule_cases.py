#!/usr/bin/env python3
"""Writes the rules_*.gds cases beside this file for tests/test_check_rules.py.

Run it from anywhere: python3 tests/cases/make_rule_cases.py
"""
import datetime
from pathlib import Path

import gdstk

HERE = Path(__file__).parent
STAMP = datetime.datetime(1970, 1, 1)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top2": (134, 0)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def pair(cell, layer, x, width, space, run, other=0.2):
    """A wide line and a narrow neighbour, 'space' apart over 'run'."""
    box(cell, layer, x, 0, x + width, run)
    box(cell, layer, x + width + space, 0, x + width + space + other, run)


def base(cell, skip=()):
    """Clean content: N+ 9 um from a tie, and every metal 0.5 um or more above its rule."""
    if "latchup" not in skip:
        tie(cell, 0, -40, 1, -39)
        box(cell, ACTIV, 5, -40, 10, -39)
        # an n-well tap far from any tie, which LU.b leaves out
        box(cell, NWELL, 60, -45, 70, -35)
        box(cell, ACTIV, 62, -42, 64, -40)
    if "metal" not in skip:
        pair(cell, METAL[1], 0, 0.5, 0.5, 5)         # margin 0.28, the least
        box(cell, METAL[1], 10, 0, 10.3, 5)          # two 0.3 um lines are not wide
        box(cell, METAL[1], 10.5, 0, 10.8, 5)
        for offset, level in enumerate((2, 3, 4, 5)):
            pair(cell, METAL[level], 20 + 40 * offset, 12, 1.1, 15)    # margins 0.86 and 0.5
            box(cell, METAL[level], 20 + 40 * offset, 20, 21, 21)     # short run beside a wide line
            box(cell, METAL[level], 21.22 + 40 * offset, 20, 21.42 + 40 * offset, 20.5)
        pair(cell, METAL["top2"], 200, 6, 5.5, 60, other=2)          # margin 0.5


def write(name, fill):
    library = gdstk.Library("rules", unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    fill(cell)
    library.write_gds(HERE / f"rules_{name}.gds", timestamp=STAMP)


def main():
    write("clean", base)

    # each rule broken by a known amount
    write("latchup_far", lambda cell: (base(cell, ["latchup"]), tie(cell, 0, -40, 1, -39),
                                       box(cell, ACTIV, 20, -40, 26, -39)))
    write("metal1_close", lambda cell: (base(cell), pair(cell, METAL[1], 300, 0.5, 0.2, 5)))
    for level in (2, 3, 4, 5):
        write(f"metal{level}_close", lambda cell, level=level: (base(cell), pair(cell, METAL[level], 300, 0.5, 0.2, 5)))
        write(f"metal{level}_long_run", lambda cell, level=level: (base(cell), pair(cell, METAL[level], 300, 12, 0.5, 15)))
    write("topmetal2_close", lambda cell: (base(cell), pair(cell, METAL["top2"], 300, 6, 4.5, 60, other=2)))

    # a worst of two unequal values, in both orders
    write("latchup_far_first", lambda cell: (base(cell, ["latchup"]), tie(cell, 0, -40, 1, -39),
                                             box(cell, ACTIV, -16, -40, -15, -39), box(cell, ACTIV, 5, -40, 13, -39)))
    write("latchup_far_last", lambda cell: (base(cell, ["latchup"]), tie(cell, 0, -40, 1, -39),
                                            box(cell, ACTIV, -12, -40, -11, -39), box(cell, ACTIV, 5, -40, 17, -39)))
    write("space_small_first", lambda cell: (base(cell), pair(cell, METAL[3], 300, 0.5, 0.34, 5),
                                             pair(cell, METAL[3], 320, 0.5, 0.54, 5)))
    write("space_small_last", lambda cell: (base(cell), pair(cell, METAL[3], 300, 0.5, 0.54, 5),
                                            pair(cell, METAL[3], 320, 0.5, 0.34, 5)))

    # data that the script needs but cannot find
    write("no_tie", lambda cell: (base(cell, ["latchup"]), box(cell, ACTIV, 5, -40, 10, -39)))
    write("no_activ", lambda cell: base(cell, ["latchup"]))
    write("no_metal", lambda cell: base(cell, ["metal"]))
    (HERE / "rules_garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)


if __name__ == "__main__":
    main()
