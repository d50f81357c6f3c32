"""ngspice runs of the model bench and the reading of their logs and raw files."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from meeda import rawfile
from model.amplifier import ModelError

# Lines that void a run; ngspice goes on after most of them. A singular matrix or a failed gmin or source
# step on the way to the operating point is not among them, as long as a later step converges.
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|iteration limit reached|"
                      r"no convergence|failed!|^\s*\w+\s*=\s*failed\s*$|transient op failed|"
                      r"unable to open|no such (command|vector)|undefined parameter|is not a valid .* line|"
                      r"^too (few|many) parameters for subcircuit")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run(deck, folder):
    """Run one deck in batch mode in folder; returns the log's text, or raises on any sign of failure."""
    log = Path(folder) / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, log)
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode}; see {log}")
    return text


def check_log(text, name="log"):
    found = FAILURES.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        raise ModelError(f"{name}: {line[:200]}")
    if transient_fallbacks(text) != len(re.findall(r"(?i)source stepping failed", text)):
        raise ModelError(f"{name}: source stepping failed and no transient operating point finished")


def transient_fallbacks(text):
    """Operating points that ngspice found only by its transient fallback, after source stepping failed."""
    return len(re.findall(r"(?i)transient op finished successfully", text))


def values(text, prefix, wanted):
    """The lines 'prefix_name = number' of a log; every wanted name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower().startswith(prefix):
            name = match.group(1).lower()[len(prefix):]
            if name in found:
                raise ModelError(f"{prefix}{name} printed twice")
            try:
                found[name] = float(match.group(2).split(",")[0])
            except ValueError:
                raise ModelError(f"{prefix}{name} = {match.group(2)} is not a number") from None
    for name in wanted:
        if name not in found:
            raise ModelError(f"the log gives no {prefix}{name}")
        if not math.isfinite(found[name]):
            raise ModelError(f"{prefix}{name} is not finite")
    return found


def read_ac(path):
    """{vector name: complex array} of an ngspice ac raw file, with the frequency real."""
    try:
        record = rawfile.read_ac(path)
    except rawfile.RawFileError as error:
        raise ModelError(str(error)) from None
    vectors = {key(name): values for name, values in record.vectors.items()}
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise ModelError(f"{path}: {name} holds values that are not finite")
    return Record(path, vectors)


def key(name):
    name = name.strip().lower()
    branch = re.fullmatch(r"(\w+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    return name if re.fullmatch(r"[vi]\(.*\)|frequency", name) else f"v({name})"


class Record:
    def __init__(self, path, vectors):
        self.path = path
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[key(name)]
        except KeyError:
            raise ModelError(f"{self.path}: no vector {name}") from None

    def differential(self, plus, minus):
        return self[plus] - self[minus]
