import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import FlowError, corner_of, count_drc_violations, worst_slack, worst_slacks  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# routing violations

@pytest.mark.parametrize("report, log, violations", [
    ("flow_drc_clean.rpt", "flow_route_clean.log", 0),
    ("flow_drc_three.rpt", "flow_route_three.log", 3),
])
def test_violations(report, log, violations):
    assert count_drc_violations(case(report), case(log)) == violations


@pytest.mark.parametrize("report, log, message", [
    ("flow_drc_three.rpt", "flow_route_clean.log", "gives 0 violations, the DRC report lists 3"),
    ("flow_drc_clean.rpt", "flow_route_three.log", "gives 3 violations, the DRC report lists 0"),
    ("flow_drc_clean.rpt", "flow_route_stopped.log", "not show detailed routing complete"),
    ("flow_drc_clean.rpt", "flow_route_no_count.log", "no violation count"),
])
def test_violations_unread(report, log, message):
    with pytest.raises(FlowError, match=message):
        count_drc_violations(case(report), case(log))


# slack at one corner

@pytest.mark.parametrize("name, setup, hold, worst", [
    ("flow_timing_slow.log", 98.6312, 0.2754, 0.2754),
    ("flow_timing_fast.log", 99.4192, 0.1166, 0.1166),
    ("flow_timing_setup_worse.log", -0.3521, 0.2754, -0.3521),
    ("flow_timing_hold_worse.log", 2.4817, -0.0412, -0.0412),
])
def test_slacks(name, setup, hold, worst):
    log = case(name)
    assert worst_slacks(log) == {"setup": pytest.approx(setup, abs=1e-9), "hold": pytest.approx(hold, abs=1e-9)}
    assert worst_slack(log) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("flow_timing_unannotated.log", "1 drivers are unannotated"),
    ("flow_timing_partial.log", "2 drivers are partially unannotated"),
    ("flow_timing_no_annotation.log", "does not count unannotated drivers"),
    ("flow_timing_unchecked.log", "not clean: Warning: There is 1 input port missing set_input_delay"),
    ("flow_timing_no_check.log", "no constraint check"),
    ("flow_timing_no_paths.log", "no path was timed"),
    ("flow_timing_garbled.log", "is not a number"),
    ("flow_timing_no_hold.log", "one worst hold slack .* found 0"),
    ("flow_timing_twice.log", "one worst setup slack .* found 2"),
    ("flow_timing_error.log", "unknown port en"),
])
def test_slacks_unread(name, message):
    with pytest.raises(FlowError, match=message):
        worst_slack(case(name))


def test_corner():
    assert corner_of(case("flow_timing_slow.log")) == "slow"
    assert corner_of(case("flow_timing_fast.log")) == "fast"
    with pytest.raises(FlowError, match="does not name its corner"):
        corner_of(case("flow_route_clean.log"))


# the script on a work folder with no flow run in it

def test_missing_reports_exit_nonzero(tmp_path):
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", str(tmp_path))
    environment.setdefault("PDK_ROOT", str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(tmp_path),
                             "--reports-only"], env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr and "5_route_drc.rpt" in result.stderr


def test_foreign_folder_is_not_emptied(tmp_path):
    keep = tmp_path / "notes.txt"
    keep.write_text("not a flow run\n")
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", str(tmp_path))
    environment.setdefault("PDK_ROOT", str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(tmp_path)],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert keep.is_file()
