#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py   Stock OpenROAD flow of pll_ctrl and its figures
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = ROOT / "flow" / "config.mk"
WORK     = ROOT / "build" / "flow"
RUN      = "sky130hd/pll_ctrl/base"
CORES    = 2
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")
SLACK    = re.compile(r"^\s*(\w+)\s+(\w+)\s+(\S+)\s*$")

# An unconstrained corner reports OpenSTA's infinity.
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


# ==============================================================================
# Reports
# ==============================================================================

def corner_slacks(text, source):
    """Worst slack in ns of each corner and check, from corner_slack.tcl's report."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line)
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FlowError(f"{source}: unexpected line {line!r}")
        key = (match[1], match[2])
        if key in found:
            raise FlowError(f"{source} gives {match[1]} {match[2]} twice")
        try:
            slack = float(match[3])
        except ValueError:
            raise FlowError(f"{source} gives {match[1]} {match[2]} as {match[3]!r}, not a number") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise FlowError(f"{source} gives {match[1]} {match[2]} as {match[3]}, so that corner has no timed path")
        found[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError(f"{source} has no slack for {', '.join(missing)}")
    return found


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def metric(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} has no number under {key}")
    return value


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def figures(work):
    logs    = Path(work) / "logs" / RUN
    reports = Path(work) / "reports" / RUN
    route   = read_json(logs / "5_2_route.json")
    finish  = read_json(logs / "6_report.json")
    slacks  = corner_slacks(read_text(reports / "6_corner_slack.rpt"), "6_corner_slack.rpt")

    # Metrics keys: the router's count after its last iteration, and the
    # placed standard cells (taps included, fillers not) with their area.
    violations = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    cells      = metric(finish, "finish__design__instance__count__stdcell", "6_report.json")
    if violations != int(violations) or cells != int(cells):
        raise FlowError("the violation or cell count is not a whole number")

    return {
        "route_violations": int(violations),
        "setup_slack_ns":   worst_slack(slacks, "setup"),
        "hold_slack_ns":    worst_slack(slacks, "hold"),
        "cell_count":       int(cells),
        "core_area_um2":    metric(finish, "finish__design__instance__area__stdcell", "6_report.json"),
        "die_area_um2":     metric(finish, "finish__design__die__area", "6_report.json"),
    }


# ==============================================================================
# Flow
# ==============================================================================

def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = "\n".join(read_text(log).splitlines()[-10:])
        raise FlowError(f"the flow stopped with exit code {done.returncode} (log in {log}):\n{tail}")


def main():
    try:
        run_flow()
        found = figures(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
