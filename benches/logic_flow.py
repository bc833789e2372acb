#!/usr/bin/env python3
"""Stock OpenROAD flow on the trim logic, then timing of the routed design one corner at a time."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "tokar_trim.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "logic" / "flow"
CORES = 2

# the corners' RC, about 11% either side of the kit's one set of extraction rules
RC_SCALE = {"slow": 1.11, "fast": 0.89}

# counts that the flow writes into its stage metrics
FLOW_COUNTS = {
    "5_2_route": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
    ],
}
CORNER_FIGURES = ["setup_ns", "hold_ns", "slew_violations", "cap_violations", "fanout_violations"]
CORNER_COUNTS = ["slew_violations", "cap_violations", "fanout_violations"]


class FlowError(Exception):
    pass


def make_variables(text):
    """NAME: value lines of the flow's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([A-Z][A-Z0-9_]*): ?(.*)", line.strip())
        if match:
            found[match[1]] = match[2].strip()
    return found


def drc_count(report):
    """Violations in the detailed router's DRC report; an absent report is an error."""
    if not report.is_file():
        raise FlowError(f"no DRC report: {report}")
    text = report.read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"unread DRC report: {report}")
    return count


def metric(metrics, name, source):
    """One whole, non-negative count from a stage's metrics."""
    if name not in metrics:
        raise FlowError(f"{source} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 or value % 1:
        raise FlowError(f"{source}: {name} is not a count: {value!r}")
    return int(value)


def stage_counts(log_dir):
    counts = {}
    for stage, names in FLOW_COUNTS.items():
        path = log_dir / f"{stage}.json"
        if not path.is_file():
            raise FlowError(f"no metrics of stage {stage}: {path}")
        try:
            metrics = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FlowError(f"unread metrics {path}: {error}") from error
        for name in names:
            counts[name] = metric(metrics, name, path.name)
    return counts


def corner_figures(text, corner):
    """Figures that timing.tcl prints for one corner; each must be there once, as a finite number."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        if name == "corner":
            if value != corner:
                raise FlowError(f"timing of corner {value} where {corner} was asked for")
            continue
        if name in found:
            raise FlowError(f"{corner}: {name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"{corner}: {name} is not a number: {value}") from error
        if not math.isfinite(number):
            raise FlowError(f"{corner}: {name} is {value}")
        found[name] = number
    missing = [name for name in CORNER_FIGURES if name not in found]
    if missing:
        raise FlowError(f"{corner}: timing printed no {', '.join(missing)}")
    return found


def worst_slack(figures):
    return min(figures["setup_ns"], figures["hold_ns"])


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return Path(log).read_text()


def flow_command(flow_home, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}", *targets]


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")

    # fresh work folder, so every run starts from the RTL
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "RCX_RULES", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    printed = run(flow_command(flow_home, *[f"print-{name}" for name in names]), WORK / "variables.log")
    variables = make_variables(printed)
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise FlowError(f"the flow gave no {', '.join(missing)}")

    # synthesis to routing, fill and final report
    run(flow_command(flow_home, "finish"), WORK / "flow.log")

    results = Path(variables["RESULTS_DIR"])
    counts = stage_counts(Path(variables["LOG_DIR"]))
    route_drc = drc_count(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt")
    if route_drc != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"the DRC report lists {route_drc} violations, the route metrics "
                        f"{counts['detailedroute__route__drc_errors']}")

    # each corner alone on the routed design
    corners = {}
    for corner, scale in RC_SCALE.items():
        env = dict(os.environ,
                   TIMING_CORNER=corner,
                   TIMING_LIBS=variables[f"{corner.upper()}_LIB_FILES"],
                   TIMING_RC_SCALE=str(scale),
                   TIMING_ODB=str(results / "6_final.odb"),
                   TIMING_SDC=str(SDC),
                   TIMING_SPEF=str(WORK / f"{corner}.spef"),
                   RCX_RULES=variables["RCX_RULES"])
        text = run(["openroad", "-exit", "-no_splash", "-no_init", str(TIMING)], WORK / f"timing_{corner}.log", env)
        corners[corner] = corner_figures(text, corner)

    violations = sum(counts.values()) + sum(int(corners[corner][name])
                                            for corner in corners for name in CORNER_COUNTS)
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {counts['detailedroute__antenna__violating__nets']}")
    for corner, figures in corners.items():
        print(f"setup_{corner}_ns = {figures['setup_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures['hold_ns']:.4f}")
    print(f"violations = {violations}")
    for corner, figures in corners.items():
        print(f"slack_{corner}_ns = {worst_slack(figures):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
