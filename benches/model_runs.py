import csv
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
# A failed gmin or source stepping is no stop, because ngspice then tries the next method and, when
# the transient operating point fails too, prints an error line.
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b|no such vector", re.I)
SLOT = 50.0e-9
SOURCE_OHM = 10.0
REFERENCE_V = 0.6
WINDOW_V = (1.15, 1.25)
# as the transistor benches' settle measure, for a run that ends outside the window
NEVER_US = 99.0

# the model's parameters in the order of the module, with their units
PARAMETERS = [
    ("c_fly", "F"),
    ("c_unit", "F"),
    ("c_out", "F"),
    ("r_source", "ohm"),
    ("r_charge", "ohm"),
    ("r_stack", "ohm"),
    ("r_precharge", "ohm"),
    ("bottom_ratio", ""),
    ("driver_charge_code0", "C"),
    ("driver_charge_code31", "C"),
    ("offset", "V"),
    ("reference", "V"),
    ("comparator_current", "A"),
    ("fire_charge", "C"),
    ("r_divider", "ohm"),
    ("r_controller", "ohm"),
    ("decision_delay", "s"),
    ("stack_delay", "s"),
    ("stack_time", "s"),
]

# held at the module's default: the precharge switch only acts before the controller runs
PRECHARGE_OHM = 12.0

SLOT_COLUMNS = ["time_ns", "vcell", "code", "fired", "vo", "vo_min", "vo_max", "vo_integral", "e_cell", "e_load"]


class RunError(Exception):
    pass


# ngspice

def signoff_environment(names):
    """The values of signoff's variables for a command bench, every one of them set."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(template, header, netlist):
    """A deck from one of the project's templates, with the corner's header and cells after its title."""
    lines = Path(template).read_text().replace("$ROOT", str(ROOT)).split("\n")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])


def figures(text):
    """The 'name = number' lines of an ngspice log; a stopped run or a failed measure raises."""
    found = {}
    for line in text.splitlines():
        if STOPPED.search(line):
            raise RunError(f"the run stopped: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(name, template, folder, header, netlist, expected):
    folder = Path(folder)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(template, header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}")
    return checked_figures(name, log, expected)


def checked_figures(name, log, expected):
    try:
        found = figures(log)
    except RunError as problem:
        raise RunError(f"{name}: {problem}")
    missing = [key for key in expected if key not in found]
    if missing:
        raise RunError(f"{name}: no figure {', '.join(missing)}")
    return found


# netlists

def subckt_lines(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise RunError(f"no subcircuit {name} in the netlist")


def pump_units(netlist_text):
    """Flying units and units of each array bit, counted from the pump cell's MIM instances."""
    flying = 0
    bits = [0] * 5
    for words in subckt_lines(netlist_text, "pumpcell"):
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        plates = {words[1].lower(), words[2].lower()}
        if plates == {"top", "bot"}:
            flying += 1
        else:
            for b in range(5):
                if plates == {f"n{b}", "gnd"}:
                    bits[b] += 1
    if flying == 0 or bits != [1, 2, 4, 8, 16]:
        raise RunError(f"unexpected pump cell units: {flying} flying, bits {bits}")
    return flying


def controller_ohm(path=ROOT / "spice" / "cahrex.sp"):
    """The resistor that stands in for the controller's supply current in the whole-pump netlist."""
    scale = {"": 1.0, "k": 1.0e3, "meg": 1.0e6}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == "rcontroller":
            match = re.fullmatch(r"([0-9.]+)(k|meg)?", words[3].lower())
            if match:
                return float(match.group(1)) * scale[match.group(2) or ""]
    raise RunError(f"no rcontroller in {path}")


# parameters

def parameters_from_blocks(pump, comparator, flying_units, vcell, controller):
    """The model's parameters from the figures of the pump cell and comparator runs."""
    c_unit = pump["unit_pf"] * 1.0e-12
    c_fly = flying_units * c_unit
    if not 0.5e-12 < c_unit < 3.0e-12:
        raise RunError(f"array unit of {c_unit:.4g} F")

    # charge loop over the reset slot
    if not pump["vfly_reset"] < pump["vfly_charged"] < vcell:
        raise RunError(f"charge loop from {pump['vfly_reset']:.4g} to {pump['vfly_charged']:.4g} V towards {vcell} V")
    settled = (vcell - pump["vfly_charged"]) / (vcell - pump["vfly_reset"])
    r_charge = SLOT / (-math.log(settled)) / c_fly - SOURCE_OHM

    # stack loop over the bench's FIRE pulse, with VO held by the bench
    drive_start = vcell + pump["vfly_stack"] - pump["vo_stack"]
    drive_mid = vcell + pump["vfly_mid"] - pump["vo_mid"]
    drive_end = vcell + pump["vfly_reset"] - pump["vo_reset"]
    if not 0.0 < drive_end < drive_mid < drive_start:
        raise RunError(f"stack drive {drive_start:.4g}, {drive_mid:.4g}, {drive_end:.4g} V does not decay")
    tau_stack = pump["fire_width_ns"] * 1.0e-9 / math.log(drive_start / drive_end)
    r_stack = tau_stack / c_fly - SOURCE_OHM
    fire_to_start = pump["fire_to_mid_ns"] * 1.0e-9 - tau_stack * math.log(drive_start / drive_mid)

    decision = comparator["decision_ns"] * 1.0e-9
    low = comparator["low_ua"] * 1.0e-6
    high = comparator["high_ua"] * 1.0e-6
    if not 0.0 < high < low:
        raise RunError(f"comparator current {high:.4g} A deciding high, {low:.4g} A deciding low")

    values = {
        "c_fly": c_fly,
        "c_unit": c_unit,
        "c_out": pump["out_pf"] * 1.0e-12,
        "r_source": SOURCE_OHM,
        "r_charge": r_charge,
        "r_stack": r_stack,
        "r_precharge": PRECHARGE_OHM,
        "bottom_ratio": pump["bottom_pc"] * 1.0e-12 / (c_fly * vcell),
        "driver_charge_code0": pump["driver0_pc"] * 1.0e-12,
        "driver_charge_code31": pump["driver31_pc"] * 1.0e-12,
        "offset": comparator["offset_mv"] * 1.0e-3,
        "reference": REFERENCE_V,
        "comparator_current": high,
        "fire_charge": (low - high) * SLOT,
        "r_divider": 1.2 / (comparator["divider_ua"] * 1.0e-6),
        "r_controller": controller,
        "decision_delay": decision,
        "stack_delay": decision + max(fire_to_start, 0.0),
        "stack_time": comparator["fire_width_ns"] * 1.0e-9,
    }
    for name in ("r_charge", "r_stack", "bottom_ratio", "driver_charge_code0", "driver_charge_code31",
                 "c_out", "r_divider", "stack_time"):
        if not values[name] > 0.0:
            raise RunError(f"{name} of {values[name]:.4g} from the block runs")
    return values


PUMP_FIGURES = ["unit_pf", "out_pf", "driver0_pc", "driver31_pc", "bottom_pc", "vfly_stack", "vo_stack", "vfly_reset",
                "vo_reset", "vfly_charged", "fire_to_mid_ns", "fire_width_ns", "vfly_mid", "vo_mid"]
COMPARATOR_FIGURES = ["offset_mv", "low_ua", "high_ua", "decision_ns", "fire_width_ns", "divider_ua"]


def block_parameters(folder, header, netlist, vcell):
    folder = Path(folder)
    pump = run_deck("pumpcell", ROOT / "benches" / "model_pumpcell.sp", folder, header, netlist, PUMP_FIGURES)
    comparator = run_deck("comparator", ROOT / "benches" / "model_comparator.sp", folder, header, netlist,
                          COMPARATOR_FIGURES)
    flying = pump_units(Path(netlist).read_text())
    return parameters_from_blocks(pump, comparator, flying, vcell, controller_ohm())


def write_parameters(values, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value", "unit"])
        for name, unit in PARAMETERS:
            writer.writerow([name, f"{values[name]:.6e}", unit])


def read_parameters(path):
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["name", "value", "unit"]:
        raise RunError(f"{path}: not a parameter file")
    for row in rows[1:]:
        if len(row) != 3:
            raise RunError(f"{path}: unreadable line {row}")
        values[row[0]] = float(row[1])
    missing = [name for name, _ in PARAMETERS if name not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return values


# model runs

def compile_model(folder, values):
    folder = Path(folder)
    overrides = [f"    .{name}({values[name]:.9e})" for name, _ in PARAMETERS]
    (folder / "model_parameters.svh").write_text(",\n".join(overrides) + "\n")
    program = folder / "model_bench.vvp"
    sources = [ROOT / "rtl" / "cahrex_ctrl.sv", ROOT / "rtl" / "cahrex_model.sv", ROOT / "benches" / "model_bench.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog: {result.stdout}{result.stderr}")
    return program


def run_model(program, folder, name, vcell, iload, stop_us, vcell_end=None, ramp_us=None):
    path = Path(folder) / f"{name}.csv"
    arguments = ["vvp", "-n", str(program), f"+vcell={vcell}", f"+iload={iload}", f"+stop_us={stop_us}",
                 f"+csv={path}"]
    if vcell_end is not None:
        arguments += [f"+vcell_end={vcell_end}", f"+ramp_start_us={ramp_us[0]}", f"+ramp_end_us={ramp_us[1]}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunError(f"model run {name}: {result.stdout}{result.stderr}")
    return read_slots(path)


def read_slots(path):
    """The model bench's lines, one a slot; a missing, short or garbled file raises."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as problem:
        raise RunError(f"{path}: {problem}")
    if not rows or rows[0] != SLOT_COLUMNS:
        raise RunError(f"{path}: not a slot file")
    slots = []
    for row in rows[1:]:
        if len(row) != len(SLOT_COLUMNS):
            raise RunError(f"{path}: unreadable line {row}")
        try:
            slot = {key: float(value) for key, value in zip(SLOT_COLUMNS, row)}
        except ValueError:
            raise RunError(f"{path}: unreadable line {row}")
        if not all(math.isfinite(value) for value in slot.values()):
            raise RunError(f"{path}: unreadable line {row}")
        slots.append(slot)
    if len(slots) < 2:
        raise RunError(f"{path}: holds no run")
    return slots


# figures

def window(slots, start_us, end_us):
    """The slots whose end lies in the window; the window must lie inside the run."""
    chosen = [s for s in slots if start_us * 1.0e3 < s["time_ns"] <= end_us * 1.0e3]
    if not chosen or slots[-1]["time_ns"] < end_us * 1.0e3 - SLOT * 1.0e9 / 2:
        raise RunError(f"the run does not reach the window {start_us} to {end_us} us")
    index = slots.index(chosen[0])
    if index == 0:
        raise RunError(f"the window {start_us} to {end_us} us starts with the run")
    return slots[index - 1], chosen


def mean_vo(slots, start_us, end_us):
    before, chosen = window(slots, start_us, end_us)
    span = (chosen[-1]["time_ns"] - before["time_ns"]) * 1.0e-9
    return sum(s["vo_integral"] for s in chosen) / span


def ripple_mv(slots, start_us, end_us):
    _, chosen = window(slots, start_us, end_us)
    return 1.0e3 * (max(s["vo_max"] for s in chosen) - min(s["vo_min"] for s in chosen))


def least_vo(slots, start_us, end_us):
    _, chosen = window(slots, start_us, end_us)
    return min(s["vo_min"] for s in chosen)


def recovery_us(slots, start_us, end_us):
    """Time from start_us after which VO stays inside the window up to end_us, to the end of the last slot
    that leaves it; NEVER_US when the last slot of the window leaves it."""
    _, chosen = window(slots, start_us, end_us)
    low, high = WINDOW_V
    outside = [s for s in chosen if s["vo_min"] < low or s["vo_max"] > high]
    if not outside:
        return 0.0
    if outside[-1] is chosen[-1]:
        return NEVER_US
    return outside[-1]["time_ns"] * 1.0e-3 - start_us


def code_span(slots, start_us, end_us):
    _, chosen = window(slots, start_us, end_us)
    codes = [s["code"] for s in chosen]
    return max(codes) - min(codes)


def firing_fraction(slots, start_us, end_us):
    _, chosen = window(slots, start_us, end_us)
    return sum(s["fired"] for s in chosen) / len(chosen)


def efficiency_pct(slots, start_us, end_us):
    before, chosen = window(slots, start_us, end_us)
    drawn = chosen[-1]["e_cell"] - before["e_cell"]
    delivered = chosen[-1]["e_load"] - before["e_load"]
    if not drawn > 0.0:
        raise RunError(f"no energy drawn from the cell between {start_us} and {end_us} us")
    return 100.0 * delivered / drawn


def efficiency_difference(model_pct, transistor_pct):
    for name, value in (("model", model_pct), ("transistor", transistor_pct)):
        if not (math.isfinite(value) and 0.0 < value <= 100.0):
            raise RunError(f"{name} efficiency of {value} %")
    return abs(model_pct - transistor_pct)
