#!/usr/bin/env python3
"""Run the sequencer testbench in Icarus on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "verif" / "meeda_seq_tb.sv"
RTL = ROOT / "rtl" / "meeda_seq.sv"
NETLIST = ROOT / "build" / "seq" / "meeda_seq.v"
SEEDS = [11, 23, 37, 101, 4099]
RANDOM_EPISODES = 600

PLAN = re.compile(r"plan seed=(-?\d+) sweep=(\d+) random=(\d+)")
SUMMARY = re.compile(r"summary seed=(-?\d+) episodes=(\d+) checks=(\d+)/(\d+) "
                     r"reset_checks=(\d+)/(\d+) failures=(\d+)")
FAILURE = re.compile(r"FAIL \d+\.\d+ ns: .+")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")

# The testbench prints its first failures only
PRINTED_FAILURES = 20


class BenchError(Exception):
    pass


def parse_report(text, seed, random_episodes):
    """Counts from one testbench run; anything missing, short or unread raises BenchError."""
    plan = summary = None
    failure_lines = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if match := PLAN.fullmatch(line):
            if plan or summary:
                raise BenchError(f"second plan line: {line}")
            plan = match
        elif match := SUMMARY.fullmatch(line):
            if summary or not plan:
                raise BenchError(f"summary out of place: {line}")
            summary = match
        elif FAILURE.fullmatch(line):
            if summary or not plan:
                raise BenchError(f"failure outside the run: {line}")
            failure_lines.append(line)
        elif FINISH.fullmatch(line):
            if not summary:
                raise BenchError(f"bench ended before its summary: {line}")
        else:
            raise BenchError(f"unread line: {line}")

    if not plan:
        raise BenchError("no plan line")
    if not summary:
        raise BenchError("bench ended early, no summary line")

    plan_seed, sweep, random = (int(value) for value in plan.groups())
    (run_seed, episodes, checks, planned_checks, reset_checks, planned_reset_checks,
     failures) = (int(value) for value in summary.groups())
    if plan_seed != seed or run_seed != seed:
        raise BenchError(f"seed {plan_seed}/{run_seed}, asked for {seed}")
    if random != random_episodes:
        raise BenchError(f"{random} random episodes planned, asked for {random_episodes}")
    if sweep == 0:
        raise BenchError("no sweep episodes planned")
    if episodes != sweep + random:
        raise BenchError(f"{episodes} episodes ran of {sweep + random} planned")
    if planned_checks == 0 or checks != planned_checks:
        raise BenchError(f"{checks} checks ran of {planned_checks} planned")
    if planned_reset_checks == 0 or reset_checks != planned_reset_checks:
        raise BenchError(f"{reset_checks} reset checks ran of {planned_reset_checks} planned")
    if len(failure_lines) != min(failures, PRINTED_FAILURES):
        raise BenchError(f"{len(failure_lines)} failure lines for {failures} failures")
    return {"episodes": episodes, "checks": checks, "reset_checks": reset_checks,
            "failures": failures, "failure_lines": failure_lines}


def combine(reports):
    """Totals over several runs."""
    if not reports:
        raise BenchError("no runs")
    return {key: sum(report[key] for report in reports)
            for key in ("episodes", "checks", "reset_checks", "failures")}


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"missing kit model {path}")
    return models


def tool(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None


def compile_bench(name, design, work):
    for path in design:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    image = work / f"{name}.vvp"
    log = work / f"{name}_compile.log"
    command = ["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, design)]
    result = tool(command)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {name} (exit {result.returncode}), see {log}")

    # Icarus before version 13 leaves the kit flops' delayed inputs undriven,
    # and every flop would read x.
    if "will not be driven" in result.stderr + result.stdout:
        raise BenchError(f"iverilog leaves kit model inputs undriven on {name}, see {log}")
    return image


def run_bench(name, image, seed, work):
    log = work / f"{name}_seed{seed}.log"
    command = ["vvp", "-n", str(image), f"+seed={seed}", f"+episodes={RANDOM_EPISODES}"]
    result = tool(command)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name}, seed {seed} (exit {result.returncode}), see {log}")
    if result.stderr.strip():
        raise BenchError(f"vvp wrote to stderr on {name}, seed {seed}, see {log}")
    try:
        return parse_report(result.stdout, seed, RANDOM_EPISODES)
    except BenchError as error:
        raise BenchError(f"{name}, seed {seed}: {error}, see {log}") from None


def run_all(work):
    # The kit models go ahead of the netlist, so that their timescale covers
    # it, as Yosys writes none.
    models = kit_models()
    designs = [
        ("rtl", "rtl/meeda_seq.sv", [RTL, *models]),
        ("netlist", "netlist build/seq/meeda_seq.v", [*models, NETLIST]),
    ]
    totals = []
    for name, label, design in designs:
        image = compile_bench(name, design, work)
        reports = [run_bench(name, image, seed, work) for seed in SEEDS]
        total = combine(reports)
        seeds = " ".join(map(str, SEEDS))
        print(f"logic: {label} in Icarus, seeds {seeds}: {total['episodes']} episodes, "
              f"{total['checks']} checks, {total['reset_checks']} reset checks, "
              f"{total['failures']} failures")
        first = [line for report in reports for line in report["failure_lines"]][:5]
        for line in first:
            print(f"logic: {name}: {line}")
        totals.append(total)
    return combine(totals)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for the compiled benches and logs")
    arguments = parser.parse_args()

    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    try:
        if work:
            work.mkdir(parents=True, exist_ok=True)
            total = run_all(work)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                total = run_all(Path(folder))
    except BenchError as error:
        sys.exit(f"logic: {error}")

    print(f"checks = {total['checks']}")
    print(f"failures = {total['failures']}")


if __name__ == "__main__":
    main()
