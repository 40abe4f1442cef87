#!/usr/bin/env python3
import argparse
import csv
import io
import math
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
MIM_CHIP_UM2 = 174800.0
RAMP_VBAT = (0.72, 0.86)
SETTLING_POINTS = ((0.72, 50.0), (0.72, 200.0), (0.86, 50.0), (0.86, 200.0))
WINDOW = (1.15, 1.25)
PLOTS = ("datasheet_startup.png", "datasheet_ramp.png", "datasheet_efficiency.png", "datasheet_settling.png")


class InputError(Exception):
    pass


# sign-off figures

BENCH_VIEWS = {
    "startup": "extracted",
    "steady": "extracted",
    "vbatstep": "extracted",
    "loadstep": "extracted",
    "noload": "extracted",
    "pumpcell": "extracted",
    "stack_delay": "extracted",
    "precharge": "schematic",
    "comparator": "schematic",
    "comparator_lowvo": "schematic",
    "divider": "schematic",
    "ctrl_path": "schematic",
    "soa_check": "schematic",
    "ctrl_smoke": "RTL",
    "agreement": "model and extracted",
    "ctrl_bench": "model",
    "ctrl_reset": "RTL",
    "ctrl_flow": "routed layout",
    "model": "model",
}


@dataclass
class Line:
    parameter: str
    conditions: str
    rows: tuple


WHOLE_PUMP = (
    Line("Start-up time", "VBAT step from 0 to 0.72 V, 6 kohm, until VO stays inside 1.15 to 1.25 V",
         ("startup_settle",)),
    Line("Start-up peak of VO", "VBAT step from 0 to 0.72 V, 6 kohm", ("startup_peak",)),
    Line("VO at release of RST_N", "1.1 us after the VBAT step, 6 kohm", ("startup_release_level",)),
    Line("Mean VO", "VBAT 0.72 and 0.86 V, IO 50 and 200 uA", ("vo_mean_low", "vo_mean_high")),
    Line("Mean VO, mismatch", "as above, 3 fixed-seed samples at tt", ("vo_mean_low_mismatch", "vo_mean_high_mismatch")),
    Line("Mean VO at the corner's VBAT", "IO 200 uA", ("function_low", "function_high")),
    Line("Ripple", "VBAT 0.72 V, IO 200 uA, peak to peak", ("ripple_vbat_low",)),
    Line("Ripple", "VBAT 0.86 V, IO 200 uA, peak to peak", ("ripple_vbat_high",)),
    Line("Change of ripple", "VBAT ramp from 0.72 to 0.86 V, IO 200 uA", ("ripple_change",)),
    Line("Efficiency", "VBAT 0.72 V, IO 200 uA", ("efficiency",)),
    Line("Efficiency (stretch)", "VBAT 0.72 V, IO 200 uA, tt", ("efficiency_stretch",)),
    Line("Efficiency, model against transistors", "VBAT 0.78 V, IO 200 uA", ("model_agreement",)),
    Line("Lowest VO after a load step", "IO 50 to 200 uA in 20 ns", ("loadstep_droop",)),
    Line("Recovery after a load step", "until VO stays inside 1.15 to 1.25 V", ("loadstep_recovery",)),
    Line("Input power at no load", "tt, VBAT 0.78 V", ("noload_power",)),
    Line("Mean VO at low VBAT (stretch)", "VBAT 0.66 V, IO 200 uA, tt", ("lowvbat_stretch_low", "lowvbat_stretch_high")),
    Line("Settled code span", "VBAT 0.72 and 0.86 V, IO 50 and 200 uA", ("loop_stability",)),
    Line("Firing fraction", "ss, VBAT 0.72 V, IO 200 uA", ("firing_fraction_slow",)),
    Line("Top-plate peak", "VBAT ramp from 0.72 to 0.86 V, IO 200 uA", ("top_plate_peak",)),
    Line("Well peak (WT, WO)", "VBAT ramp from 0.72 to 0.86 V, IO 200 uA", ("well_peak",)),
    Line("Device-limit points, start-up", "terminal-pair voltages above the kit's 1.6 V, accepted time points",
         ("device_limits_startup",)),
    Line("Device-limit points, VBAT ramp", "terminal-pair voltages above the kit's 1.6 V, accepted time points",
         ("device_limits_vbatstep",)),
)

BLOCKS = (
    Line("Precharge drop", "VO below VBAT at release, 6 kohm", ("precharge_drop",)),
    Line("Precharge leakage", "VBAT current through the released switch, VO 1.2 V", ("precharge_leakage",)),
    Line("Shared-level error", "codes 0 and 31 against CFLY/(CFLY + CREC)", ("pumpcell_gain",)),
    Line("Driver charge per fire", "one slice at code 0, from VO", ("pumpcell_driver_charge",)),
    Line("Firing fraction needed", "200 uA and the drivers at code 0", ("pumpcell_reserve",)),
    Line("Gap, stack entry", "bottom-plate ground off to VBAT on", ("driver_gap_stack_entry",)),
    Line("Gap, stack exit", "bottom-plate VBAT off to ground on", ("driver_gap_stack_exit",)),
    Line("Gap, share", "top-plate charge switch off to share on", ("driver_gap_share",)),
    Line("Strobe to stack", "strobe to the middle of the transfer", ("stack_delay",)),
    Line("Comparator offset", "systematic, slow ramp, VO 1.2 V", ("comparator_offset",)),
    Line("Comparator offset sigma", "30 fixed-seed samples at tt, divider tap included", ("comparator_offset_sigma",)),
    Line("Comparator decision time", "strobe to FIRE, 1 mV overdrive", ("comparator_decision",)),
    Line("Wrong decisions at low VO", "VO 0.72 to 1.18 V, VO/2 below VREF", ("comparator_low_supply",)),
    Line("Wrong decisions at high VO", "VO 1.26 V", ("comparator_high_decision",)),
    Line("Divider lag", "40 mV step of VO in 1 ns", ("divider_lag",)),
)

CONTROLLER = (
    Line("Flip-flop reset", "kit's flip-flop at 0.70 V and the corner's VBAT", ("dff_reset",)),
    Line("Slot slack", "longest register path at the corner's VBAT", ("logic_path_slot",)),
    Line("Bench failures", "controller RTL around the pump model", ("ctrl_bench",)),
    Line("Unknown outputs after reset", "Icarus", ("ctrl_reset",)),
    Line("Routing violations", "stock OpenROAD flow", ("ctrl_route",)),
    Line("Setup slack, slow corner", "5% derate", ("ctrl_setup_slow",)),
    Line("Hold slack, slow corner", "5% derate", ("ctrl_hold_slow",)),
    Line("Setup slack, fast corner", "5% derate", ("ctrl_setup_fast",)),
    Line("Hold slack, fast corner", "5% derate", ("ctrl_hold_fast",)),
)

# rows that repeat another row at tt, or check the set-up of the runs rather than the pump
LEFT_OUT = ("function_typical_low", "function_typical_high", "device_limits_live",
            "ctrl_smoke_reset", "ctrl_smoke_ring", "ctrl_smoke_strobe")

STATUS = re.compile(r"^(met|missed)(?: on the [a-z ]+?)?( \(stretch\))?$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{what}: '{text}' is not a finite number")
    return value


def figure_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def read_configuration(path):
    """Spec rows by name, the included file's first, and the corners."""
    try:
        with open(path, "rb") as stream:
            own = tomllib.load(stream)
        included = {}
        if "include" in own:
            with open(ROOT / own["include"], "rb") as stream:
                included = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise InputError(f"configuration: {problem}") from None
    specs = {}
    for spec in included.get("spec", []) + own.get("spec", []):
        if spec["name"] in specs:
            raise InputError(f"configuration: row {spec['name']} is given twice")
        specs[spec["name"]] = spec
    return specs, included.get("corner", []) + own.get("corner", [])


def read_table(path, specs):
    """signoff's spec/table.md: state, status text and worst figure of every row, by name."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 3 or lines[0] != header or not re.fullmatch(r"\|(---\|)+", lines[1]):
        raise InputError(f"{path}: not a signoff spec table")
    by_key = {(spec.get("about", name), limit_text(spec)): name for name, spec in specs.items()}
    if len(by_key) != len(specs):
        raise InputError("configuration: two rows share their text and limit, so the table cannot tell them apart")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or not line.endswith("|") or len(cells) != 8:
            raise InputError(f"{path}: unreadable line: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        name = by_key.get((about, limit))
        if name is None:
            raise InputError(f"{path}: no row of the configuration is '{about}' with limit '{limit}'")
        if name in table:
            raise InputError(f"{path}: row {name} is listed twice")
        if status == "not measured":
            table[name] = {"state": "not measured", "stretch": False}
            continue
        match = STATUS.match(status)
        if not match:
            raise InputError(f"{path}: unknown status '{status}' of row {name}")
        table[name] = {"state": match.group(1), "stretch": bool(match.group(2)),
                       "worst": number(worst, f"{path}: worst of {name}"), "where": where, "unit": unit}
    if missing := [name for name in specs if name not in table]:
        raise InputError(f"{path}: no line for rows {', '.join(missing)}")
    return table


def read_values(path):
    """signoff's spec/values.csv as lists of (where, value, unit) by row name."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for index, row in enumerate(rows[1:], start=2):
        if len(row) != 5:
            raise InputError(f"{path}: line {index} has {len(row)} fields, not 5")
        name, where, value, unit, _ = row
        values.setdefault(name, []).append((where, number(value, f"{path}: line {index}"), unit))
    return values


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def worst(spec, points):
    """The (where, value) closest to the row's limit; the first of equal ones."""
    if not points:
        raise InputError(f"row {spec['name']} has no value")

    def margin(point):
        value = point[1]
        margins = []
        if "min" in spec:
            margins.append(value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - value)
        if not margins:
            raise InputError(f"row {spec['name']} has no limit")
        return min(margins)

    return min(points, key=margin)


def same_figure(left, right):
    return math.isclose(left, right, rel_tol=1e-3, abs_tol=1e-9)


def check_run(specs, table, values):
    """Match values.csv to table.md, so that a mixed-up or truncated pair of files is caught."""
    for name, spec in specs.items():
        row = table[name]
        if row["state"] == "not measured":
            continue
        points = [(where, value) for where, value, _ in values.get(name, [])]
        if not points:
            raise InputError(f"values.csv has no value of row {name}, which table.md gives as measured")
        for where, value, unit in values[name]:
            if unit != spec.get("unit", ""):
                raise InputError(f"values.csv gives row {name} in '{unit}', the configuration in '{spec.get('unit', '')}'")
        where, value = worst(spec, points)
        if not same_figure(value, row["worst"]):
            raise InputError(f"row {name}: values.csv gives a worst of {value}, table.md {row['worst']}")
        # equal figures may be listed in either order
        if row["where"] not in [point for point, other in points if other == value]:
            raise InputError(f"row {name}: values.csv has its worst at {where}, table.md at {row['where']}")


def line_figures(line, specs, table, values):
    """Least, typical (tt), greatest, limit, status and view of one line of a characteristics table."""
    names = line.rows
    for name in names:
        if name not in specs:
            raise InputError(f"the datasheet lists row {name}, which the configuration does not have")
    first = specs[names[0]]
    bench = first["figure"].split(".")[0]
    if bench not in BENCH_VIEWS:
        raise InputError(f"bench {bench} of row {names[0]} has no view (model, schematic or extracted) in the datasheet")
    units = {specs[name].get("unit", "") for name in names}
    if len(units) != 1:
        raise InputError(f"rows {', '.join(names)} have different units")

    lows = [specs[name]["min"] for name in names if "min" in specs[name]]
    highs = [specs[name]["max"] for name in names if "max" in specs[name]]
    if lows and highs:
        limit = f"{max(lows):g} to {min(highs):g}"
    elif lows:
        limit = f"at least {max(lows):g}"
    elif highs:
        limit = f"at most {min(highs):g}"
    else:
        raise InputError(f"row {names[0]} has no limit")
    if any(specs[name].get("stretch") for name in names):
        limit += " (stretch)"

    states = [table[name]["state"] for name in names]
    result = {"parameter": line.parameter, "conditions": line.conditions, "limit": limit,
              "unit": units.pop(), "view": BENCH_VIEWS[bench], "least": "", "typical": "", "greatest": ""}
    if "not measured" in states:
        result["status"] = "not measured"
        return result
    result["status"] = "missed" if "missed" in states else "met"

    points = {}
    for name in names:
        for where, value, _ in values[name]:
            points.setdefault(where, value)
    numbers = list(points.values())
    typical = [value for where, value in points.items() if corner_of(where) == "tt"]
    result["least"] = figure_text(min(numbers))
    result["greatest"] = figure_text(max(numbers))
    if typical:
        low, high = min(typical), max(typical)
        result["typical"] = figure_text(low) if low == high else f"{figure_text(low)} to {figure_text(high)}"
    return result


def other_lines(specs):
    """A line for each row that no table above places, so that a new row is never dropped unseen."""
    shown = {name for group in (WHOLE_PUMP, BLOCKS, CONTROLLER) for line in group for name in line.rows}
    return tuple(Line(spec.get("about", name), "", (name,)) for name, spec in specs.items()
                 if name not in shown and name not in LEFT_OUT)


def other_rows_text(specs, table, values):
    lines = other_lines(specs)
    if not lines:
        return ""
    return "Other rows\n~~~~~~~~~~\n\n" + characteristics_table(lines, specs, table, values)


# model sweep

def read_csv(path, header):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [cell.strip() for cell in rows[0]] != list(header):
        raise InputError(f"{path}: the header is not {','.join(header)}")
    if len(rows) < 2:
        raise InputError(f"{path} holds no data")
    data = []
    for index, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise InputError(f"{path}: line {index} has {len(row)} fields, not {len(header)}")
        data.append([number(cell.strip(), f"{path}: line {index}") for cell in row])
    return data


def ramp_summary(rows, path="ramp.csv"):
    """Mean VO range, largest ripple and code range over the VBAT ramp (time_us, vcell_v, vo_mean_v, ripple_mv, code)."""
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise InputError(f"{path}: time does not rise from line to line")
    vbat = [row[1] for row in rows]
    if min(vbat) > RAMP_VBAT[0] + 0.005 or max(vbat) < RAMP_VBAT[1] - 0.005:
        raise InputError(f"{path}: the ramp covers {min(vbat):.3f} to {max(vbat):.3f} V, not 0.72 to 0.86 V")
    return {"vo_least": min(row[2] for row in rows), "vo_greatest": max(row[2] for row in rows),
            "ripple_greatest": max(row[3] for row in rows),
            "code_least": min(row[4] for row in rows), "code_greatest": max(row[4] for row in rows)}


def efficiency_summary(rows, path="efficiency.csv"):
    """For each VBAT: efficiency at 200 uA and at the lightest load, largest ripple and mean VO range."""
    summary = {}
    for vbat in RAMP_VBAT:
        points = sorted((row for row in rows if math.isclose(row[0], vbat, abs_tol=1e-4)), key=lambda row: row[1])
        if not points:
            raise InputError(f"{path}: no line at VBAT {vbat} V")
        loads = [row[1] for row in points]
        if len(set(loads)) != len(loads):
            raise InputError(f"{path}: a load is given twice at VBAT {vbat} V")
        full = [row for row in points if math.isclose(row[1], 200.0)]
        if not full:
            raise InputError(f"{path}: no line at 200 uA and VBAT {vbat} V")
        summary[vbat] = {"full": full[0][4], "light_load": points[0][1], "light": points[0][4],
                         "ripple_greatest": max(row[3] for row in points),
                         "vo_least": min(row[2] for row in points), "vo_greatest": max(row[2] for row in points)}
    return summary


def settling_summary(rows, path="settling.csv"):
    """For each point: the code band over the last quarter, the time from which the code stays in it,
    and the time from which VO stays inside the window (vcell_v, iload_ua, time_us, code, vo_v)."""
    summary = {}
    for vbat, load in SETTLING_POINTS:
        points = [row for row in rows if math.isclose(row[0], vbat, abs_tol=1e-4) and math.isclose(row[1], load)]
        if len(points) < 8:
            raise InputError(f"{path}: too few lines at VBAT {vbat} V and {load:g} uA")
        times = [row[2] for row in points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise InputError(f"{path}: time does not rise at VBAT {vbat} V and {load:g} uA")
        tail = [row for row in points if row[2] >= times[0] + 0.75 * (times[-1] - times[0])]
        band = (min(row[3] for row in tail), max(row[3] for row in tail))
        summary[(vbat, load)] = {
            "band": band,
            "code_time": settle_time(points, lambda row: band[0] <= row[3] <= band[1]),
            "vo_time": settle_time(points, lambda row: WINDOW[0] <= row[4] <= WINDOW[1]),
            "end": times[-1]}
    return summary


def settle_time(points, inside):
    """Time of the first point from which every later point is inside; None if the last one is not."""
    time = None
    for row in points:
        if not inside(row):
            time = None
        elif time is None:
            time = row[2]
    return time


def read_parameters(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [cell.strip() for cell in rows[0]] != ["name", "value", "unit"]:
        raise InputError(f"{path}: the header is not name,value,unit")
    parameters = {}
    for index, row in enumerate(rows[1:], start=2):
        if len(row) != 3 or not row[0].strip():
            raise InputError(f"{path}: line {index} is not name,value,unit")
        parameters[row[0].strip()] = (number(row[1].strip(), f"{path}: line {index}"), row[2].strip())
    if not parameters:
        raise InputError(f"{path} holds no parameter")
    return parameters


def read_waveform(path):
    """ngspice wrdata of v(vo) and v(vbat): time, VO, time, VBAT on each line."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    times, vo, vbat = [], [], []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 4:
            raise InputError(f"{path}: line {index} has {len(fields)} columns, not 4")
        time, out, time_again, supply = (number(field, f"{path}: line {index}") for field in fields)
        if time != time_again or (times and time <= times[-1]):
            raise InputError(f"{path}: line {index} breaks the time axis")
        times.append(time)
        vo.append(out)
        vbat.append(supply)
    if len(times) < 100 or times[-1] < 6.9e-6:
        raise InputError(f"{path}: the waveform ends at {times[-1] if times else 0:g} s, before the run's 7 us")
    return times, vo, vbat


# capacitors and area

SIZE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)(u|um|)$")


def metres(text, what):
    match = SIZE.match(text)
    if not match:
        raise InputError(f"{what}: unreadable size '{text}'")
    value = float(match.group(1))
    return value * 1e-6 if match.group(2) else value


def schematic_mim(text, what):
    """Area in um2 of the cap_cmim instances of one xschem schematic."""
    area = 0.0
    for line in text.splitlines():
        if not line.startswith("C {") or "cap_cmim.sym}" not in line:
            continue
        fields = dict(re.findall(r"(\w+)=([^\s}]+)", line))
        if "w" not in fields or "l" not in fields:
            raise InputError(f"{what}: a cap_cmim without w and l: {line}")
        count = int(fields.get("m", "1"))
        area += count * metres(fields["w"], what) * metres(fields["l"], what) * 1e12
    return area


def netlist_mim(text, what):
    """Area in um2 of the cap_cmim instances of a SPICE netlist."""
    area = 0.0
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) < 2 or not tokens[0].lower().startswith("x") or "cap_cmim" not in tokens:
            continue
        fields = dict(token.split("=", 1) for token in tokens if "=" in token)
        if "w" not in fields or "l" not in fields:
            raise InputError(f"{what}: a cap_cmim without w and l: {line}")
        count = int(fields.get("m", "1"))
        area += count * metres(fields["w"], what) * metres(fields["l"], what) * 1e12
    return area


def instance_counts(text, top):
    """How many times each subcircuit is placed under top, through the levels that text defines."""
    children = {}
    current = None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            current = tokens[1]
            children[current] = []
        elif tokens[0].lower() == ".ends":
            current = None
        elif current and tokens[0].lower().startswith("x"):
            names = [token for token in tokens[1:] if "=" not in token]
            children[current].append(names[-1])
    if top not in children:
        raise InputError(f"no subcircuit {top}")
    counts = {}

    def walk(name, times):
        for child in children.get(name, []):
            counts[child] = counts.get(child, 0) + times
            walk(child, times)

    walk(top, 1)
    return counts


def cell_size(log_text):
    """Width and height in um from the 'pumpcell x0 y0 x1 y1' line that layout/pumpcell.tcl prints."""
    boxes = re.findall(r"^pumpcell (\S+) (\S+) (\S+) (\S+)$", log_text, re.M)
    if len(boxes) != 1:
        raise InputError("the layout log does not give the pump cell's box")
    x0, y0, x1, y1 = (number(value, "pump cell box") for value in boxes[0])
    if x1 <= x0 or y1 <= y0:
        raise InputError("the pump cell's box is empty")
    return x1 - x0, y1 - y0


def mim_areas(root, build):
    leaves = {path.stem: schematic_mim(path.read_text(), str(path)) for path in sorted((root / "xschem").glob("*.sch"))}
    if not leaves:
        raise InputError("no schematic in xschem/")
    hierarchy = "\n".join((root / "spice" / name).read_text() for name in ("cahrex.sp", "pumpslice.sp"))
    counts = instance_counts(hierarchy, "cahrex")
    extracted = build / "extracted" / "pumpcell.spice"
    if not extracted.is_file():
        raise InputError(f"{extracted} is missing (make extract)")
    drawn = {"pumpcell": netlist_mim(extracted.read_text(), str(extracted))}
    if drawn["pumpcell"] == 0:
        raise InputError(f"{extracted} holds no MIM")
    blocks = []
    for name, area in leaves.items():
        if name not in counts:
            raise InputError(f"cell {name} of xschem/ is not placed in cahrex")
        blocks.append({"cell": name, "count": counts[name], "schematic": area, "drawn": drawn.get(name)})
    bench = (root / "benches" / "pump_bench.inc").read_text()
    load = netlist_mim(bench, "benches/pump_bench.inc")
    if load == 0:
        raise InputError("benches/pump_bench.inc holds no MIM load")
    return blocks, load


# tables

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell)
            # a cell of one punctuation mark (%) would read as a section line
            if len(text) == 1 and not text.isalnum():
                text = "\\" + text
            lines.append(("   * -" if index == 0 else "     -") + (f" {text}" if text else ""))
    return "\n".join(lines)


def characteristics_table(group, specs, table, values):
    rows = []
    for line in group:
        figures = line_figures(line, specs, table, values)
        rows.append([figures[key] for key in ("parameter", "conditions", "least", "typical", "greatest",
                                               "limit", "unit", "view", "status")])
    return list_table(["Parameter", "Conditions", "Least", "Typical", "Greatest", "Limit", "Unit", "View",
                       "Status"], rows, widths=(18, 26, 8, 10, 8, 10, 6, 8, 8))


def corners_table(corners):
    rows = []
    for corner in corners:
        passives = "nominal" if "res" not in corner else f"{corner['res']} (resistors, capacitors, HBTs)"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return list_table(["Corner", "Transistors", "VBAT", "Temperature", "Passives"], rows)


def not_measured_text(specs, table):
    names = [name for name in specs if name not in LEFT_OUT and table[name]["state"] == "not measured"]
    if not names:
        return "Every row of the tables above was measured in this run."
    return ("The rows " + ", ".join(f"``{name}``" for name in names) +
            " gave no figure in this run. Their parts were not built, or a run of theirs stopped, and they "
            "are listed as open items.")


def span(low, high, digits):
    return f"{low:.{digits}f}" if f"{low:.{digits}f}" == f"{high:.{digits}f}" else f"{low:.{digits}f} to {high:.{digits}f}"


def area_text(value):
    return f"{value:,.0f} um2 ({value / 1e6:.3f} mm2)"


# plots

def draw(plots, startup, sweep):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4, "lines.linewidth": 1.0})
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}

    # a palette of 128 colours keeps each plot well under its full-colour size
    def save(figure, name):
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=100)
        pyplot.close(figure)
        Image.open(buffer).convert("RGB").quantize(colors=128).save(plots / name, optimize=True)

    # start-up
    figure, axes = pyplot.subplots(figsize=(5.5, 3.0))
    axes.axhspan(*WINDOW, color="0.9", label="1.15 to 1.25 V")
    for corner, (times, vo, vbat) in startup.items():
        axes.plot([t * 1e6 for t in times], vo, color=colours[corner], label=f"VO, {corner}")
    times, _, vbat = next(iter(startup.values()))
    axes.plot([t * 1e6 for t in times], vbat, color="0.4", linestyle=":", label="VBAT")
    axes.axvline(1.1, color="0.5", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("start-up, extracted", fontsize=8)
    axes.legend(loc="lower right", fontsize=7)
    save(figure, PLOTS[0])

    # vbat ramp
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(5.5, 4.6))
    for corner in CORNERS:
        rows = sweep[corner]["ramp"]
        vbat = [row[1] for row in rows]
        top.plot(vbat, [row[2] for row in rows], color=colours[corner], label=corner)
        middle.plot(vbat, [row[3] for row in rows], color=colours[corner])
        bottom.step(vbat, [row[4] for row in rows], color=colours[corner], where="post")
    top.set_ylabel("mean VO (V)")
    middle.set_ylabel("ripple (mV)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("VBAT (V)")
    top.set_title("VBAT ramp at 200 uA, model", fontsize=8)
    top.legend(fontsize=7)
    save(figure, PLOTS[1])

    # efficiency
    figure, axes = pyplot.subplots(figsize=(5.5, 3.0))
    for corner in CORNERS:
        rows = sweep[corner]["efficiency"]
        for vbat, style in zip(RAMP_VBAT, ("-", "--")):
            points = sorted((row for row in rows if math.isclose(row[0], vbat, abs_tol=1e-4)), key=lambda row: row[1])
            axes.plot([row[1] for row in points], [row[4] for row in points], style, marker=".",
                      color=colours[corner], label=f"{corner}, {vbat:g} V")
    axes.set_xlabel("IO (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("efficiency against load, model", fontsize=8)
    axes.legend(fontsize=7, ncol=3)
    save(figure, PLOTS[2])

    # code settling
    figure, grid = pyplot.subplots(2, 2, sharex=True, sharey=True, figsize=(5.5, 4.0))
    for axes, (vbat, load) in zip(grid.flat, SETTLING_POINTS):
        for corner in CORNERS:
            points = [row for row in sweep[corner]["settling"]
                      if math.isclose(row[0], vbat, abs_tol=1e-4) and math.isclose(row[1], load)]
            axes.step([row[2] for row in points], [row[3] for row in points], where="post",
                      color=colours[corner], label=corner)
        axes.set_title(f"{vbat:g} V, {load:g} uA, model", fontsize=8)
    for axes in grid[1]:
        axes.set_xlabel("time (us)")
    for axes in grid[:, 0]:
        axes.set_ylabel("code")
    grid[0][0].legend(fontsize=7)
    save(figure, PLOTS[3])


# assembly

def sweep_tables(sweep):
    ramp = []
    efficiency = []
    settling = []
    for corner in CORNERS:
        summary = sweep[corner]["ramp_summary"]
        ramp.append([corner, span(summary["vo_least"], summary["vo_greatest"], 3),
                     f"{summary['ripple_greatest']:.1f}", span(summary["code_least"], summary["code_greatest"], 0)])
        for vbat, point in sweep[corner]["efficiency_summary"].items():
            efficiency.append([corner, f"{vbat:g}", f"{point['full']:.1f}",
                               f"{point['light']:.1f} at {point['light_load']:g} uA",
                               span(point["vo_least"], point["vo_greatest"], 3), f"{point['ripple_greatest']:.1f}"])
        for (vbat, load), point in sweep[corner]["settling_summary"].items():
            vo_time = "not inside at the end" if point["vo_time"] is None else f"{point['vo_time']:.2f}"
            settling.append([corner, f"{vbat:g}", f"{load:g}", span(*point["band"], 0), f"{point['code_time']:.2f}", vo_time])
    return (list_table(["Corner", "Mean VO (V)", "Greatest ripple (mV)", "Code"], ramp),
            list_table(["Corner", "VBAT (V)", "Efficiency at 200 uA (%)", "At the lightest load (%)",
                        "Mean VO (V)", "Greatest ripple (mV)"], efficiency),
            list_table(["Corner", "VBAT (V)", "IO (uA)", "Settled code", "Code settled from (us)",
                        "VO inside 1.15 to 1.25 V from (us)"], settling))


def parameters_table(sweep):
    names = list(sweep["tt"]["parameters"])
    for corner in CORNERS:
        if list(sweep[corner]["parameters"]) != names:
            raise InputError(f"parameters.csv of {corner} does not name the same parameters as that of tt")
    rows = []
    for name in names:
        units = {sweep[corner]["parameters"][name][1] for corner in CORNERS}
        if len(units) != 1:
            raise InputError(f"parameter {name} has different units at different corners")
        rows.append([f"``{name}``", units.pop()] + [figure_text(sweep[corner]["parameters"][name][0]) for corner in CORNERS])
    return list_table(["Parameter", "Unit"] + list(CORNERS), rows)


def mim_table(blocks):
    """The MIM table, largest first, and the pump's total in um2; a drawn cell counts as drawn."""
    def each(block):
        return block["drawn"] if block["drawn"] is not None else block["schematic"]

    rows = []
    total = 0.0
    for block in sorted(blocks, key=lambda block: block["count"] * each(block), reverse=True):
        if each(block) == 0:
            continue
        total += block["count"] * each(block)
        drawn = "" if block["drawn"] is None else f"{block['drawn']:,.0f}"
        rows.append([block["cell"], block["count"], f"{block['schematic']:,.0f}", drawn,
                     f"{block['count'] * each(block):,.0f}"])
    rows.append(["total", "", "", "", f"{total:,.0f}"])
    header = ["Cell", "Instances", "MIM each, schematic (um2)", "MIM each, drawn (um2)", "MIM in the pump (um2)"]
    return list_table(header, rows), total


def fill(template, fields):
    unknown = sorted(set(re.findall(r"@([a-z_0-9:]+)@", template)) - set(fields))
    if unknown:
        raise InputError(f"the template asks for {', '.join(unknown)}, which the generator does not make")
    text = re.sub(r"@([a-z_0-9:]+)@", lambda match: fields[match.group(1)], template)
    return re.sub(r"\n{3,}", "\n\n", text)


def build_fields(arguments, specs, corners, table, values, sweep):
    fields = {"run": arguments.run, "model_run": arguments.model_run,
              "corners": corners_table(corners),
              "whole_pump": characteristics_table(WHOLE_PUMP, specs, table, values),
              "blocks": characteristics_table(BLOCKS, specs, table, values),
              "controller": characteristics_table(CONTROLLER, specs, table, values),
              "other_rows": other_rows_text(specs, table, values),
              "not_measured": not_measured_text(specs, table)}
    for name, spec in specs.items():
        if table[name]["state"] != "not measured":
            unit = spec.get("unit", "")
            fields[f"worst:{name}"] = figure_text(table[name]["worst"]) + (f" {unit}" if unit else "")

    fields["ramp"], fields["efficiency"], fields["settling"] = sweep_tables(sweep)
    fields["parameters"] = parameters_table(sweep)

    blocks, load = mim_areas(ROOT, arguments.build)
    fields["mim"], total = mim_table(blocks)
    fields["mim_total"] = area_text(total)
    fields["mim_ratio"] = f"{total / MIM_CHIP_UM2:.1f}"
    fields["load_mim"] = area_text(load)
    log = arguments.build / "layout" / "magic.log"
    if not log.is_file():
        raise InputError(f"{log} is missing (make layout)")
    width, height = cell_size(log.read_text())
    count = next(block["count"] for block in blocks if block["cell"] == "pumpcell")
    decap = next(block for block in blocks if block["cell"] == "decap")
    fields["pumpcell_size"] = f"{width:.1f} um by {height:.1f} um"
    fields["pumpcells_area"] = area_text(count * width * height)
    fields["decap_area"] = area_text(decap["count"] * decap["schematic"])
    return fields


def read_sweep(folder):
    sweep = {}
    for corner in CORNERS:
        base = folder / corner
        ramp = read_csv(base / "ramp.csv", ("time_us", "vcell_v", "vo_mean_v", "ripple_mv", "code"))
        efficiency = read_csv(base / "efficiency.csv", ("vcell_v", "iload_ua", "vo_mean_v", "ripple_mv", "efficiency_pct"))
        settling = read_csv(base / "settling.csv", ("vcell_v", "iload_ua", "time_us", "code", "vo_v"))
        sweep[corner] = {"ramp": ramp, "efficiency": efficiency, "settling": settling,
                         "ramp_summary": ramp_summary(ramp, base / "ramp.csv"),
                         "efficiency_summary": efficiency_summary(efficiency, base / "efficiency.csv"),
                         "settling_summary": settling_summary(settling, base / "settling.csv"),
                         "parameters": read_parameters(base / "parameters.csv")}
    return sweep


def read_startup(spec_folder, values):
    points = values.get("startup_settle")
    if not points:
        raise InputError("values.csv has no startup_settle, so the start-up runs cannot be found")
    startup = {}
    for where, _, _ in points:
        corner = corner_of(where)
        folder = spec_folder / "startup" / re.sub(r"[ =]", "_", where)
        startup[corner] = read_waveform(folder / "startup_vo.txt")
    if sorted(startup) != sorted(CORNERS):
        raise InputError(f"start-up runs at {', '.join(sorted(startup))}, not at tt, ss and ff")
    return {corner: startup[corner] for corner in CORNERS}


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst and its plots from the sign-off run and the model sweep.")
    parser.add_argument("--run", required=True, help="the run that made the sign-off figures")
    parser.add_argument("--model-run", required=True, help="the run that made the model sweep")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--spec", type=Path, help="signoff's spec folder (default: BUILD/signoff/cahrex/spec)")
    parser.add_argument("--sweep", type=Path, help="the model sweep (default: BUILD/model-sweep)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    if not arguments.run.strip() or not arguments.model_run.strip():
        sys.exit("datasheet: the runs that made the sign-off figures and the model sweep must be named")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        sys.exit(f"datasheet: {sys.executable} has no matplotlib (apt-get install python3-matplotlib)")
    spec_folder = arguments.spec or arguments.build / "signoff" / "cahrex" / "spec"
    sweep_folder = arguments.sweep or arguments.build / "model-sweep"

    try:
        specs, corners = read_configuration(ROOT / "signoff" / "cahrex.toml")
        table = read_table(spec_folder / "table.md", specs)
        values = read_values(spec_folder / "values.csv")
        check_run(specs, table, values)
        startup = read_startup(spec_folder, values)
        sweep = read_sweep(sweep_folder)
        fields = build_fields(arguments, specs, corners, table, values, sweep)
        template = (ROOT / "doc" / "datasheet.rst.in").read_text()
        text = fill(template, fields)
        if not (arguments.out / "pumpcell_layout.png").is_file():
            raise InputError(f"{arguments.out / 'pumpcell_layout.png'} is missing (make plot)")
    except InputError as problem:
        sys.exit(f"datasheet: {problem}")

    # everything is drawn in a scratch folder first, so a failure leaves the old datasheet whole
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        draw(scratch, startup, sweep)
        first = (".. generated by doc/datasheet.py (make datasheet) from the " + arguments.run +
                 "; edit doc/datasheet.rst.in or the generator, not this file\n\n")
        (scratch / "datasheet.rst").write_text(first + text)
        for name in PLOTS + ("datasheet.rst",):
            shutil.copyfile(scratch / name, arguments.out / name)
    print(f"datasheet: wrote {arguments.out / 'datasheet.rst'}")
    for name in PLOTS:
        print(f"datasheet: wrote {arguments.out / name}, {(arguments.out / name).stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
