#!/usr/bin/env python3
# Sequencer flow figures from the final slack report and the detailed router's report and log.

import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def read(path):
    with open(path) as handle:
        return handle.read()


def worst_slacks(path):
    """Worst setup and hold slack over the corners, from lines 'CORNER CHECK SLACK' in ns."""
    slacks = {}
    for line in read(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (\w+) ({NUMBER})", line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ValueError(f"{path}: unreadable line: {line}")
        key = (match[1], match[2])
        if key in slacks:
            raise ValueError(f"{path}: {match[1]} {match[2]} given twice")
        slacks[key] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ValueError(f"{path}: no slack for {', '.join(missing)}")
    return {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}


def route_violations(report_path, log_path):
    """Violations in the router's final DRC report, which must agree with the last count in its log."""
    report = read(report_path)
    count = len(re.findall(r"^violation type:", report, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = ", report, re.MULTILINE))
    if count != boxes or (report.strip() and count == 0):
        raise ValueError(f"{report_path}: unreadable report")
    logged = re.findall(r"Number of violations = (\d+)", read(log_path))
    if not logged:
        raise ValueError(f"{log_path}: no violation count")
    if int(logged[-1]) != count:
        raise ValueError(f"{report_path}: {count} violations against {logged[-1]} in {log_path}")
    return count


def main(arguments):
    if len(arguments) != 3:
        print("usage: flow_report.py SLACK_REPORT DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        slacks = worst_slacks(arguments[0])
        violations = route_violations(arguments[1], arguments[2])
    except (ValueError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
