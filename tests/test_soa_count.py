#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "soa_count.py"
CASES = ROOT / "tests" / "cases" / "soa_count"


def run(case):
    """Run the count in a scratch run folder holding the case as run.log (None: no run.log)."""
    with tempfile.TemporaryDirectory() as folder:
        if case:
            shutil.copy(CASES / case, Path(folder) / "run.log")
        return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": folder}, cwd=ROOT)


class SoaCount(unittest.TestCase):
    def assertCount(self, case, expected):
        done = run(case)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, f"soa_warnings = {expected}\n")

    def assertFails(self, case):
        done = run(case)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("soa_warnings", done.stdout)

    # known answers
    def test_none(self):
        self.assertCount("warnings_0.log", 0)

    def test_one(self):
        self.assertCount("warnings_1.log", 1)

    def test_three(self):
        self.assertCount("warnings_3.log", 3)

    def test_failed_measure_is_no_stop(self):
        self.assertCount("failed_measure_1.log", 1)

    def test_operating_point_left_out(self):
        self.assertCount("operating_point_3.log", 3)

    # unusable logs
    def test_missing(self):
        self.assertFails(None)

    def test_empty(self):
        self.assertFails("empty.log")

    def test_truncated(self):
        self.assertFails("truncated.log")

    def test_aborted(self):
        self.assertFails("aborted.log")

    def test_garbled_warning(self):
        self.assertFails("garbled.log")

    def test_not_a_log(self):
        self.assertFails("not_a_log.log")


if __name__ == "__main__":
    unittest.main()
