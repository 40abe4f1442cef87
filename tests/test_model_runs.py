#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import agreement
import model_runs

CASES = ROOT / "tests" / "cases" / "model"
VCELL = 0.8
CONTROLLER_OHM = 72.0e3


def log(name):
    return (CASES / name).read_text()


def pump(name="pumpcell_known.log"):
    return model_runs.checked_figures("pumpcell", log(name), model_runs.PUMP_FIGURES)


def comparator(name="comparator_known.log"):
    return model_runs.checked_figures("comparator", log(name), model_runs.COMPARATOR_FIGURES)


def parameters(pump_log="pumpcell_known.log", comparator_log="comparator_known.log"):
    return model_runs.parameters_from_blocks(pump(pump_log), comparator(comparator_log), 74, VCELL, CONTROLLER_OHM)


class BlockParameters(unittest.TestCase):
    # The known logs hold round figures: 74 units of 1.35 pF, the charge loop leaving 0.01 of a
    # 0.36 V step after one slot, the stack drive falling from 0.35 to 0.18 V at the middle and to
    # 0.04 V over a FIRE pulse of 20 ns. The expected values follow from these by hand.

    def test_capacitors(self):
        values = parameters()
        self.assertAlmostEqual(values["c_unit"], 1.35e-12, delta=1e-16)
        self.assertAlmostEqual(values["c_fly"], 99.9e-12, delta=1e-15)
        self.assertAlmostEqual(values["c_out"], 1.2e-9, delta=1e-13)

    def test_loops(self):
        values = parameters()
        self.assertAlmostEqual(values["r_charge"], 129.667, delta=0.01)
        self.assertAlmostEqual(values["r_stack"], 82.298, delta=0.01)
        self.assertAlmostEqual(values["stack_delay"], 4.8685e-9, delta=1e-12)
        self.assertAlmostEqual(values["stack_time"], 22e-9, delta=1e-15)

    def test_charges_and_currents(self):
        values = parameters()
        self.assertAlmostEqual(values["bottom_ratio"], 0.02002, delta=1e-5)
        self.assertAlmostEqual(values["driver_charge_code0"], 1.5e-12, delta=1e-16)
        self.assertAlmostEqual(values["driver_charge_code31"], 1.8e-12, delta=1e-16)
        self.assertAlmostEqual(values["comparator_current"], 3.0e-6, delta=1e-12)
        self.assertAlmostEqual(values["fire_charge"], 2.0e-13, delta=1e-18)
        self.assertAlmostEqual(values["r_divider"], 2.4e6, delta=1.0)
        self.assertEqual(values["r_controller"], CONTROLLER_OHM)

    def test_offset_keeps_its_sign(self):
        values = parameters()
        self.assertAlmostEqual(values["offset"], 5.0e-3, delta=1e-9)
        self.assertAlmostEqual(values["decision_delay"], 3.0e-9, delta=1e-15)

    def test_charge_loop_past_the_cell(self):
        with self.assertRaises(model_runs.RunError):
            parameters(pump_log="pumpcell_overshoot.log")

    def test_stack_without_decay(self):
        with self.assertRaises(model_runs.RunError):
            parameters(pump_log="pumpcell_no_decay.log")

    def test_comparator_currents_swapped(self):
        with self.assertRaises(model_runs.RunError):
            parameters(comparator_log="comparator_swapped_currents.log")

    def test_missing_figure(self):
        with self.assertRaises(model_runs.RunError):
            pump("pumpcell_no_width.log")

    def test_garbled_log(self):
        with self.assertRaises(model_runs.RunError):
            pump("pumpcell_garbled.log")

    def test_stopped_run(self):
        with self.assertRaises(model_runs.RunError):
            comparator("comparator_stopped.log")

    def test_operating_point_by_source_stepping(self):
        self.assertEqual(comparator("comparator_source_stepping.log")["offset_mv"], 5.0)

    def test_operating_point_by_transient(self):
        self.assertEqual(comparator("comparator_transient_op.log")["offset_mv"], 5.0)

    def test_operating_point_not_found(self):
        with self.assertRaises(model_runs.RunError):
            comparator("comparator_no_op.log")

    def test_failed_measure(self):
        with self.assertRaises(model_runs.RunError):
            comparator("comparator_failed_measure.log")


class Netlists(unittest.TestCase):

    def test_units_counted(self):
        text = (CASES / "pumpcell_units.spice").read_text()
        self.assertEqual(model_runs.pump_units(text), 3)

    def test_array_bit_short_of_units(self):
        text = (CASES / "pumpcell_units.spice").read_text().replace("XC20 n4 GND", "XC20 n3 GND")
        with self.assertRaises(model_runs.RunError):
            model_runs.pump_units(text)

    def test_no_pump_cell(self):
        with self.assertRaises(model_runs.RunError):
            model_runs.pump_units("* nothing\n.end\n")

    def test_controller_resistor(self):
        self.assertEqual(model_runs.controller_ohm(CASES / "controller_32k1.sp"), 32.1e3)

    def test_controller_resistor_missing(self):
        with self.assertRaises(model_runs.RunError):
            model_runs.controller_ohm(CASES / "controller_missing.sp")


class SlotFigures(unittest.TestCase):
    # window 0.06 to 0.26 us: the four slots that end at 105 to 255 ns, after the slot at 55 ns

    def test_known_window(self):
        for name in ("slots_known.csv", "slots_reversed.csv"):
            slots = model_runs.read_slots(CASES / name)
            with self.subTest(name=name):
                self.assertAlmostEqual(model_runs.mean_vo(slots, 0.06, 0.26), 1.21, delta=1e-9)
                self.assertAlmostEqual(model_runs.ripple_mv(slots, 0.06, 0.26), 50.0, delta=1e-6)
                self.assertEqual(model_runs.code_span(slots, 0.06, 0.26), 4)
                self.assertAlmostEqual(model_runs.firing_fraction(slots, 0.06, 0.26), 0.75, delta=1e-12)
                self.assertAlmostEqual(model_runs.efficiency_pct(slots, 0.06, 0.26), 41.25, delta=1e-6)

    def test_window_outside_the_run(self):
        slots = model_runs.read_slots(CASES / "slots_known.csv")
        with self.assertRaises(model_runs.RunError):
            model_runs.mean_vo(slots, 0.06, 0.5)
        with self.assertRaises(model_runs.RunError):
            model_runs.code_span(slots, 0.0, 0.26)

    def test_unreadable_files(self):
        for name in ("slots_garbled.csv", "slots_short_line.csv", "slots_empty.csv", "slots_other_columns.csv",
                     "no_such_file.csv"):
            with self.subTest(name=name):
                with self.assertRaises(model_runs.RunError):
                    model_runs.read_slots(CASES / name)


class Recovery(unittest.TestCase):
    # window 0.06 to 0.36 us: the six slots that end at 105 to 355 ns, VO inside 1.19 to 1.21 V unless
    # the case moves it

    def recovery(self, name):
        return model_runs.recovery_us(model_runs.read_slots(CASES / name), 0.06, 0.36)

    def test_known_dip(self):
        self.assertAlmostEqual(self.recovery("fall_dip.csv"), 0.095, delta=1e-9)
        slots = model_runs.read_slots(CASES / "fall_dip.csv")
        self.assertAlmostEqual(model_runs.least_vo(slots, 0.06, 0.36), 1.10, delta=1e-9)

    def test_both_orders(self):
        for name in ("fall_below_then_above.csv", "fall_above_then_below.csv"):
            with self.subTest(name=name):
                self.assertAlmostEqual(self.recovery(name), 0.145, delta=1e-9)

    def test_never_back(self):
        self.assertEqual(self.recovery("fall_never.csv"), model_runs.NEVER_US)

    def test_never_outside(self):
        self.assertEqual(self.recovery("fall_inside.csv"), 0.0)

    def test_window_outside_the_run(self):
        slots = model_runs.read_slots(CASES / "fall_dip.csv")
        with self.assertRaises(model_runs.RunError):
            model_runs.recovery_us(slots, 0.06, 0.5)
        with self.assertRaises(model_runs.RunError):
            model_runs.least_vo(slots, 0.0, 0.36)

    def test_unreadable_files(self):
        for name in ("fall_garbled.csv", "no_such_fall.csv"):
            with self.subTest(name=name):
                with self.assertRaises(model_runs.RunError):
                    self.recovery(name)


class EfficiencyDifference(unittest.TestCase):

    def test_both_orders(self):
        self.assertAlmostEqual(model_runs.efficiency_difference(42.5, 44.0), 1.5, delta=1e-12)
        self.assertAlmostEqual(model_runs.efficiency_difference(44.0, 42.5), 1.5, delta=1e-12)

    def test_unreadable_efficiency(self):
        for model_pct, transistor_pct in ((float("nan"), 44.0), (42.5, 0.0), (142.5, 44.0), (42.5, -44.0)):
            with self.subTest(model=model_pct, transistors=transistor_pct):
                with self.assertRaises(model_runs.RunError):
                    model_runs.efficiency_difference(model_pct, transistor_pct)

    def test_load_current(self):
        self.assertAlmostEqual(agreement.amperes("200u"), 200e-6, delta=1e-15)
        self.assertAlmostEqual(agreement.amperes("0.05m"), 50e-6, delta=1e-15)
        with self.assertRaises(model_runs.RunError):
            agreement.amperes("200 uA")


if __name__ == "__main__":
    unittest.main()
