import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def check(name):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "check_rules.py"), str(CASES / name)],
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {key: float(value) for key, value in figures.items()}


def test_clean():
    result, figures = check("rules_clean.gds")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"lu_b_worst_um": 9.0, "wide_space_margin_um": 0.28}, abs=0.005)
    assert "on Metal1" in result.stdout


@pytest.mark.parametrize("case, distance", [("latchup_far", 25.0), ("latchup_far_first", 16.0),
                                            ("latchup_far_last", 16.0)])
def test_latchup_distance(case, distance):
    result, figures = check(f"rules_{case}.gds")
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.005)
    assert figures["wide_space_margin_um"] == pytest.approx(0.28, abs=0.005)


@pytest.mark.parametrize("case, margin, layer", [
    ("metal1_close", -0.02, "Metal1"),
    *[(f"metal{level}_close", -0.04, f"Metal{level}") for level in (2, 3, 4, 5)],
    *[(f"metal{level}_long_run", -0.10, f"Metal{level}") for level in (2, 3, 4, 5)],
    ("topmetal2_close", -0.5, "TopMetal2"),
    ("space_small_first", 0.10, "Metal3"),
    ("space_small_last", 0.10, "Metal3"),
])
def test_spacing_margin(case, margin, layer):
    result, figures = check(f"rules_{case}.gds")
    assert result.returncode == 0, result.stderr
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=0.005)
    assert figures["lu_b_worst_um"] == pytest.approx(9.0, abs=0.005)
    assert f"on {layer}\n" in result.stdout


@pytest.mark.parametrize("case, message", [("missing", "cannot read"), ("garbled", "cannot read"),
                                           ("no_tie", "no substrate tie"), ("no_activ", "no Activ"),
                                           ("no_metal", "no metal")])
def test_unusable_input_fails(case, message):
    result, figures = check(f"rules_{case}.gds")
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


@pytest.mark.parametrize("netlist, works", [("rules_top.spice", True), ("rules_other.spice", False),
                                            ("rules_missing.spice", False)])
def test_netlist_names_the_cell(netlist, works):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "check_rules.py"), str(CASES / "rules_clean.gds"),
                             "--netlist", str(CASES / netlist)], capture_output=True, text=True, timeout=120)
    assert (result.returncode == 0) == works
    assert ("lu_b_worst_um = 9.000" in result.stdout) == works
