#!/usr/bin/env python3
# ==============================================================================
# flow_report.py       route and slack figures of the sd_ctrl flow
# ==============================================================================
"""Print the figures of the logic_flow bench from an ORFS work folder.

    python3 flow/flow_report.py build/flow

route_violations counts the detailed router's DRC violations and its
antenna-violating nets. The slacks are the worst of the slow and fast
corners in the final report and include recovery and removal.
"""

import json
import math
import pathlib
import re
import sys

STAGE = pathlib.Path("ihp-sg13g2") / "sd_ctrl" / "base"
CORNER_SLACK = pathlib.Path("reports") / STAGE / "6_corner_slack.rpt"
ROUTE_METRICS = pathlib.Path("logs") / STAGE / "5_2_route.json"
FINAL_METRICS = pathlib.Path("logs") / STAGE / "6_report.json"
FINAL_SDC = pathlib.Path("results") / STAGE / "6_1_fill.sdc"

CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# The final report prints the setup slack to 10 ps.
AGREEMENT_NS = 0.011
DERATES = {"early": 0.95, "late": 1.05}

SLACK_LINE = re.compile(r"(\w+)\s+(\w+)\s+(\S+)")
NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")
DERATE_LINE = re.compile(r"set_timing_derate\s+(.*?)\s*(\S+)")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not valid JSON: {error.msg}, line {error.lineno}") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path} does not hold a JSON object")
    return data


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise FlowReportError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: '{text}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def parse_corner_slack(path):
    """Return {(check, corner): slack} with exactly the four entries."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path}, line {number}"
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"{where}: cannot read '{line.strip()}'")
        check, corner, value = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FlowReportError(f"{where}: unknown entry '{check} {corner}'")
        if (check, corner) in slacks:
            raise FlowReportError(f"{where}: '{check} {corner}' given twice")
        slacks[(check, corner)] = parse_number(value, where)
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: missing {', '.join(missing)}")
    return slacks


def check_derates(path):
    """The SDC of the final report must derate every delay by 5% both ways."""
    found = {side: [] for side in DERATES}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = DERATE_LINE.fullmatch(line.strip())
        if not match:
            continue
        where = f"{path}, line {number}"
        options = match.group(1).split()
        sides = [side for side in DERATES if f"-{side}" in options]
        if len(sides) != 1 or any(not option.startswith("-") for option in options):
            raise FlowReportError(f"{where}: cannot read '{line.strip()}'")
        found[sides[0]].append((options, parse_number(match.group(2), where)))
    for side, target in DERATES.items():
        whole = [value for options, value in found[side] if options == [f"-{side}"]]
        if not whole:
            raise FlowReportError(f"{path}: no {side} derate on all delays")
        weaker = [value for _, value in found[side]
                  if (value > target + 1e-9 if side == "early" else value < target - 1e-9)]
        if weaker:
            raise FlowReportError(f"{path}: {side} derate {weaker[0]} is weaker than {target}")


def parse_count(data, key, path):
    if key not in data:
        raise FlowReportError(f"{path}: missing {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: {key} is '{value}', not a count")
    return value


def parse_slack(data, key, path):
    if key not in data:
        raise FlowReportError(f"{path}: missing {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is '{value}', not a slack")
    return float(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_figures(work):
    """Return the three figures from the flow's work folder."""
    work = pathlib.Path(work)

    route = read_json(work / ROUTE_METRICS)
    violations = sum(parse_count(route, key, work / ROUTE_METRICS) for key in ROUTE_KEYS)

    check_derates(work / FINAL_SDC)
    slacks = parse_corner_slack(work / CORNER_SLACK)
    final = read_json(work / FINAL_METRICS)
    worst = {}
    for check in CHECKS:
        worst[check] = min(slacks[(check, corner)] for corner in CORNERS)
        reported = parse_slack(final, FINAL_KEYS[check], work / FINAL_METRICS)
        if abs(reported - worst[check]) > AGREEMENT_NS:
            raise FlowReportError(
                f"{check} slack {worst[check]:.4f} ns of the corner report differs from "
                f"{reported:.4f} ns of {work / FINAL_METRICS}")

    return {
        "route_violations": violations,
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        figures = read_figures(argv[1])
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
