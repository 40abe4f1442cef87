#!/usr/bin/env python3
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

InputError = datasheet.InputError


def spec(name="row", **limits):
    return {"name": name, "figure": "steady.vo_mean", "unit": "V", "about": f"about {name}"} | limits


class Worst(unittest.TestCase):
    def test_max_in_both_orders(self):
        points = [("tt", 1.0), ("ss", 3.0), ("ff", 2.0)]
        self.assertEqual(datasheet.worst(spec(max=4), points), ("ss", 3.0))
        self.assertEqual(datasheet.worst(spec(max=4), points[::-1]), ("ss", 3.0))

    def test_min_in_both_orders(self):
        points = [("tt", 1.0), ("ss", 3.0), ("ff", 2.0)]
        self.assertEqual(datasheet.worst(spec(min=0), points), ("tt", 1.0))
        self.assertEqual(datasheet.worst(spec(min=0), points[::-1]), ("tt", 1.0))

    def test_two_sided_takes_the_nearer_bound(self):
        points = [("tt", 0.5), ("ss", -2.5), ("ff", 2.0)]
        self.assertEqual(datasheet.worst(spec(min=-3, max=3), points), ("ss", -2.5))
        self.assertEqual(datasheet.worst(spec(min=-3, max=3), points[::-1]), ("ss", -2.5))

    def test_equal_values_give_the_first(self):
        self.assertEqual(datasheet.worst(spec(max=3), [("tt", 0.0), ("ss", 0.0)]), ("tt", 0.0))

    def test_no_value(self):
        with self.assertRaises(InputError):
            datasheet.worst(spec(max=3), [])

    def test_no_limit(self):
        with self.assertRaises(InputError):
            datasheet.worst(spec(), [("tt", 1.0)])


class Lines(unittest.TestCase):
    specs = {"low": spec("low", min=1.15), "high": spec("high", max=1.25)}
    measured = {"state": "met", "stretch": False}

    def figures(self, values, states=("met", "met")):
        table = {"low": {"state": states[0]}, "high": {"state": states[1]}}
        line = datasheet.Line("Mean VO", "IO 200 uA", ("low", "high"))
        return datasheet.line_figures(line, self.specs, table, {"low": values, "high": values})

    def test_least_typical_greatest(self):
        values = [("tt iload=50u", 1.203, "V"), ("ss iload=50u", 1.19, "V"), ("ff iload=50u", 1.21, "V"),
                  ("tt iload=200u", 1.201, "V")]
        for order in (values, values[::-1]):
            figures = self.figures(order)
            self.assertEqual((figures["least"], figures["typical"], figures["greatest"]),
                             ("1.19", "1.201 to 1.203", "1.21"))
            self.assertEqual(figures["limit"], "1.15 to 1.25")
            self.assertEqual(figures["status"], "met")
            self.assertEqual(figures["view"], "extracted")

    def test_single_typical(self):
        figures = self.figures([("tt", 1.2, "V"), ("ss", 1.3, "V")])
        self.assertEqual(figures["typical"], "1.2")

    def test_missed_wins_over_met(self):
        self.assertEqual(self.figures([("tt", 1.3, "V")], ("met", "missed"))["status"], "missed")

    def test_not_measured_has_no_figures(self):
        figures = self.figures([], ("met", "not measured"))
        self.assertEqual(figures["status"], "not measured")
        self.assertEqual(figures["least"] + figures["typical"] + figures["greatest"], "")

    def test_bench_without_view(self):
        specs = {"row": spec(max=1) | {"figure": "nobench.figure"}}
        with self.assertRaises(InputError):
            datasheet.line_figures(datasheet.Line("x", "y", ("row",)), specs, {"row": self.measured}, {})

    def test_row_not_in_configuration(self):
        with self.assertRaises(InputError):
            datasheet.line_figures(datasheet.Line("x", "y", ("absent",)), self.specs, {}, {})


RUNS = ("--run", "test run", "--model-run", "sweep run")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


class SignoffFiles(unittest.TestCase):
    specs = {"ripple": spec("ripple", max=40) | {"unit": "mV"}, "efficiency": spec("efficiency", min=50) | {"unit": "%"}}
    table_text = TABLE_HEADER + (
        "| about ripple | at most 40 | 25.5 | mV | ff | 18.7 | 25.5 | met on the schematic |\n"
        "| about efficiency | at least 50 | 60.5 | % | tt | 60.5 | 61.9 | missed on the schematic (stretch) |\n")
    values_text = ("row,where,value,unit,netlist\nripple,tt,22.0,mV,schematic\nripple,ss,18.7,mV,schematic\n"
                   "ripple,ff,25.5,mV,schematic\nefficiency,tt,60.5,%,schematic\nefficiency,ss,61.9,%,schematic\n")

    def read(self, table_text, values_text=None):
        with tempfile.TemporaryDirectory() as folder:
            table_path, values_path = Path(folder) / "table.md", Path(folder) / "values.csv"
            table_path.write_text(table_text)
            values_path.write_text(values_text if values_text is not None else self.values_text)
            table = datasheet.read_table(table_path, self.specs)
            values = datasheet.read_values(values_path)
            datasheet.check_run(self.specs, table, values)
            return table, values

    def test_known_answer(self):
        table, values = self.read(self.table_text)
        self.assertEqual(table["ripple"]["worst"], 25.5)
        self.assertEqual(table["efficiency"]["state"], "missed")
        self.assertTrue(table["efficiency"]["stretch"])
        self.assertEqual(len(values["ripple"]), 3)

    def test_lines_in_the_other_order(self):
        lines = self.table_text.strip().split("\n")
        table, _ = self.read("\n".join(lines[:2] + [lines[3], lines[2]]) + "\n")
        self.assertEqual(table["ripple"]["worst"], 25.5)

    def test_worst_off_by_a_factor_of_two(self):
        with self.assertRaises(InputError):
            self.read(self.table_text.replace("| 25.5 | mV | ff", "| 51 | mV | ff"))

    def test_worst_at_another_corner(self):
        with self.assertRaises(InputError):
            self.read(self.table_text.replace("| 25.5 | mV | ff", "| 25.5 | mV | ss"))

    def test_equal_worst_at_either_point(self):
        values = self.values_text.replace("ripple,ss,18.7", "ripple,ss,25.5")
        table, _ = self.read(self.table_text.replace("| 25.5 | mV | ff", "| 25.5 | mV | ss"), values)
        self.assertEqual(table["ripple"]["where"], "ss")
        table, _ = self.read(self.table_text, values)
        self.assertEqual(table["ripple"]["where"], "ff")

    def test_unknown_status(self):
        with self.assertRaises(InputError):
            self.read(self.table_text.replace("met on the schematic |", "passed |"))

    def test_missing_row(self):
        with self.assertRaises(InputError):
            self.read(self.table_text.rsplit("\n", 2)[0] + "\n")

    def test_garbled_header(self):
        with self.assertRaises(InputError):
            self.read(self.table_text.replace("| Worst |", "| Best |"))

    def test_garbled_value(self):
        with self.assertRaises(InputError):
            self.read(self.table_text, self.values_text.replace("18.7", "18.7.1"))

    def test_unit_differs(self):
        with self.assertRaises(InputError):
            self.read(self.table_text, self.values_text.replace("22.0,mV", "22.0,V"))

    def test_values_missing_a_measured_row(self):
        with self.assertRaises(InputError):
            self.read(self.table_text, "\n".join(line for line in self.values_text.split("\n")
                                                  if not line.startswith("efficiency")) + "\n")

    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(InputError):
                datasheet.read_table(Path(folder) / "table.md", self.specs)
            with self.assertRaises(InputError):
                datasheet.read_values(Path(folder) / "values.csv")


class Sweep(unittest.TestCase):
    ramp = [[0.8, 0.72, 1.201, 20.0, 2], [10.0, 0.79, 1.195, 31.0, 17], [20.0, 0.86, 1.207, 24.0, 31]]

    def test_ramp_known_answer(self):
        summary = datasheet.ramp_summary(self.ramp)
        self.assertEqual((summary["vo_least"], summary["vo_greatest"]), (1.195, 1.207))
        self.assertEqual(summary["ripple_greatest"], 31.0)
        self.assertEqual((summary["code_least"], summary["code_greatest"]), (2, 31))

    def test_ramp_time_going_back(self):
        with self.assertRaises(InputError):
            datasheet.ramp_summary(self.ramp[::-1])

    def test_ramp_short_of_the_range(self):
        with self.assertRaises(InputError):
            datasheet.ramp_summary(self.ramp[:2])

    efficiency = [[0.72, 200, 1.20, 25.0, 62.0], [0.72, 10, 1.21, 15.0, 30.0], [0.72, 50, 1.19, 18.0, 52.0],
                  [0.86, 10, 1.20, 16.0, 24.0], [0.86, 200, 1.20, 28.0, 49.0]]

    def test_efficiency_in_both_orders(self):
        for rows in (self.efficiency, self.efficiency[::-1]):
            summary = datasheet.efficiency_summary(rows)
            self.assertEqual(summary[0.72]["full"], 62.0)
            self.assertEqual((summary[0.72]["light_load"], summary[0.72]["light"]), (10, 30.0))
            self.assertEqual(summary[0.86]["full"], 49.0)
            self.assertEqual(summary[0.72]["ripple_greatest"], 25.0)
            self.assertEqual((summary[0.72]["vo_least"], summary[0.72]["vo_greatest"]), (1.19, 1.21))

    def test_efficiency_without_full_load(self):
        with self.assertRaises(InputError):
            datasheet.efficiency_summary([row for row in self.efficiency if row[1] != 200])

    def test_efficiency_without_a_vbat(self):
        with self.assertRaises(InputError):
            datasheet.efficiency_summary([row for row in self.efficiency if row[0] != 0.86])

    def settling(self, codes, vo):
        return [[vbat, load, 2.0 * k, code, level] for vbat, load in datasheet.SETTLING_POINTS
                for k, (code, level) in enumerate(zip(codes, vo))]

    def test_settling_known_answer(self):
        codes = [31, 31, 28, 25, 19, 18, 19, 18, 19, 18]
        vo = [0.72, 0.9, 1.1, 1.16, 1.14, 1.2, 1.21, 1.2, 1.2, 1.2]
        point = datasheet.settling_summary(self.settling(codes, vo))[(0.72, 200.0)]
        self.assertEqual(point["band"], (18, 19))
        self.assertEqual(point["code_time"], 8.0)
        self.assertEqual(point["vo_time"], 10.0)

    def test_settling_never_inside(self):
        point = datasheet.settling_summary(self.settling([31] * 10, [1.3] * 10))[(0.86, 50.0)]
        self.assertIsNone(point["vo_time"])
        self.assertEqual(point["code_time"], 0.0)

    def test_settling_missing_point(self):
        rows = [row for row in self.settling([31] * 10, [1.2] * 10) if row[0] != 0.86]
        with self.assertRaises(InputError):
            datasheet.settling_summary(rows)

    def test_settling_time_going_back(self):
        rows = self.settling([31] * 10, [1.2] * 10)
        rows[3][2], rows[4][2] = rows[4][2], rows[3][2]
        with self.assertRaises(InputError):
            datasheet.settling_summary(rows)

    def test_csv_header_and_fields(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ramp.csv"
            path.write_text("time_us,vcell_v,vo_mean_v,ripple_mv,code\n0.8,0.72,1.2,20,2\n")
            self.assertEqual(datasheet.read_csv(path, ("time_us", "vcell_v", "vo_mean_v", "ripple_mv", "code")),
                             [[0.8, 0.72, 1.2, 20.0, 2.0]])
            for text in ("time,vcell_v,vo_mean_v,ripple_mv,code\n0.8,0.72,1.2,20,2\n",
                         "time_us,vcell_v,vo_mean_v,ripple_mv,code\n0.8,0.72,1.2,20\n",
                         "time_us,vcell_v,vo_mean_v,ripple_mv,code\n0.8,0.72,nan,20,2\n",
                         "time_us,vcell_v,vo_mean_v,ripple_mv,code\n"):
                path.write_text(text)
                with self.assertRaises(InputError):
                    datasheet.read_csv(path, ("time_us", "vcell_v", "vo_mean_v", "ripple_mv", "code"))
            with self.assertRaises(InputError):
                datasheet.read_csv(Path(folder) / "absent.csv", ("a",))


class Waveform(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "startup_vo.txt"
            path.write_text(text)
            return datasheet.read_waveform(path)

    def test_known_answer(self):
        times, vo, vbat = self.read((CASES / "startup_vo.txt").read_text())
        self.assertEqual(len(times), 141)
        self.assertAlmostEqual(times[-1], 7e-6)
        self.assertAlmostEqual(vo[0], 0.0)
        self.assertAlmostEqual(vo[-1], 1.2)
        self.assertAlmostEqual(vbat[-1], 0.72)

    def test_three_columns(self):
        lines = (CASES / "startup_vo.txt").read_text().split("\n")
        lines[5] = " ".join(lines[5].split()[:3])
        with self.assertRaises(InputError):
            self.read("\n".join(lines))

    def test_time_going_back(self):
        lines = (CASES / "startup_vo.txt").read_text().split("\n")
        lines[5], lines[6] = lines[6], lines[5]
        with self.assertRaises(InputError):
            self.read("\n".join(lines))

    def test_cut_short(self):
        lines = (CASES / "startup_vo.txt").read_text().split("\n")
        with self.assertRaises(InputError):
            self.read("\n".join(lines[:120]))

    def test_empty(self):
        with self.assertRaises(InputError):
            self.read("")


class Capacitors(unittest.TestCase):
    def test_schematic_known_answer(self):
        text = ("C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=20e-6 m=1 spiceprefix=X}\n"
                "C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=2 spiceprefix=X}\n"
                "C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=30u ng=1 m=1}\n")
        self.assertAlmostEqual(datasheet.schematic_mim(text, "case"), 600 + 200)

    def test_schematic_without_length(self):
        with self.assertRaises(InputError):
            datasheet.schematic_mim("C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30e-6 m=1}\n", "case")

    def test_netlist_known_answer(self):
        self.assertAlmostEqual(datasheet.netlist_mim((CASES / "pumpcell.spice").read_text(), "case"), 100 + 600)

    def test_netlist_unknown_prefix(self):
        with self.assertRaises(InputError):
            datasheet.netlist_mim("XC0 a b cap_cmim l=10n w=10u\n", "case")

    def test_instance_counts(self):
        text = (".subckt top a\nxs0 a slice\nxs1 a slice\nxd a decap\n.ends top\n"
                ".subckt slice a\nxdrv a drv\nxc1 a cell\nxc2 a cell w=1\n.ends slice\n")
        self.assertEqual(datasheet.instance_counts(text, "top"), {"slice": 2, "drv": 2, "cell": 4, "decap": 1})
        with self.assertRaises(InputError):
            datasheet.instance_counts(text, "absent")

    def test_cell_size(self):
        self.assertEqual(datasheet.cell_size((CASES / "magic.log").read_text()), (100.0, 50.0))
        for text in ("", "pumpcell 10 10 5 20\n", "pumpcell 0 0 1 1\npumpcell 0 0 2 2\n"):
            with self.assertRaises(InputError):
                datasheet.cell_size(text)

    def test_mim_table_counts_drawn_cells_as_drawn(self):
        blocks = [{"cell": "decap", "count": 1, "schematic": 500.0, "drawn": None},
                  {"cell": "pumpcell", "count": 4, "schematic": 100.0, "drawn": 150.0},
                  {"cell": "precharge", "count": 1, "schematic": 0.0, "drawn": None}]
        text, total = datasheet.mim_table(blocks)
        self.assertEqual(total, 1100.0)
        self.assertNotIn("precharge", text)
        self.assertLess(text.index("pumpcell"), text.index("decap"))


def signoff_files(folder, specs, not_measured=("model_agreement",)):
    """A table.md and values.csv for the live configuration, worst at ss in every measured row."""
    table = [TABLE_HEADER.rstrip("\n")]
    values = ["row,where,value,unit,netlist"]
    for name, row in specs.items():
        at = " ".join(f"{key}={value[0] if isinstance(value, list) else value}" for key, value in sorted(row.get("at", {}).items()))
        corners = row.get("corners", list(datasheet.CORNERS))
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            middle = (low + high) / 2
            steps = {"tt": middle, "ss": middle + 0.4 * (high - middle), "ff": middle - 0.2 * (middle - low)}
        elif high is not None:
            steps = {"tt": high - 3, "ss": high - 1, "ff": high - 2}
        else:
            steps = {"tt": low + 3, "ss": low + 1, "ff": low + 2}
        points = [(f"{corner} {at}".strip(), steps[corner]) for corner in corners]
        where, worst = datasheet.worst(row, points)
        unit = row.get("unit", "")
        limit = datasheet.limit_text(row)
        if name in not_measured:
            table.append(f"| {row['about']} | {limit} |  | {unit} |  |  |  | not measured |")
            continue
        status = "met on the schematic" + (" (stretch)" if row.get("stretch") else "")
        table.append(f"| {row['about']} | {limit} | {worst:.5g} | {unit} | {where} | 0 | 0 | {status} |")
        values += [f"{name},{point},{value!r},{unit},schematic" for point, value in points]
    (folder / "table.md").write_text("\n".join(table) + "\n")
    (folder / "values.csv").write_text("\n".join(values) + "\n")
    for where, _ in points_of(specs, "startup_settle"):
        run = folder / "startup" / where.replace(" ", "_").replace("=", "_")
        run.mkdir(parents=True)
        shutil.copy(CASES / "startup_vo.txt", run / "startup_vo.txt")


def points_of(specs, name):
    row = specs[name]
    at = " ".join(f"{key}={value}" for key, value in sorted(row.get("at", {}).items()))
    return [(f"{corner} {at}".strip(), None) for corner in row.get("corners", datasheet.CORNERS)]


class Generator(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)
        self.build = self.folder / "build"
        self.spec = self.build / "signoff" / "cahrex" / "spec"
        self.spec.mkdir(parents=True)
        specs, _ = datasheet.read_configuration(ROOT / "signoff" / "cahrex.toml")
        signoff_files(self.spec, specs)
        shutil.copytree(CASES / "model-sweep", self.build / "model-sweep")
        (self.build / "extracted").mkdir()
        shutil.copy(CASES / "pumpcell.spice", self.build / "extracted" / "pumpcell.spice")
        (self.build / "layout").mkdir()
        shutil.copy(CASES / "magic.log", self.build / "layout" / "magic.log")
        self.out = self.folder / "doc"
        self.out.mkdir()
        shutil.copy(ROOT / "doc" / "pumpcell_layout.png", self.out)

    def tearDown(self):
        self.scratch.cleanup()

    def run_generator(self, *extra):
        command = [sys.executable, str(ROOT / "doc" / "datasheet.py"), "--build", str(self.build), "--out", str(self.out)]
        return subprocess.run(command + list(extra), capture_output=True, text=True)

    def assertFails(self, *extra):
        done = self.run_generator(*extra)
        self.assertNotEqual(done.returncode, 0)
        self.assertFalse((self.out / "datasheet.rst").exists())
        for name in datasheet.PLOTS:
            self.assertFalse((self.out / name).exists())

    def test_known_answer(self):
        done = self.run_generator(*RUNS)
        self.assertEqual(done.returncode, 0, done.stderr)
        text = (self.out / "datasheet.rst").read_text()
        self.assertTrue(text.startswith(".. generated by doc/datasheet.py (make datasheet) from the test run"))
        self.assertNotIn("@", text)
        self.assertIn("Model, sweep run.", text)
        self.assertIn("Extracted, start-up testbench, test run.", text)
        # start-up time: at most 10, so 7 at tt, 9 at ss and 8 at ff
        self.assertIn("   * - Start-up time\n     - VBAT step from 0 to 0.72 V, 6 kohm, until VO stays inside 1.15 to "
                      "1.25 V\n     - 7\n     - 7\n     - 9\n     - at most 10\n     - us\n     - extracted\n     - met\n", text)
        self.assertIn("   * - Efficiency, model against transistors\n     - VBAT 0.78 V, IO 200 uA\n     -\n     -\n     -\n", text)
        # four cells of 700 um2 and a box of 100 um by 50 um
        self.assertIn("   * - pumpcell\n     - 4\n", text)
        self.assertIn("     - 700\n     - 2,800\n", text)
        self.assertIn("It is 100.0 um by 50.0 um", text)
        # model: ss ramp from 1.196 to 1.200 V, code settled at 18 to 19 from 13.2 us
        self.assertIn("   * - ss\n     - 1.196 to 1.200\n     - 20.0\n     - 2 to 31\n", text)
        self.assertIn("     - 0.72\n     - 50\n     - 18 to 19\n     - 13.20\n     - 11.00\n", text)
        for name in datasheet.PLOTS:
            size = (self.out / name).stat().st_size
            self.assertGreater(size, 1000, name)
            self.assertLess(size, 60000, name)

    def test_no_run_name(self):
        self.assertFails()
        self.assertFails("--run", "test run")
        self.assertFails("--model-run", "sweep run")
        self.assertFails("--run", " ", "--model-run", "sweep run")
        self.assertFails("--run", "test run", "--model-run", "")

    def test_missing_values(self):
        (self.spec / "values.csv").unlink()
        self.assertFails(*RUNS)

    def test_garbled_values(self):
        path = self.spec / "values.csv"
        path.write_text(path.read_text().replace(",7,us,", ",7 us,us,", 1))
        self.assertFails(*RUNS)

    def test_values_from_another_run(self):
        path = self.spec / "values.csv"
        path.write_text(path.read_text().replace(",9,us,", ",18,us,", 1))
        self.assertFails(*RUNS)

    def test_missing_startup_waveform(self):
        next(self.spec.glob("startup/ss_*/startup_vo.txt")).unlink()
        self.assertFails(*RUNS)

    def test_missing_sweep_file(self):
        (self.build / "model-sweep" / "ff" / "settling.csv").unlink()
        self.assertFails(*RUNS)

    def test_missing_extraction(self):
        (self.build / "extracted" / "pumpcell.spice").unlink()
        self.assertFails(*RUNS)

    def test_old_datasheet_kept_on_failure(self):
        (self.out / "datasheet.rst").write_text("old\n")
        (self.build / "layout" / "magic.log").unlink()
        done = self.run_generator(*RUNS)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual((self.out / "datasheet.rst").read_text(), "old\n")


if __name__ == "__main__":
    unittest.main()
