#!/usr/bin/env python3
import bisect
import csv
import shutil
import subprocess
import sys
from pathlib import Path

import model_runs

CORNERS = ["tt", "ss", "ff"]
OUT = model_runs.ROOT / "build" / "model-sweep"
WINDOW_SLOTS = 16

RAMP_HOLD_US = 20.0
RAMP_US = 2000.0
RAMP_VOLTS = (0.72, 0.86)
LOADS_UA = [10, 20, 50, 100, 150, 200]
SETTLING_US = 20.0
SETTLING_POINTS = [(0.72, 50), (0.72, 200), (0.86, 50), (0.86, 200)]
RUN_US = 131.0
SETTLED_US = (30.0, 130.0)


def block_runs(corner, folder):
    """The model bench at this corner, for the parameters that its block runs give."""
    result = subprocess.run(["signoff", "sim", "signoff/cahrex.toml", "model", "--corner", corner,
                             "--out", str(folder / "signoff")], cwd=model_runs.ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    found = sorted((folder / "signoff").glob(f"spec/model/{corner}*/parameters.csv"))
    if result.returncode != 0 or len(found) != 1:
        raise model_runs.RunError(f"model bench at {corner} failed; see {folder / 'signoff.log'}")
    shutil.copy(found[0], folder / "parameters.csv")
    return model_runs.read_parameters(folder / "parameters.csv")


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def ramp(program, folder):
    start, end = RAMP_HOLD_US, RAMP_HOLD_US + RAMP_US
    slots = model_runs.run_model(program, folder, "ramp_slots", RAMP_VOLTS[0], 200e-6, end + 1.0,
                                 vcell_end=RAMP_VOLTS[1], ramp_us=(start, end))
    times = [s["time_ns"] for s in slots]
    rows = []
    window_us = WINDOW_SLOTS * model_runs.SLOT * 1.0e6
    count = round(RAMP_US / window_us)
    for k in range(count):
        low = start + k * window_us
        high = low + window_us

        # each window is measured on its own few slots, which keeps 2500 windows quick
        first = max(bisect.bisect_right(times, low * 1.0e3) - 1, 0)
        part = slots[first:bisect.bisect_right(times, high * 1.0e3) + 1]
        last = model_runs.window(part, low, high)[1][-1]
        rows.append([f"{high:.2f}", f"{last['vcell']:.5f}", f"{model_runs.mean_vo(part, low, high):.5f}",
                     f"{model_runs.ripple_mv(part, low, high):.2f}", f"{last['code']:.0f}"])
    write_csv(folder / "ramp.csv", ["time_us", "vcell_v", "vo_mean_v", "ripple_mv", "code"], rows)
    return rows


def loads(program, folder):
    efficiency = []
    settling = []
    for vcell in RAMP_VOLTS:
        for load in LOADS_UA:
            slots = model_runs.run_model(program, folder, f"load_{vcell:.2f}_{load}u", vcell, load * 1.0e-6, RUN_US)
            efficiency.append([f"{vcell:.2f}", f"{load}", f"{model_runs.mean_vo(slots, *SETTLED_US):.5f}",
                               f"{model_runs.ripple_mv(slots, *SETTLED_US):.2f}",
                               f"{model_runs.efficiency_pct(slots, *SETTLED_US):.2f}"])
            if (vcell, load) in SETTLING_POINTS:
                settling += [[f"{vcell:.2f}", f"{load}", f"{s['time_ns'] * 1.0e-3:.3f}", f"{s['code']:.0f}",
                              f"{s['vo']:.5f}"] for s in slots if s["time_ns"] <= SETTLING_US * 1.0e3]
    write_csv(folder / "efficiency.csv", ["vcell_v", "iload_ua", "vo_mean_v", "ripple_mv", "efficiency_pct"],
              efficiency)
    write_csv(folder / "settling.csv", ["vcell_v", "iload_ua", "time_us", "code", "vo_v"], settling)
    return efficiency


def sweep(corner):
    folder = OUT / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    values = block_runs(corner, folder)
    program = model_runs.compile_model(folder, values)
    ramp_rows = ramp(program, folder)
    efficiency = loads(program, folder)

    vo = [float(row[2]) for row in ramp_rows]
    ripple = [float(row[3]) for row in ramp_rows]
    codes = [int(row[4]) for row in ramp_rows]
    print(f"{corner}: ramp VO {min(vo):.4f} to {max(vo):.4f} V, ripple up to {max(ripple):.1f} mV, "
          f"code {max(codes)} to {min(codes)}")
    for row in efficiency:
        print(f"{corner}: {row[0]} V, {row[1]} uA: VO {row[2]} V, ripple {row[3]} mV, efficiency {row[4]} %")


def main():
    corners = sys.argv[1:] or CORNERS
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"model sweep: no corner {', '.join(unknown)}")
    failed = []
    for corner in corners:
        try:
            sweep(corner)
        except (model_runs.RunError, OSError, ValueError) as problem:
            print(f"{corner}: {problem}")
            failed.append(corner)
    if failed:
        sys.exit(f"model sweep failed at {', '.join(failed)}")


if __name__ == "__main__":
    main()
