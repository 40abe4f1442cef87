#!/usr/bin/env python3
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "report.py"
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
KNOWN = """route_violations = 4
setup_slack_slow_ns = 7.285
hold_slack_slow_ns = 0.366
setup_slack_fast_ns = 8.562
hold_slack_fast_ns = -0.096
strobe_gate_slack_slow_ns = 0.587
strobe_gate_slack_fast_ns = -0.042
power_uw = 71.71
power_noload_uw = 14.15
"""


def report(replace=None, drop=None, text=None):
    """Run the report on the base case, with one file replaced by a variant, dropped, or given as text."""
    with tempfile.TemporaryDirectory() as folder:
        for path in (CASES / "base").iterdir():
            shutil.copy(path, folder)
        if replace:
            name, variant = replace
            shutil.copy(CASES / variant, Path(folder) / name)
        if drop:
            (Path(folder) / drop).unlink()
        if text:
            name, content = text
            (Path(folder) / name).write_text(content)
        return subprocess.run([sys.executable, str(SCRIPT), folder], capture_output=True, text=True)


class FlowReport(unittest.TestCase):
    def assertFails(self, **case):
        done = report(**case)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def exchanged(self, first, second):
        with tempfile.TemporaryDirectory() as folder:
            for path in (CASES / "base").iterdir():
                shutil.copy(path, folder)
            shutil.copy(CASES / "base" / first, Path(folder) / second)
            shutil.copy(CASES / "base" / second, Path(folder) / first)
            return subprocess.run([sys.executable, str(SCRIPT), folder], capture_output=True, text=True)

    # known answers
    def test_known_answer(self):
        # drc errors and antenna nets add, each corner keeps its own unequal slacks, the negative hold
        # slack keeps its sign, each strobe gate figure is the lower of its corner's setup and hold slack,
        # and each power is the total of its own activity run in uW
        done = report()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, KNOWN)

    def test_clean_route(self):
        done = report(text=("route.json", '{"detailedroute__route__drc_errors": 0, '
                                          '"detailedroute__antenna__violating__nets": 0}'))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("route_violations = 0\n", done.stdout)

    # corners must not be swapped
    def test_slow_file_of_fast_corner(self):
        self.assertFails(replace=("sta_slow.log", "sta_slow_of_fast_corner.log"))

    def test_corners_exchanged(self):
        done = self.exchanged("sta_slow.log", "sta_fast.log")
        self.assertNotEqual(done.returncode, 0)

    # a second worst slack is an error in either order, never a choice
    def test_two_setup_lines(self):
        self.assertFails(replace=("sta_fast.log", "sta_fast_two_setup.log"))

    def test_two_setup_lines_other_order(self):
        lines = (CASES / "sta_fast_two_setup.log").read_text().splitlines(keepends=True)
        lines[3], lines[4] = lines[4], lines[3]
        self.assertFails(text=("sta_fast.log", "".join(lines)))

    # the strobe gate's checks must both be there, once each
    def test_no_strobe_gate(self):
        self.assertFails(replace=("sta_fast.log", "sta_fast_no_strobe_gate.log"))

    def test_no_strobe_hold(self):
        self.assertFails(replace=("sta_slow.log", "sta_slow_no_strobe_hold.log"))

    def test_garbled_strobe_slack(self):
        self.assertFails(replace=("sta_slow.log", "sta_slow_strobe_garbled.log"))

    def test_two_strobe_hold_lines(self):
        self.assertFails(replace=("sta_fast.log", "sta_fast_two_strobe_hold.log"))

    # missing or garbled input
    def test_missing_route(self):
        self.assertFails(drop="route.json")

    def test_missing_slow(self):
        self.assertFails(drop="sta_slow.log")

    def test_missing_typical(self):
        self.assertFails(drop="sta_typical.log")

    def test_missing_noload(self):
        self.assertFails(drop="sta_typical_noload.log")

    # the two activity runs must not be swapped
    def test_activity_runs_exchanged(self):
        done = self.exchanged("sta_typical.log", "sta_typical_noload.log")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("power_uw = 14.15\n", done.stdout)
        self.assertIn("power_noload_uw = 71.71\n", done.stdout)

    def test_garbled_slack(self):
        self.assertFails(replace=("sta_slow.log", "sta_slow_garbled.log"))

    def test_no_hold_slack(self):
        self.assertFails(replace=("sta_slow.log", "sta_slow_no_hold.log"))

    def test_no_total_power(self):
        self.assertFails(replace=("sta_typical.log", "sta_typical_no_total.log"))

    def test_no_activity(self):
        self.assertFails(replace=("sta_typical.log", "sta_typical_no_activity.log"))

    def test_noload_without_activity(self):
        self.assertFails(replace=("sta_typical_noload.log", "sta_typical_no_activity.log"))

    def test_noload_not_the_sum(self):
        self.assertFails(replace=("sta_typical_noload.log", "sta_typical_wrong_sum.log"))

    def test_total_not_the_sum(self):
        self.assertFails(replace=("sta_typical.log", "sta_typical_wrong_sum.log"))

    def test_truncated_power(self):
        self.assertFails(replace=("sta_typical.log", "sta_typical_truncated.log"))

    def test_truncated_route(self):
        self.assertFails(replace=("route.json", "route_truncated.json"))

    def test_no_antenna_count(self):
        self.assertFails(replace=("route.json", "route_no_antenna.json"))

    def test_count_as_text(self):
        self.assertFails(replace=("route.json", "route_text_count.json"))


if __name__ == "__main__":
    unittest.main()
