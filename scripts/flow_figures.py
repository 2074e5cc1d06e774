#!/usr/bin/env python3
"""Route violations and worst slack of the clock generator's stock-flow run."""
import argparse
import json
import math
import re
import sys

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(metrics_path, drc_path):
    """Detailed-route DRC errors plus nets that break the antenna rule."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path} is not JSON: {error}") from error
    counts = []
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{metrics_path} has no count {key}")
        counts.append(value)

    # Cross-check the DRC report, which lists one entry per violation
    listed = sum(1 for line in read_text(drc_path).splitlines() if DRC_ENTRY.match(line))
    if listed != counts[0]:
        raise ReportError(f"{drc_path} lists {listed} violations but {metrics_path} counts {counts[0]}")
    return sum(counts)


def corner_slack(path):
    """Worst setup and hold slack of one corner's report, in ns."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise ReportError(f"{path}:{number}: {line.strip()}")

        # Refuse a report whose paths are not all constrained
        if line.startswith("Warning: There"):
            raise ReportError(f"{path}:{number}: {line.strip()}")

        match = SLACK_LINE.match(line)
        if not match:
            continue
        check, text = match.groups()
        if check in slack:
            raise ReportError(f"{path}:{number}: a second worst {check} slack")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: unreadable slack {text!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack {text} has no path behind it")
        slack[check] = value
    for check in ("max", "min"):
        if check not in slack:
            raise ReportError(f"{path} has no worst {check} slack")
    return slack["max"], slack["min"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of the detailed route")
    parser.add_argument("--route-drc", required=True, help="DRC report of the detailed route")
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=REPORT",
                        help="timing report of one corner, given once per corner")
    arguments = parser.parse_args()

    try:
        violations = route_violations(arguments.route_metrics, arguments.route_drc)
        setup = []
        hold = []
        for entry in arguments.timing:
            corner, sep, path = entry.partition("=")
            if not sep or not corner or not path:
                raise ReportError(f"--timing {entry!r} is not CORNER=REPORT")
            corner_setup, corner_hold = corner_slack(path)
            print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
            setup.append((corner_setup, corner))
            hold.append((corner_hold, corner))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    worst_setup = min(setup)
    worst_hold = min(hold)
    print(f"worst setup at {worst_setup[1]}, worst hold at {worst_hold[1]}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_setup[0]:.4f}")
    print(f"hold_slack_ns = {worst_hold[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
