#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

import model_runs

# the steady deck's own window
WINDOW_US = (3.0, 4.6)
# The model starts with VO at 0 V and precharges it to VBAT, while the deck starts it at 1.2 V, so the
# model's code still moves at 3 us. Its window of the same length opens 1.4 us later, where it has settled.
MODEL_DELAY_US = 1.4
MODEL_WINDOW_US = (WINDOW_US[0] + MODEL_DELAY_US, WINDOW_US[1] + MODEL_DELAY_US)
SETTLED_US = (30.0, 130.0)
SCALE = {"": 1.0, "m": 1.0e-3, "u": 1.0e-6, "n": 1.0e-9}


def amperes(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([mun]?)", text.strip().lower())
    if not match:
        raise model_runs.RunError(f"unreadable load current {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def inline(path):
    """A deck or include with every .include of the project written out, as ngspice reads no $ROOT."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(model_runs.ROOT)).split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(model_runs.ROOT)):
            lines.append(inline(words[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


def start_transistors(folder, header, netlist, iload):
    """The steady deck at this point, started in the background."""
    folder = Path(folder)
    model_runs.write_spiceinit(folder)
    lines = inline(model_runs.ROOT / "benches" / "steady.sp").split("\n")
    body = [f".param iload={iload}" if re.match(r"\.param\s+iload\s*=", line) else line for line in lines[1:]]
    deck = folder / "steady.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body))
    log = open(folder / "steady.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish_transistors(process, log, folder):
    code = process.wait()
    log.close()
    text = (Path(folder) / "steady.log").read_text(errors="replace")
    if code != 0:
        raise model_runs.RunError(f"steady: ngspice exited with {code}")
    found = model_runs.figures(text)
    if "efficiency_pct" not in found or "vo_mean" not in found:
        raise model_runs.RunError("steady: no efficiency_pct or vo_mean")
    return found


def main():
    folder, header, netlist, vdd, iload_text = model_runs.signoff_environment(
        ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_ILOAD"])
    vcell = float(vdd)
    iload = amperes(iload_text)

    process, log = start_transistors(folder, header, netlist, iload_text)
    try:
        values = model_runs.block_parameters(folder, header, netlist, vcell)
    except BaseException:
        process.kill()
        process.wait()
        log.close()
        raise
    model_runs.write_parameters(values, Path(folder) / "parameters.csv")

    program = model_runs.compile_model(folder, values)
    slots = model_runs.run_model(program, folder, "model", vcell, iload, SETTLED_US[1] + 1.0)
    model_window = model_runs.efficiency_pct(slots, *MODEL_WINDOW_US)
    model_settled = model_runs.efficiency_pct(slots, *SETTLED_US)

    transistors = finish_transistors(process, log, folder)
    print(f"transistor_efficiency_pct = {transistors['efficiency_pct']:.4f}")
    print(f"transistor_vo_mean = {transistors['vo_mean']:.6f}")
    print(f"model_efficiency_pct = {model_window:.4f}")
    print(f"model_settled_efficiency_pct = {model_settled:.4f}")
    print(f"model_vo_mean = {model_runs.mean_vo(slots, *MODEL_WINDOW_US):.6f}")
    print(f"efficiency_diff_pp = {model_runs.efficiency_difference(model_window, transistors['efficiency_pct']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model_runs.RunError, OSError, ValueError) as problem:
        sys.exit(f"agreement: {problem}")
