"""Figures of the flow bench, read from the stock flow's own route metrics and corner report."""

import json
import math
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
WORK = REPO / "build" / "flow"
ROUTE_METRICS = WORK / "logs" / "sky130hd" / "dq_slice" / "base" / "5_2_route.json"
CORNER_REPORT = WORK / "reports" / "sky130hd" / "dq_slice" / "base" / "6_corner_slack.rpt"

ROUTE_KEY = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LINE = re.compile(r"(corner|setup|hold) (\S+)$")


class FiguresError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error.strerror}") from error


def route_violations(path):
    """Violations left by the detailed router's last pass."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FiguresError(f"{path} has no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FiguresError(f"{path}: {ROUTE_KEY} is {value!r}, not a count")
    return value


def corner_slacks(path):
    """Setup and hold slack (ns) of each corner, from the table at the head of the report."""
    slacks = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            break
        key, value = match.groups()
        if key == "corner":
            if value in slacks:
                raise FiguresError(f"{path}:{number}: corner {value} given twice")
            corner = value
            slacks[corner] = {}
            continue
        if corner is None:
            raise FiguresError(f"{path}:{number}: {key} before any corner")
        if key in slacks[corner]:
            raise FiguresError(f"{path}:{number}: {key} given twice for {corner}")
        try:
            slack = float(value)
        except ValueError:
            raise FiguresError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) > 1000:
            raise FiguresError(f"{path}:{number}: {key} slack {value} is not a timed path")
        slacks[corner][key] = slack

    for corner in CORNERS:
        if corner not in slacks:
            raise FiguresError(f"{path}: no section for corner {corner}")
        for check in CHECKS:
            if check not in slacks[corner]:
                raise FiguresError(f"{path}: corner {corner} has no {check} slack")
    return slacks


def figures(route_path, report_path):
    slacks = corner_slacks(report_path)
    result = {"route_violations": route_violations(route_path)}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(slacks[corner][check] for check in CHECKS)
    return result


def main(argv):
    if len(argv) not in (0, 2):
        print("usage: figures.py [ROUTE_METRICS CORNER_REPORT]", file=sys.stderr)
        return 2
    route_path, report_path = argv if argv else (ROUTE_METRICS, CORNER_REPORT)
    try:
        values = figures(route_path, report_path)
    except FiguresError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {values[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
