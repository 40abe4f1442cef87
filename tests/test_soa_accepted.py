#!/usr/bin/env python3
"""Known answers of the device-limit check at the accepted time points (benches/soa_accepted.py).

Each case writes an expanded listing, a binary raw file and a card file in ngspice's and the kit's
formats into a scratch run folder; the voltages are chosen so that the answer is known."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "soa_accepted.py"
CARD = "+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6\n+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6\n"
MODEL = "   354 : .model x1.xm1:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60 tr=27.0\n"


def device(name, d, g, s, b, kind="n"):
    return (f"   390 : n.{name}.nsg13_lv_{kind}mos {d} {g} {s} {b} {name}:sg13g2_lv_{kind}mos_psp "
            f"w=    1.000000000000000e-06     l=    1.300000000000000e-07\n")


def raw_file(path, vectors, points=None, cut=0):
    """ngspice's binary raw format: a text header, then each point's vectors as doubles."""
    names = ["time"] + list(vectors)
    length = len(next(iter(vectors.values())))
    head = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points or length}", "Variables:"]
    head += [f"\t{n}\t{name}\t{'time' if n == 0 else 'voltage'}" for n, name in enumerate(names)]
    table = np.column_stack([np.arange(length) * 1e-9] + [np.asarray(v, dtype=float) for v in vectors.values()])
    data = table.astype(np.float64).tobytes()
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data[:len(data) - cut])


def run(listing, vectors, card=CARD, raw=True, **raw_options):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        cards = folder / "kit" / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
        cards.parent.mkdir(parents=True)
        cards.write_text(card)
        if listing is not None:
            (folder / "soa_listing.txt").write_text(listing)
        if raw:
            raw_file(folder / "soa.raw", vectors, **raw_options)
        return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                              env=os.environ | {"SIGNOFF_DIR": str(folder), "PDK_ROOT": str(folder / "kit")})


def figures(done):
    return dict(line.split(" = ") for line in done.stdout.strip().split("\n"))


class SoaAccepted(unittest.TestCase):
    def assertFigures(self, done, overs, peak):
        self.assertEqual(done.returncode, 0, done.stderr)
        found = figures(done)
        self.assertEqual(int(found["soa_overs"]), overs)
        self.assertAlmostEqual(float(found["soa_peak"]), peak, places=4)

    def assertFails(self, done):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("soa_overs", done.stdout)

    # known answers
    def test_within(self):
        listing = MODEL + device("x1.xm1", "d", "g", "s", "0")
        done = self.run_case(listing, {"v(d)": [1.2, 1.5], "v(g)": [0, 1.2], "v(s)": [0, 0.1]})
        self.assertFigures(done, 0, 1.5)

    def test_one_point_one_pair(self):
        # drain 1.7 V over a source at 0.2 V and a bulk at 0.2 V, at the second point only: Vds and Vdb
        listing = device("x1.xm1", "d", "g", "s", "b")
        vectors = {"v(d)": [1.2, 1.9, 1.2], "v(g)": [0.6, 0.6, 0.6], "v(s)": [0.2, 0.2, 0.2], "v(b)": [0.2, 0.2, 0.2]}
        self.assertFigures(self.run_case(listing, vectors), 2, 1.7)

    def test_every_pair(self):
        # a pmos whose gate rises to 1.7 V above the other three terminals: Vgs, Vgd and Vgb
        listing = device("x1.xm1", "d", "g", "s", "b", kind="p")
        vectors = {"v(d)": [0.0, 0.0], "v(g)": [1.0, 1.7], "v(s)": [0.0, 0.0], "v(b)": [0.0, 0.0]}
        self.assertFigures(self.run_case(listing, vectors), 3, 1.7)

    def test_inner_node(self):
        # the card's inner gate node, not the terminal, sets Vgs
        listing = device("x1.xm1", "d", "g", "0", "0")
        vectors = {"v(d)": [0.0, 0.0], "v(g)": [1.2, 1.2], "v(n.x1.xm1.nsg13_lv_nmos#gp)": [1.2, 1.65]}
        self.assertFigures(self.run_case(listing, vectors), 3, 1.65)

    def test_devices_counted(self):
        listing = MODEL + device("x1.xm1", "a", "b", "0", "0") + device("x1.xm2", "b", "a", "0", "0")
        done = self.run_case(listing, {"v(a)": [1.0, 1.0], "v(b)": [1.0, 1.7]})
        self.assertFigures(done, 4, 1.7)
        self.assertEqual(figures(done)["soa_devices"], "2")

    def test_lower_limit_in_the_cards(self):
        card = CARD + "+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6\n+ VDS_MAX = 1.0 VDB_MAX = 1.6 VSB_MAX = 1.6\n"
        listing = device("x1.xm1", "d", "g", "0", "0")
        done = self.run_case(listing, {"v(d)": [0.5, 1.2], "v(g)": [0.0, 0.0]}, card=card)
        self.assertFigures(done, 1, 1.2)

    # unusable inputs
    def test_no_listing(self):
        self.assertFails(self.run_case(None, {"v(d)": [0.0]}))

    def test_no_raw(self):
        self.assertFails(self.run_case(device("x1.xm1", "d", "0", "0", "0"), {"v(d)": [0.0]}, raw=False))

    def test_node_not_kept(self):
        self.assertFails(self.run_case(device("x1.xm1", "d", "g", "0", "0"), {"v(d)": [0.0]}))

    def test_cut_short(self):
        listing = device("x1.xm1", "d", "0", "0", "0")
        self.assertFails(self.run_case(listing, {"v(d)": [0.0, 1.0, 1.7]}, cut=8))

    def test_points_miscounted(self):
        listing = device("x1.xm1", "d", "0", "0", "0")
        self.assertFails(self.run_case(listing, {"v(d)": [0.0, 1.7]}, points=3))

    def test_no_transistor(self):
        self.assertFails(self.run_case(MODEL, {"v(d)": [0.0]}))

    def test_garbled_device(self):
        listing = "   390 : n.x1.xm1.nsg13_lv_nmos d g x1.xm1:sg13g2_lv_nmos_psp w=1u\n"
        self.assertFails(self.run_case(listing, {"v(d)": [0.0], "v(g)": [0.0]}))

    def test_not_finite(self):
        listing = device("x1.xm1", "d", "0", "0", "0")
        self.assertFails(self.run_case(listing, {"v(d)": [0.0, float("nan")]}))

    def test_card_without_limits(self):
        listing = device("x1.xm1", "d", "0", "0", "0")
        self.assertFails(self.run_case(listing, {"v(d)": [0.0]}, card="+ VGS_MAX = 1.6\n"))

    def run_case(self, listing, vectors, **options):
        return run(listing, vectors, **options)


if __name__ == "__main__":
    unittest.main()
