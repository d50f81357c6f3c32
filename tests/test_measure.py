import math
from pathlib import Path

import pytest

from meeda.measure import MeasureError, main, offset, settle, thd
from meeda.rawfile import read_raw

CASES = Path(__file__).parent / "cases"


def measure(kind, name, **options):
    return {"offset": offset, "thd": thd, "settle": settle}[kind](read_raw(CASES / name), **options)


# offset

@pytest.mark.parametrize("name, vos_mv, gain, cm_mv", [
    ("offset_positive.raw", 1.37, 10.6, 4.2),
    ("offset_negative.raw", -2.15, 9.4, -7.5),
])
def test_offset(name, vos_mv, gain, cm_mv):
    figures = measure("offset", name)
    assert figures["vos_mv"] == pytest.approx(vos_mv, abs=1e-6)
    assert figures["dc_gain_vv"] == pytest.approx(gain, rel=1e-9)
    assert figures["cm_offset_mv"] == pytest.approx(cm_mv, abs=1e-6)


def test_common_mode_at_zero_input():
    # 2.5 mV at zero input and 8.5 mV at either end: the mean of the sweep would read 6.5 mV
    figures = measure("offset", "offset_bowed.raw")
    assert figures["cm_offset_mv"] == pytest.approx(2.5, abs=1e-6)
    assert figures["vos_mv"] == pytest.approx(1.37, abs=1e-6)


def test_offset_needs_three_points():
    with pytest.raises(MeasureError, match="at least 3"):
        measure("offset", "offset_short.raw")


def test_common_mode_needs_zero_input():
    with pytest.raises(MeasureError, match="does not reach zero input"):
        measure("offset", "offset_one_sided.raw")


# THD

def test_thd_second_and_third():
    # Harmonics of 0.18 % and 0.24 % add to 0.30 %. Linear resampling of
    # 64 uneven points a period reads about 1 % low.
    figures = measure("thd", "thd_harmonics.raw", periods=3)
    assert figures["thd_pct"] == pytest.approx(0.30, rel=0.02)


def test_thd_pure_sine():
    figures = measure("thd", "thd_pure.raw", frequency=50e3, periods=3)
    assert figures["thd_pct"] < 0.01


def test_thd_needs_whole_periods():
    with pytest.raises(MeasureError, match="periods"):
        measure("thd", "thd_harmonics.raw", periods=5)


def test_thd_wrong_frequency_fails():
    with pytest.raises(MeasureError, match="no dominant tone"):
        measure("thd", "thd_pure.raw", frequency=100e3, periods=3, harmonics=2)


def test_thd_coarse_steps_fail():
    with pytest.raises(MeasureError, match="too coarse"):
        measure("thd", "thd_pure.raw", frequency=50e3, periods=3, harmonics=40)


# settling

@pytest.mark.parametrize("name, t_wake_us", [
    ("settle_below.raw", 0.2 * math.log(100)),
    ("settle_above.raw", 0.25 * math.log(60)),
    ("settle_negative.raw", 0.15 * math.log(100)),
    ("settle_big_first.raw", 2.4 + 0.08 * (1 - 1 / 1.5)),
    ("settle_small_first.raw", 2.4 + 0.08 * (1 - 1 / 4)),
])
def test_settle(name, t_wake_us):
    figures = measure("settle", name)
    assert figures["t_wake_us"] == pytest.approx(t_wake_us, rel=0.005)
    assert figures["gain_vv"] == pytest.approx(10.8, rel=1e-6)


def test_settle_edges():
    # en rises, falls and rises again: timed from each rising edge in turn
    last = measure("settle", "settle_retoggled.raw", edge="last")
    first = measure("settle", "settle_retoggled.raw", edge="first")
    assert last["t_wake_us"] == pytest.approx(0.2 * math.log(100), rel=0.005)
    assert first["t_wake_us"] == pytest.approx(0.8 + 0.2 * math.log(100), rel=0.005)
    assert last["gain_vv"] == pytest.approx(10.8, rel=1e-6)


def test_settle_unknown_edge():
    with pytest.raises(MeasureError, match="first or the last"):
        measure("settle", "settle_retoggled.raw", edge="middle")


def test_settle_band():
    figures = measure("settle", "settle_below.raw", band=0.02)
    assert figures["t_wake_us"] == pytest.approx(0.2 * math.log(50), rel=0.005)


@pytest.mark.parametrize("name, options, message", [
    ("settle_slow.raw", {}, "outside the band"),
    ("settle_no_edge.raw", {}, "no rising edge"),
    ("settle_below.raw", {"final_window": 4.5e-6}, "does not fit"),
    ("settle_big_first.raw", {"final_window": 1.4e-6}, "inside the final window"),
])
def test_settle_fails(name, options, message):
    with pytest.raises(MeasureError, match=message):
        measure("settle", name, **options)


# command line

@pytest.mark.parametrize("arguments", [
    ["offset", "no_such_file.raw"],
    ["offset", "truncated_binary.raw"],
    ["settle", "truncated_ascii.raw"],
    ["offset", "garbled_header.raw"],
    ["offset", "offset_missing_vector.raw"],
    ["offset", "offset_missing_vcm.raw"],
    ["offset", "offset_one_sided.raw"],
    ["offset", "offset_nan.raw"],
    ["offset", "offset_short.raw"],
    ["thd", "thd_harmonics.raw"],
    ["settle", "settle_slow.raw"],
])
def test_command_fails(arguments, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "error" in output.err
