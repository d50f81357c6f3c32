"""Offset, THD and wake-up figures from the raw files that the benches write."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meeda.rawfile import RawFileError, read_raw


class MeasureError(Exception):
    pass


def differential(waves, plus, minus):
    return waves.vector(plus) - waves.vector(minus)


def time_axis(waves):
    time = waves.vector("time")
    steps = np.diff(time)
    if len(time) < 2 or np.any(steps < 0) or not np.any(steps > 0):
        raise MeasureError(f"{waves.path}: time does not increase through the record")
    return time


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def offset(waves):
    vid = differential(waves, "v(inp)", "v(inn)")
    vod = differential(waves, "v(outp)", "v(outn)")
    if np.unique(vid).size < 3:
        raise MeasureError(f"{waves.path}: the sweep holds {np.unique(vid).size} input values, at least 3 are needed")

    gain, intercept = np.polyfit(vid, vod, 1)
    if gain == 0:
        raise MeasureError(f"{waves.path}: the output does not follow the input")

    # output common mode against vcm at zero input, between the two nearest points
    common = (waves.vector("v(outp)") + waves.vector("v(outn)")) / 2 - waves.vector("v(vcm)")
    if not vid.min() <= 0 <= vid.max():
        raise MeasureError(f"{waves.path}: the sweep from {vid.min():.3g} to {vid.max():.3g} V does not reach zero input")
    order = np.argsort(vid)
    common_at_zero = np.interp(0.0, vid[order], common[order])
    return {"vos_mv": 1e3 * intercept / gain, "dc_gain_vv": gain, "cm_offset_mv": 1e3 * common_at_zero}


def thd(waves, frequency=100e3, periods=5, harmonics=10):
    if frequency <= 0 or periods < 1 or harmonics < 2:
        raise MeasureError("thd needs a positive frequency, at least one period and at least two harmonics")
    time = time_axis(waves)
    vod = differential(waves, "v(outp)", "v(outn)")

    # last whole periods
    period = 1 / frequency
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-6 * period:
        held = (stop - time[0]) / period
        raise MeasureError(f"{waves.path}: the record holds {held:.2f} periods of {frequency:g} Hz, {periods} are needed")
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    largest_step = np.max(np.diff(time[first:]))
    if largest_step > period / (4 * harmonics):
        raise MeasureError(f"{waves.path}: a time step of {largest_step:.3g} s is too coarse for harmonic {harmonics}")

    # uniform resampling, then one DFT bin per harmonic
    count = periods * max(1024, 8 * harmonics)
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, vod)
    spectrum = np.fft.rfft(samples) * 2 / count
    amplitudes = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    fundamental = amplitudes[0]

    # A dead or mistuned output would give a THD of noise, so it fails here.
    if fundamental < 1e-9 or fundamental ** 2 < np.var(samples):
        raise MeasureError(f"{waves.path}: no dominant tone at {frequency:g} Hz (fundamental {fundamental:.3g} V)")
    return {"thd_pct": 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental}


def settle(waves, band=0.01, final_window=0.5e-6, edge="first"):
    if band <= 0 or final_window <= 0:
        raise MeasureError("settle needs a positive band and final window")
    if edge not in ("first", "last"):
        raise MeasureError(f"settle times from the first or the last enable edge, not {edge!r}")
    time = time_axis(waves)
    enable = waves.vector("v(en)")
    vod = differential(waves, "v(outp)", "v(outn)")
    vid = differential(waves, "v(inp)", "v(inn)")

    # enable edge
    threshold = enable[-1] / 2
    crossings = np.flatnonzero((enable[:-1] < threshold) & (enable[1:] >= threshold))
    if threshold <= 0 or crossings.size == 0:
        raise MeasureError(f"{waves.path}: v(en) has no rising edge through half its final level")
    # a run that toggles en times the wake-up from its last rising edge
    i = crossings[0] if edge == "first" else crossings[-1]
    edge = time[i] + (threshold - enable[i]) * (time[i + 1] - time[i]) / (enable[i + 1] - enable[i])

    # final value
    stop = time[-1]
    window_start = stop - final_window
    if window_start <= edge:
        raise MeasureError(f"{waves.path}: a final window of {final_window * 1e6:g} us does not fit after the edge at {edge * 1e6:.4g} us")
    final = window_mean(time, vod, window_start, stop)
    input_level = window_mean(time, vid, window_start, stop)
    tolerance = band * abs(final)
    if tolerance == 0 or input_level == 0:
        raise MeasureError(f"{waves.path}: zero final output or input, so there is no band to settle into")

    # last exit from the band
    after = time > edge
    t = np.concatenate(([edge], time[after]))
    v = np.concatenate(([np.interp(edge, time, vod)], vod[after]))
    outside = np.flatnonzero(np.abs(v - final) > tolerance)
    if outside.size == 0:
        raise MeasureError(f"{waves.path}: vod is inside the band from the enable edge on, so there is nothing to time")
    last = outside[-1]
    if last == len(v) - 1:
        raise MeasureError(f"{waves.path}: vod is outside the band at the end of the record")
    level = final + math.copysign(tolerance, v[last] - final)
    settled = t[last] + (level - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    if settled >= window_start:
        raise MeasureError(f"{waves.path}: vod leaves the band at {settled * 1e6:.4g} us, inside the final window")

    return {"t_wake_us": (settled - edge) * 1e6, "gain_vv": final / input_level}


def resolve(name):
    path = Path(name)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not path.is_absolute():
        return Path(run_folder) / path
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meeda.measure", description="Prints a bench's figures from its ngspice raw file.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kind = kinds.add_parser("offset", help="input-referred offset, gain and output common mode from a dc sweep")
    kind.add_argument("file")
    kind = kinds.add_parser("thd", help="THD of vod over the last whole periods of a transient")
    kind.add_argument("file")
    kind.add_argument("--freq", type=float, default=100e3, help="fundamental in Hz")
    kind.add_argument("--periods", type=int, default=5)
    kind.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted")
    kind = kinds.add_parser("settle", help="settling time and gain after the rising edge of v(en)")
    kind.add_argument("file")
    kind.add_argument("--band", type=float, default=0.01, help="relative band about the final vod")
    kind.add_argument("--final-window", type=float, default=0.5e-6, help="seconds at the end of the record that set the final vod")
    kind.add_argument("--edge", choices=("first", "last"), default="first", help="rising edge of v(en) that starts the timing")
    args = parser.parse_args(argv)

    try:
        waves = read_raw(resolve(args.file))
        if args.kind == "offset":
            figures = offset(waves)
        elif args.kind == "thd":
            figures = thd(waves, args.freq, args.periods, args.harmonics)
        else:
            figures = settle(waves, args.band, args.final_window, args.edge)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{waves.path}: {name} is not a number")
    except (RawFileError, MeasureError) as error:
        print(f"measure {args.kind}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
