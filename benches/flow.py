#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow (flow/run.sh), judged by the flow's own reports.

Every figure must be found in a report of this run. A missing report, key or corner is an error,
never a zero.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_PATH = Path("sky130hd") / "efuse_sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}
# the corner report has four decimals, the flow's JSON full precision
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


def metric(path, key):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if key not in data:
        raise FlowError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def corner_slack(path):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: no {fields[1]} slack at {fields[0]} ({fields[2]})") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}:{number}: {fields[1]} slack at {fields[0]} is {fields[2]}")
        slack[fields[0], fields[1]] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slack


def final_constraints(path):
    if not path.is_file():
        raise FlowError(f"no constraints {path}")
    text = path.read_text()
    for side, factor in DERATES.items():
        found = [float(value) for value in re.findall(rf"(?m)^set_timing_derate -{side}\s+([\d.]+)\s*$", text)]
        if not found or any(abs(value - factor) > 1e-6 for value in found):
            raise FlowError(f"{path}: the {side} derate is {found or 'missing'}, not {factor}")
    periods = re.findall(r"(?m)^create_clock\b.*-period\s+([\d.]+)", text)
    if len(periods) != 1:
        raise FlowError(f"{path}: {len(periods)} clocks, not one")
    return float(periods[0])


def figures(work):
    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    results = work / "results" / DESIGN_PATH

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise FlowError(f"route violations read as {violations}")
    period = final_constraints(results / "6_final.sdc")
    slack = corner_slack(reports / "6_corner_slack.rpt")

    values = {"route_violations": int(violations), "period_ns": period}
    for check in CHECKS:
        worst = min(slack[corner, check] for corner in CORNERS)
        overall = metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        if abs(worst - overall) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack of the corners, {worst} ns, is not the flow's {overall} ns")
        values[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    options = parser.parse_args()

    if not options.reports_only:
        environment = dict(os.environ, FLOW_WORK=str(options.work.resolve()))
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env=environment, stdout=sys.stderr)
        if done.returncode != 0:
            print(f"flow.py: flow/run.sh exited with {done.returncode}", file=sys.stderr)
            return 1

    try:
        values = figures(options.work)
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
