"""Reading of ngspice raw files, binary or ASCII."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


def vector_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", key)
    return match.group(1) if match else key


class Waveforms:
    def __init__(self, path, plotname, vectors):
        self.path = path
        self.plotname = plotname
        self.vectors = vectors

    def names(self):
        return list(self.vectors)

    def vector(self, name):
        wanted = vector_key(name)
        for stored, values in self.vectors.items():
            if vector_key(stored) == wanted:
                if not np.all(np.isfinite(values)):
                    raise RawFileError(f"{self.path}: {stored} holds NaN or infinite values")
                return values
        raise RawFileError(f"{self.path}: no vector {name} (the file holds {', '.join(self.vectors)})")


def read_raw(path):
    """A real dc or transient record."""
    plotname, vectors = read_vectors(path)
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            raise RawFileError(f"{path}: {name} is complex, a real dc or transient record is expected")
    return Waveforms(path, plotname, {name: values.astype(float) for name, values in vectors.items()})


def read_ac(path):
    """An ac record: complex vectors, with the frequency made real."""
    plotname, vectors = read_vectors(path)
    frequency = [name for name in vectors if name.strip().lower() == "frequency"]
    if not frequency:
        raise RawFileError(f"{path}: no frequency vector, so not an ac run")
    vectors[frequency[0]] = np.real(vectors[frequency[0]])
    return Waveforms(path, plotname, vectors)


def read_vectors(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")

    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        vectors = {name: np.asarray(raw.get_trace(name).get_wave()) for name in names}
        properties = raw.get_raw_property()
        points = int(properties["No. Points"])
        declared = int(properties["No. Variables"])
        plotname = properties.get("Plotname", "")
        complex_values = "complex" in properties.get("Flags", "").lower()
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({type(error).__name__}: {error})") from error

    if declared != len(names):
        raise RawFileError(f"{path}: header declares {declared} variables but lists {len(names)}")
    for name, values in vectors.items():
        if len(values) != points:
            raise RawFileError(f"{path}: {name} holds {len(values)} of {points} points")
    check_data_size(path, points, len(names), 16 if complex_values else 8)
    return plotname, vectors


def check_data_size(path, points, variables, value_bytes=8):
    # RawRead stops after No. Points and ignores whatever follows, and it
    # accepts an ASCII value cut short at the end, so we compare the data
    # section with the header ourselves.
    content = path.read_bytes()
    binary = re.search(rb"^Binary:\r?\n", content, re.MULTILINE)
    values = re.search(rb"^Values:\r?\n", content, re.MULTILINE)
    if binary:
        present = len(content) - binary.end()
        expected = points * variables * value_bytes
        if present != expected:
            raise RawFileError(f"{path}: binary data holds {present} bytes, the header calls for {expected}")
    elif values:
        data = content[values.end():]
        lines = [line for line in data.splitlines() if line.strip()]
        if len(lines) != points * variables or not data.endswith(b"\n"):
            raise RawFileError(f"{path}: ASCII data holds {len(lines)} values, the header calls for {points * variables}")
    else:
        raise RawFileError(f"{path}: no Binary: or Values: section")
