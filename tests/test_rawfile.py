from pathlib import Path

import pytest

from meeda.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


def test_ascii_dc_sweep():
    waves = read_raw(CASES / "offset_positive.raw")
    assert waves.names() == ["v(v-sweep)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    assert waves.vector("v(v-sweep)").tolist() == [-10e-3, 0.0, 10e-3]
    assert waves.vector("v(outp)")[1] == pytest.approx(0.35 + 10.6 * 1.37e-3 / 2, abs=1e-12)


def test_binary_transient():
    waves = read_raw(CASES / "thd_harmonics.raw")
    time = waves.vector("time")
    assert time[0] == 0
    assert time[-1] == pytest.approx(34e-6, rel=1e-12)
    assert len(time) == len(waves.vector("v(outn)"))


def test_names_with_or_without_v():
    waves = read_raw(CASES / "offset_positive.raw")
    assert (waves.vector("outp") == waves.vector("V(OUTP)")).all()


@pytest.mark.parametrize("name", [
    "truncated_binary.raw",
    "truncated_ascii.raw",
    "garbled_header.raw",
    "garbled_count.raw",
    "garbled_points.raw",
    "no_such_file.raw",
])
def test_broken_file_fails(name):
    with pytest.raises(RawFileError):
        read_raw(CASES / name)


def test_missing_vector_fails():
    waves = read_raw(CASES / "offset_missing_vector.raw")
    with pytest.raises(RawFileError, match="v\\(inn\\)"):
        waves.vector("v(inn)")


def test_nan_fails():
    waves = read_raw(CASES / "offset_nan.raw")
    with pytest.raises(RawFileError, match="NaN"):
        waves.vector("v(outp)")
