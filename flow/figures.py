"""Figures of a routed and timed decimator, from the flow's reports.

    python3 flow/figures.py --drc 5_route_drc.rpt --route-log 5_2_route.log --slow timing_slow.log --fast timing_fast.log

The detailed router's final DRC report is counted and checked against the last count in its log, since a
clean run leaves the report empty. Each timing log must hold setup_slack_ns and hold_slack_ns once.
"""

import argparse
import math
import re
import sys
from pathlib import Path


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def report_violations(path):
    violations = boxes = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        if re.fullmatch(r"violation type: \S.*", line):
            violations += 1
        elif re.fullmatch(r"\tbbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+", line) and violations:
            boxes += 1
        elif not (line.startswith("\t") and not line.startswith("\tbbox") and violations):
            raise FlowError(f"{path}:{number}: not a line of a DRC report: {line!r}")
    if boxes != violations:
        raise FlowError(f"{path}: {violations} violations but {boxes} boxes")
    return violations


def logged_violations(path):
    text = read(path)
    if "Complete detail routing" not in text:
        raise FlowError(f"{path}: the detailed router did not finish")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text)
    if not counts:
        raise FlowError(f"{path}: no count of violations")
    return int(counts[-1])


def route_violations(report, log):
    counted = report_violations(report)
    logged = logged_violations(log)
    if counted != logged:
        raise FlowError(f"{report} holds {counted} violations, {log} ends with {logged}")
    return counted


def slacks(path):
    text = read(path)
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            raise FlowError(f"{path}: {len(values)} lines '{name} = X'")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{path}: {name} = {values[0]} is no number") from None
        # an unconstrained design reads as a slack of 1e30
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{path}: {name} = {values[0]}, so nothing was timed")
        found[name] = value
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    options = parser.parse_args()

    try:
        lines = [f"route_violations = {route_violations(options.drc, options.route_log)}"]
        for corner in ("slow", "fast"):
            found = slacks(getattr(options, corner))
            lines.append(f"setup_slack_{corner}_ns = {found['setup_slack_ns']:.3f}")
            lines.append(f"hold_slack_{corner}_ns = {found['hold_slack_ns']:.3f}")
    except FlowError as error:
        sys.exit(f"figures: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
