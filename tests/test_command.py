import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def run(arguments, cwd, run_folder=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if run_folder:
        environment["SIGNOFF_DIR"] = str(run_folder)
    return subprocess.run([sys.executable, "-m", "meeda.measure", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_figures_from_run_folder():
    result = run(["thd", "thd_harmonics.raw", "--freq", "100e3", "--periods", "3"], ROOT, CASES)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    name, value = re.fullmatch(r"(\w+) = (\S+)", lines[0]).groups()
    assert name == "thd_pct"
    assert abs(float(value) - 0.30) < 0.006


def test_figures_from_working_folder():
    result = run(["offset", "offset_negative.raw"], CASES)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "vos_mv = -2.15\ndc_gain_vv = 9.4\ncm_offset_mv = -7.5\n"


def test_missing_file_exits_nonzero():
    result = run(["settle", "settle_below.raw"], ROOT, ROOT / "build")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr
