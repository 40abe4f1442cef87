#!/usr/bin/env python3
"""Known-answer tests of layout/merge_fingers.py, which writes the pump cell that the whole-pump benches simulate."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge_fingers"


def merge(text):
    """Run the merger on text; return the finished process and the output text (None if none was written)."""
    with tempfile.TemporaryDirectory() as folder:
        source, target = Path(folder) / "in.spice", Path(folder) / "out.spice"
        if text is not None:
            source.write_text(text)
        done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
        return done, target.read_text() if target.exists() else None


class MergeFingers(unittest.TestCase):
    def assertFails(self, text):
        done, out = merge(text)
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(out)

    def test_known_answer(self):
        # two fingers of 2 um, the second with drain and source the other way round, two units and a dummy;
        # w and the areas must add (a factor of 2 shows), each area on its own net (a swap shows), the dummy goes
        done, out = merge((CASES / "two_fingers.spice").read_text())
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(out, (CASES / "two_fingers.expected").read_text())

    def test_finger_order(self):
        # the same fingers listed in the other order give the same device
        lines = (CASES / "two_fingers.spice").read_text().split("\n")
        lines[2], lines[3] = lines[3], lines[2]
        done, out = merge("\n".join(lines))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(out, (CASES / "two_fingers.expected").read_text())

    def test_unknown_element(self):
        self.assertFails((CASES / "garbled.spice").read_text())

    def test_unknown_unit_prefix(self):
        self.assertFails((CASES / "unknown_prefix.spice").read_text())

    def test_no_subcircuit(self):
        self.assertFails((CASES / "no_subckt.spice").read_text())

    def test_missing_input(self):
        self.assertFails(None)


if __name__ == "__main__":
    unittest.main()
