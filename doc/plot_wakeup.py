#!/usr/bin/env python3
"""Draw the wake-up plot of the datasheet from a wakeup bench's raw file.

Usage: python3 doc/plot_wakeup.py RUN_FOLDER/wakeup.raw doc/wakeup_tt.png "tt, schematic"
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meeda.rawfile import read_raw  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    raw_path, png_path, label = sys.argv[1:]
    waves = read_raw(raw_path)
    time_us = waves.vector("time") * 1e6
    vod_mv = (waves.vector("v(outp)") - waves.vector("v(outn)")) * 1e3

    figure, (logic, output) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                           gridspec_kw={"height_ratios": [1, 2]})

    # control lines, stacked
    for offset, name in enumerate(["en", "bias_en", "cmfb_en", "short_en", "ready"]):
        level = waves.vector(f"v({name})")
        logic.plot(time_us, level / level.max() * 0.8 + 4 - offset, linewidth=1)
        logic.text(-0.05, 4.3 - offset, name, ha="right", va="center", fontsize=8,
                   transform=logic.get_yaxis_transform())
    logic.set_yticks([])

    output.plot(time_us, vod_mv, linewidth=1)
    output.set_ylabel("outp - outn (mV)")
    output.set_xlabel("time (us)")
    output.grid(True, linewidth=0.3)
    figure.suptitle(f"Meeda wake-up with 20 mV input ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=100, metadata={"Software": "doc/plot_wakeup.py"})


if __name__ == "__main__":
    main()
