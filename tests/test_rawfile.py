import struct
from pathlib import Path

import pytest

from meeda.rawfile import RawFileError, read_ac, read_raw

CASES = Path(__file__).parent / "cases"


def test_ascii_dc_sweep():
    waves = read_raw(CASES / "offset_positive.raw")
    assert waves.names() == ["v(v-sweep)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(vcm)"]
    assert waves.vector("v(v-sweep)").tolist() == [-10e-3, 0.0, 10e-3]
    assert waves.vector("v(outp)")[1] == pytest.approx(0.35 + 4.2e-3 + 10.6 * 1.37e-3 / 2, abs=1e-12)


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


def write_complex_raw(path, frequency, outp, cut=0, extra=b""):
    header = ["Title: ac case", "Date: none", "Plotname: AC Analysis", "Flags: complex",
              "No. Variables: 2", f"No. Points: {len(frequency)}", "Variables:",
              "\t0\tfrequency\tfrequency", "\t1\tv(outp)\tvoltage"]
    data = b"".join(struct.pack("<4d", f, 0.0, value.real, value.imag) for f, value in zip(frequency, outp))
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut] + extra)


def test_ac_record(tmp_path):
    write_complex_raw(tmp_path / "ac.raw", [1e3, 1e6], [11 + 0j, 3 - 4j])
    waves = read_ac(tmp_path / "ac.raw")
    assert waves.vector("frequency").tolist() == [1e3, 1e6]
    assert abs(waves.vector("outp")[1]) == pytest.approx(5)
    with pytest.raises(RawFileError, match="complex"):
        read_raw(tmp_path / "ac.raw")


def test_cut_ac_record_fails(tmp_path):
    # half of the last 16-byte complex value missing
    write_complex_raw(tmp_path / "cut.raw", [1e3, 1e6], [11 + 0j, 3 - 4j], cut=8)
    with pytest.raises(RawFileError):
        read_ac(tmp_path / "cut.raw")


def test_ac_record_with_data_beyond_its_points_fails(tmp_path):
    # RawRead stops at No. Points, so a third point of 32 bytes is ours to catch
    write_complex_raw(tmp_path / "long.raw", [1e3, 1e6], [11 + 0j, 3 - 4j], extra=bytes(32))
    with pytest.raises(RawFileError, match="calls for 64$"):
        read_ac(tmp_path / "long.raw")


def test_real_record_is_no_ac_record():
    with pytest.raises(RawFileError, match="frequency"):
        read_ac(CASES / "offset_positive.raw")
