#!/usr/bin/env python3
"""Run the known-answer decks in tests/cases through ngspice and compare their figures.

A case states what it must print in comment lines: '* expect NAME VALUE' (within 0.5 %), and
'* expect error' where ngspice must report an error, as it does for a missing input. Measures that the
deck's bench lists in may_fail are named in '* may_fail NAME ...', and their failures are no error.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*Error|failed!\s*$")


def expectations(text):
    figures = {}
    error = False
    may_fail = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "*" and words[1] == "may_fail":
            may_fail.update(words[2:])
        elif len(words) >= 2 and words[0] == "*" and words[1] == "expect":
            if words[2:] == ["error"]:
                error = True
            elif len(words) == 4:
                figures[words[2]] = float(words[3])
            else:
                raise ValueError(f"unreadable expectation: {line}")
    return figures, error, may_fail


def reports_error(line, may_fail):
    if not ERROR.search(line):
        return False
    return not any(re.search(rf"\b{name}\b", line) for name in may_fail)


def run(path):
    with open(path) as handle:
        text = handle.read()
    figures, error, may_fail = expectations(text)
    if not figures and not error:
        return [f"{path}: states no expectation"]
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "case.sp")
        with open(deck, "w") as handle:
            handle.write(text.replace("$ROOT", ROOT))
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    printed = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    problems = []
    for name, value in figures.items():
        if name not in printed:
            problems.append(f"{path}: {name} not printed")
        elif abs(printed[name] - value) > 0.005 * abs(value) + 1e-12:
            problems.append(f"{path}: {name} = {printed[name]:g}, expected {value:g}")
    reported = any(reports_error(line, may_fail) for line in output.splitlines())
    if error and not reported:
        problems.append(f"{path}: ngspice reported no error")
    if not error and reported:
        problems.append(f"{path}: ngspice reported an error")
    return problems


def main(paths):
    if not paths:
        print("no cases given")
        return 1
    failed = 0
    for path in paths:
        problems = run(path)
        for problem in problems:
            print(problem)
        failed += bool(problems)
    print(f"{len(paths) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
