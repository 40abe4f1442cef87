#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^worst slack (max|min) {NUMBER}$")
GATE = re.compile(rf"^strobe gate (setup|hold) slack {NUMBER}$")
TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%$")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def route_violations(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})")
    count = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        count += value
    return count


def labelled(path, lines, label, pattern, kinds):
    """One figure for each kind from the lines that start with label, each given exactly once."""
    found = {}
    for line in lines:
        if line.startswith(label):
            match = pattern.match(line.strip())
            if not match:
                raise ReportError(f"{path}: unreadable line '{line}'")
            if match.group(1) in found:
                raise ReportError(f"{path}: two lines of {label} {match.group(1)} slack")
            found[match.group(1)] = float(match.group(2))
    for kind in kinds:
        if kind not in found:
            raise ReportError(f"{path}: no {label} {kind} slack")
    return found


def slacks(path, corner):
    lines = read(path).splitlines()
    if f"corner {corner}" not in lines:
        raise ReportError(f"{path}: not a report of the {corner} corner")
    found = labelled(path, lines, "worst slack", SLACK, ("max", "min"))
    return found["max"], found["min"]


def strobe_gate(path):
    found = labelled(path, read(path).splitlines(), "strobe gate", GATE, ("setup", "hold"))
    return min(found.values())


def power(path):
    lines = read(path).splitlines()
    if "corner typical" not in lines:
        raise ReportError(f"{path}: not a report of the typical corner")
    if not any(line.startswith("Annotated ") and "pin activities" in line for line in lines):
        raise ReportError(f"{path}: no activity was read")
    totals = [line for line in lines if line.startswith("Total ")]
    if len(totals) != 1:
        raise ReportError(f"{path}: {len(totals)} lines of total power, one expected")
    match = TOTAL.match(totals[0].strip())
    if not match:
        raise ReportError(f"{path}: unreadable line '{totals[0]}'")
    internal, switching, leakage, total = (float(match.group(i)) for i in range(1, 5))
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"{path}: total power {total} is not the sum of its parts")
    return total


def main(folder):
    folder = Path(folder)
    figures = {"route_violations": route_violations(folder / "route.json")}
    for corner in ("slow", "fast"):
        setup, hold = slacks(folder / f"sta_{corner}.log", corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    for corner in ("slow", "fast"):
        figures[f"strobe_gate_slack_{corner}_ns"] = strobe_gate(folder / f"sta_{corner}.log")
    figures["power_uw"] = 1e6 * power(folder / "sta_typical.log")
    figures["power_noload_uw"] = 1e6 * power(folder / "sta_typical_noload.log")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: report.py FOLDER")
    try:
        main(sys.argv[1])
    except ReportError as error:
        sys.exit(f"ctrl_flow: {error}")
