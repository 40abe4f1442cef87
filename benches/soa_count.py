#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WARNING = re.compile(rf"^OSDI\(debug\) \S+: PSP103VA: (V(?:gs|gd|gb|ds|db|sb))=({NUMBER}) has exceeded \1_max=({NUMBER})$")
# a failed measure is the deck's own matter (its may_fail), not a stopped run
ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b(?!: measure)|(?-i:^error:)", re.I)


def count(text):
    """Number of safe-operating-area warning lines in an ngspice log of one finished transient."""
    lines = text.split("\n")
    started = [n for n, line in enumerate(lines) if line.startswith("Initial Transient Solution")]
    finished = [n for n, line in enumerate(lines) if re.match(r"No\. of Data Rows : \d+\s*$", line)]
    if not started:
        raise ValueError("no transient analysis started")
    if not finished or finished[-1] < started[0]:
        raise ValueError("the transient did not come to its end")
    if aborted := [line for line in lines if ABORTED.search(line)]:
        raise ValueError(f"the run stopped: {aborted[0].strip()}")

    # The operating point's Newton iterates reach kilovolts and warn too, so only warnings
    # from the transient are counted. A violation in the operating point persists into it.
    warnings = 0
    for n, line in enumerate(lines):
        line = line.strip()
        if WARNING.match(line):
            warnings += n > started[0]
        elif "PSP103VA" in line or "has exceeded" in line:
            raise ValueError(f"unreadable warning line: {line}")
    return warnings


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("soa_count: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"soa_count: {log} is missing")
    text = log.read_text(errors="replace")
    if not text.strip():
        sys.exit(f"soa_count: {log} is empty")
    try:
        warnings = count(text)
    except ValueError as problem:
        sys.exit(f"soa_count: {log}: {problem}")
    print(f"soa_warnings = {warnings}")


if __name__ == "__main__":
    main()
