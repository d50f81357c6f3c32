import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "verif" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)
BenchError = run_logic.BenchError

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


def parse(name, seed=11, random_episodes=600):
    return run_logic.parse_report((CASES / name).read_text(), seed, random_episodes)


# reports

def test_clean_report():
    report = parse("logic_clean.log")
    assert report["failures"] == 0
    assert report["checks"] == 52746
    assert report["reset_checks"] == 3649
    assert report["episodes"] == 1824


def test_failures_counted():
    report = parse("logic_three_failures.log")
    assert report["failures"] == 3
    assert len(report["failure_lines"]) == 3
    assert "edge 0, synchronised at 0" in report["failure_lines"][0]


def test_failures_beyond_those_printed():
    report = parse("logic_many_failures.log")
    assert report["failures"] == 5494
    assert len(report["failure_lines"]) == 20


@pytest.mark.parametrize("name, message", [
    ("logic_ended_early.log", "unread line: FATAL"),
    ("logic_fewer_checks.log", "52745 checks ran of 52746"),
    ("logic_fewer_reset_checks.log", "3648 reset checks ran of 3649"),
    ("logic_fewer_episodes.log", "1823 episodes ran of 1824"),
    ("logic_garbled.log", "unread line"),
    ("logic_unread_line.log", "unread line: VCD"),
    ("logic_lost_failure_line.log", "1 failure lines for 2 failures"),
    ("logic_empty.log", "no plan line"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(BenchError, match=message):
        parse(name)


def test_other_seed_fails():
    with pytest.raises(BenchError, match="asked for 11"):
        parse("logic_other_seed.log")


def test_other_episode_count_fails():
    with pytest.raises(BenchError, match="asked for 300"):
        parse("logic_clean.log", random_episodes=300)


def test_summary_needed():
    text = (CASES / "logic_clean.log").read_text().splitlines()
    with pytest.raises(BenchError, match="no summary"):
        run_logic.parse_report(text[0] + "\n", 11, 600)


# totals over runs

@pytest.mark.parametrize("failures", [(0, 3, 5), (5, 3, 0)])
def test_failures_add_up(failures):
    reports = [{"episodes": 1824, "checks": 52746 + i, "reset_checks": 3649, "failures": count}
               for i, count in enumerate(failures)]
    total = run_logic.combine(reports)
    assert total["failures"] == 8
    assert total["checks"] == 3 * 52746 + 3
    assert total["episodes"] == 3 * 1824


def test_no_runs_fails():
    with pytest.raises(BenchError):
        run_logic.combine([])


# Icarus

@needs_icarus
def test_bench_stopped_by_fatal_fails(tmp_path):
    image = tmp_path / "fatal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "logic_fatal.sv")], check=True)
    with pytest.raises(BenchError, match="vvp failed"):
        run_logic.run_bench("fatal", image, 11, tmp_path)


@needs_icarus
def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        run_logic.compile_bench("broken", [CASES / "logic_syntax_error.sv"], tmp_path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run_logic.compile_bench("missing", [tmp_path / "nokit.v"], tmp_path)


def test_missing_kit_prints_no_figure(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "verif" / "run_logic.py"), "--work", str(tmp_path)],
                            env=environment, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "missing kit model" in result.stderr


def test_undriven_kit_inputs_fail(tmp_path, monkeypatch):
    warning = 'sg13g2_stdcell.v:852: warning: Timing checks are not supported and delayed signal "delayed_D" will not be driven.\n'

    def old_icarus(command):
        Path(command[command.index("-o") + 1]).write_text("")
        return subprocess.CompletedProcess(command, 0, "", warning)

    monkeypatch.setattr(run_logic, "tool", old_icarus)
    design = tmp_path / "design.v"
    design.write_text("")
    with pytest.raises(BenchError, match="undriven"):
        run_logic.compile_bench("old", [design], tmp_path)
