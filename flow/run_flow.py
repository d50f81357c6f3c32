#!/usr/bin/env python3
"""Take meeda_seq through the stock OpenROAD flow and time it routed at the slow and fast corners."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "meeda_seq"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
FLOW_MINUTES = 20
TIMING_MINUTES = 5


class FlowError(Exception):
    pass


# Report parsing

def count_drc_violations(report, log):
    """Violations left after detailed routing, from the DRC report and the router's log."""
    if "Complete detail routing" not in log:
        raise FlowError("the routing log does not show detailed routing complete")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    final = int(counts[-1])
    if final != listed:
        raise FlowError(f"the routing log gives {final} violations, the DRC report lists {listed}")
    return final


def worst_slacks(log):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    error = re.search(r"^\[ERROR.*$", log, re.MULTILINE)
    if error:
        raise FlowError(f"the timing log has an error: {error.group(0)}")
    for extent in ("unannotated", "partially unannotated"):
        annotation = re.search(rf"^Found (\d+) {extent} drivers", log, re.MULTILINE)
        if not annotation:
            raise FlowError(f"the timing log does not count {extent} drivers")
        if int(annotation.group(1)):
            raise FlowError(f"{annotation.group(1)} drivers are {extent} by the extraction")
    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.MULTILINE | re.DOTALL)
    if not setup:
        raise FlowError("the timing log has no constraint check")
    if setup.group(1).strip():
        first = setup.group(1).strip().splitlines()[0]
        raise FlowError(f"the constraint check is not clean: {first}")
    slacks = {}
    for kind, label in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {label} slack in the timing log, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {label} slack '{found[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst {label} slack {found[0]} means no path was timed")
        slacks[label] = value
    return slacks


def worst_slack(log):
    """Worse of the setup and hold slack (ns) in one corner's timing log."""
    return min(worst_slacks(log).values())


def corner_of(log):
    match = re.search(r"^corner (\w+)$", log, re.MULTILINE)
    if not match:
        raise FlowError("the timing log does not name its corner")
    return match.group(1)


# Running

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log, minutes, environment, cwd):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment, cwd=cwd, timeout=60 * minutes, check=False)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} took over {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def run_flow(work, environment):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "route"]
    run(command, work / "flow.log", FLOW_MINUTES, environment, work)


def time_corner(work, corner, environment):
    results = work / "results" / PLATFORM / DESIGN / "base"
    library = Path(environment["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / CORNER_LIBS[corner]
    rules = Path(environment["FLOW_HOME"]) / "platforms" / PLATFORM / "rcx_patterns.rules"
    for path in (library, rules, results / "5_route.odb"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    corner_environment = dict(environment, CORNER=corner, CORNER_LIB=str(library), RCX_RULES=str(rules),
                              ROUTED_ODB=str(results / "5_route.odb"),
                              ROUTED_SPEF=str(work / f"{DESIGN}_{corner}.spef"),
                              CONSTRAINTS=str(FLOW / f"{DESIGN}.sdc"))
    log = work / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "corner_timing.tcl")],
        log, TIMING_MINUTES, corner_environment, work)
    text = read(log)
    if corner_of(text) != corner:
        raise FlowError(f"{log} times another corner")
    return text


def work_folder(argument):
    if argument:
        return Path(argument).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder, emptied first (default: $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the work folder")
    arguments = parser.parse_args()

    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")
    work = work_folder(arguments.work)
    if not arguments.reports_only:
        # Old reports must never stand in for a run that failed.
        if work.exists() and any(work.iterdir()) and not (work / "flow.log").is_file():
            raise FlowError(f"{work} holds files that are not a flow run, so it is not emptied")
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run_flow(work, environment)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    step_logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = count_drc_violations(read(reports / "5_route_drc.rpt"), read(step_logs / "5_2_route.log"))
    timing_logs = {corner: time_corner(work, corner, environment) for corner in CORNER_LIBS}

    print(f"violations = {violations}")
    for corner, log in timing_logs.items():
        print(f"slack_{corner}_ns = {worst_slack(log):.4f}")
    for corner, log in timing_logs.items():
        slacks = worst_slacks(log)
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"run_flow: {error}")
