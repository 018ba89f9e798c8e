#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "tagclock_cal"
PLATFORM = "ihp-sg13g2"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if len(sys.argv) > 1:
        return Path(sys.argv[1]).resolve()
    fail("give a work folder in SIGNOFF_DIR or as the first argument")


def routing_violations(logs):
    path = logs / "5_2_route.json"
    if not path.is_file():
        fail(f"the router left no {path.name}")
    count = json.loads(path.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        fail("5_2_route.json has no detailedroute__route__drc_errors")
    return count


def corner_figures(orfs, results, corner):
    env = dict(os.environ)
    env.update(
        REPORT_CORNER=corner,
        REPORT_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]),
        REPORT_ODB=str(results / "6_final.odb"),
        REPORT_SPEF=str(results / "6_final.spef"),
        REPORT_SDC=str(FLOW_DIR / "constraint.sdc"),
    )
    log = orfs / f"report_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(FLOW_DIR / "report.tcl")], log, env)

    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"unreadable figure in {log}: {line.strip()}")
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        fail("FLOW_HOME and PDK_ROOT must be set")
    orfs = work_folder() / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    # STOCK FLOW
    # Make runs in the work folder, because the tools drop scratch files in their current folder.
    make = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={orfs}",
        "FLOW_VARIANT=base",
        f"NUM_CORES={CORES}",
    ]
    run(make, orfs / "make.log")

    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # FIGURES AT EACH CORNER
    corners = {corner: corner_figures(orfs, results, corner) for corner in LIBERTY}
    needed = ["clock_period_ns", "antenna_nets", "cells", "cell_area_um2"]
    for corner, figures in corners.items():
        for name in needed + [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]:
            if name not in figures:
                fail(f"no {name} in report_{corner}.log")
            if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
                fail(f"{name} at {corner} is {figures[name]}, so no path was timed")

    slow = corners["slow"]
    violations = routing_violations(logs) + int(slow["antenna_nets"])
    lines = {
        "violations": violations,
        "setup_slack_ns": min(corners[c][f"setup_slack_{c}_ns"] for c in corners),
        "hold_slack_ns": min(corners[c][f"hold_slack_{c}_ns"] for c in corners),
    }
    for corner, figures in corners.items():
        lines[f"setup_slack_{corner}_ns"] = figures[f"setup_slack_{corner}_ns"]
        lines[f"hold_slack_{corner}_ns"] = figures[f"hold_slack_{corner}_ns"]
    lines["clock_period_ns"] = slow["clock_period_ns"]
    lines["cells"] = int(slow["cells"])
    lines["cell_area_um2"] = slow["cell_area_um2"]
    for name, value in lines.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
