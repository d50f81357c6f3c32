#!/usr/bin/env python3
"""Draw the datasheet's curves from the spec folder of a sign-off run.

Usage: python3 doc/plot_datasheet.py RUN/spec OUT_FOLDER "run label"
"""
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meeda.rawfile import RawFileError, read_ac  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
PNG = {"dpi": 100, "metadata": {"Software": "doc/plot_datasheet.py"}}


def traces(path, *names):
    try:
        record = read_ac(path)
        return [record.vector(name) for name in names]
    except RawFileError as error:
        sys.exit(f"plot_datasheet: {error}")


def gain_plot(spec, out, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, outp, outn = traces(spec / "ac" / corner / "ac.raw", "frequency", "v(outp)", "v(outn)")
        gain_db = 20 * np.log10(np.abs(outp - outn))
        axis.semilogx(np.abs(frequency), gain_db, linewidth=1, label=corner)
    axis.axvline(1.5e6, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("closed-loop gain (dB)")
    axis.set_ylim(-10, 30)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Closed-loop gain into 1 pF ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "gain_frequency.png", **PNG)


def noise_plot(spec, out, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, density = traces(spec / "noise" / corner / "noise.raw", "frequency", "inoise_spectrum")
        axis.loglog(np.abs(frequency), np.abs(density) * 1e9, linewidth=1, label=corner)
    axis.axhline(20, color="grey", linestyle=":", linewidth=1)
    axis.axvline(500e3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_yticks([10, 15, 20, 30, 50, 100])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Input-referred noise density, .noise ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "noise_density.png", **PNG)


def offset_plot(spec, out, label):
    offsets = []
    for log in sorted((spec / "offset").glob("tt_sample_*/post.log")):
        found = re.findall(r"(?m)^vos_mv = (\S+)$", log.read_text())
        if len(found) != 1:
            sys.exit(f"plot_datasheet: {log} holds {len(found)} offset figures")
        offsets.append(float(found[0]))
    if len(offsets) < 30:
        sys.exit(f"plot_datasheet: {len(offsets)} offset samples under {spec / 'offset'}")
    offsets = np.array(offsets)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.hist(offsets, bins=20, edgecolor="black", linewidth=0.5)
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset, {len(offsets)} mismatch samples at tt, sigma {offsets.std(ddof=1):.2f} mV\n({label})",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "offset_histogram.png", **PNG)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    spec, out, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    out.mkdir(parents=True, exist_ok=True)
    gain_plot(spec, out, label)
    noise_plot(spec, out, label)
    offset_plot(spec, out, label)


if __name__ == "__main__":
    main()
