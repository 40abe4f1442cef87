#!/usr/bin/env python3
import sys
from pathlib import Path

import model_runs

POINTS = [(0.72, 50e-6), (0.72, 200e-6), (0.86, 50e-6), (0.86, 200e-6)]
RUN_US = 131.0
SETTLED_US = (30.0, 130.0)

# VBAT step-down at 200 uA, settled at 0.86 V first
FALL_VOLTS = (0.86, 0.72)
FALL_US = (20.0, 20.2)
FALL_RUN_US = 30.1
FALL_WINDOW_US = (20.0, 30.0)
FALL_ILOAD = 200e-6

# Three times the 3 mV sigma budget of the comparator's offset, taken off the trip so that VO settles
# lower, because the comparator fires while VO/2 is below VREF plus the offset.
OFFSET_MARGIN_V = 9.0e-3

# parameters as printed, in the units of the block benches
PRINTED = [
    ("c_fly_pf", "c_fly", 1.0e12),
    ("c_unit_pf", "c_unit", 1.0e12),
    ("c_out_pf", "c_out", 1.0e12),
    ("r_charge_ohm", "r_charge", 1.0),
    ("r_stack_ohm", "r_stack", 1.0),
    ("bottom_ratio_pct", "bottom_ratio", 100.0),
    ("driver_charge_code0_pc", "driver_charge_code0", 1.0e12),
    ("driver_charge_code31_pc", "driver_charge_code31", 1.0e12),
    ("offset_mv", "offset", 1.0e3),
    ("comparator_current_ua", "comparator_current", 1.0e6),
    ("fire_charge_fc", "fire_charge", 1.0e15),
    ("r_divider_mohm", "r_divider", 1.0e-6),
    ("r_controller_kohm", "r_controller", 1.0e-3),
    ("decision_delay_ns", "decision_delay", 1.0e9),
    ("stack_delay_ns", "stack_delay", 1.0e9),
    ("stack_time_ns", "stack_time", 1.0e9),
]


def point_name(vcell, iload):
    return f"{vcell:.2f}".replace(".", "v") + f"_{iload * 1e6:.0f}u"


def vbat_fall(program, folder, name):
    slots = model_runs.run_model(program, folder, name, FALL_VOLTS[0], FALL_ILOAD, FALL_RUN_US,
                                 vcell_end=FALL_VOLTS[1], ramp_us=FALL_US)
    print(f"{name}_vo_min = {model_runs.least_vo(slots, *FALL_WINDOW_US):.6f}")
    print(f"{name}_recovery_us = {model_runs.recovery_us(slots, *FALL_WINDOW_US):.3f}")
    print(f"{name}_code_end = {slots[-1]['code']:.0f}")


def main():
    folder, header, netlist, vdd = model_runs.signoff_environment(
        ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
    values = model_runs.block_parameters(folder, header, netlist, float(vdd))
    model_runs.write_parameters(values, Path(folder) / "parameters.csv")
    for printed, name, scale in PRINTED:
        print(f"{printed} = {values[name] * scale:.6g}")

    program = model_runs.compile_model(folder, values)
    for vcell, iload in POINTS:
        name = point_name(vcell, iload)
        slots = model_runs.run_model(program, folder, name, vcell, iload, RUN_US)
        print(f"vo_mean_{name} = {model_runs.mean_vo(slots, *SETTLED_US):.6f}")
        print(f"code_span_{name} = {model_runs.code_span(slots, *SETTLED_US):.0f}")
        print(f"ripple_mv_{name} = {model_runs.ripple_mv(slots, *SETTLED_US):.3f}")
        print(f"efficiency_pct_{name} = {model_runs.efficiency_pct(slots, *SETTLED_US):.3f}")

    vbat_fall(program, folder, "vbatfall")
    shifted = dict(values, offset=values["offset"] - OFFSET_MARGIN_V)
    offset_folder = Path(folder) / "offset"
    offset_folder.mkdir(exist_ok=True)
    print(f"vbatfall_offset_mv = {shifted['offset'] * 1.0e3:.6g}")
    vbat_fall(model_runs.compile_model(offset_folder, shifted), offset_folder, "vbatfall_offset")


if __name__ == "__main__":
    try:
        main()
    except (model_runs.RunError, OSError, ValueError) as problem:
        sys.exit(f"model: {problem}")
