#!/usr/bin/env python3
"""Terminal-pair voltages of every sg13_lv transistor at the accepted time points of one transient.

The kit's own check prints a warning at every evaluation of a device, so its count also holds the
solver's Newton iterates, which are no state of the circuit (design notes, Device limits at the accepted
time points). This check takes the node voltages that ngspice kept at its accepted time points and forms
the same six pairs as the kit's PSP card, on the card's own inner nodes where the device has them:

    Vgs = V(GP) - V(SI)    Vgd = V(GP) - V(DI)    Vds = V(DI) - V(SI)
    Vgb = V(GP) - V(BP)    Vsb = V(SI) - V(BP)    Vdb = V(DI) - V(BP)

The deck writes the expanded netlist (listing e > soa_listing.txt) before its transient and every vector
(save all, write soa.raw) right after it. The limits are read from the kit's sg13_lv cards. The raw
file of a whole-pump run holds 1 to 2 GB, so it is removed once it has been read; the highest pairs
stay in soa_worst.txt.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

PAIRS = ("gs", "gd", "ds", "gb", "sb", "db")
CARDS = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
# one expanded instance of the kit's sg13_lv_nmos or sg13_lv_pmos: drain, gate, source, bulk, model
DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+:sg13g2_lv_[np]mos_psp(?:\s|$)")
ROWS = 4096


def limits(cards):
    """The lowest of each terminal-pair limit over the kit's sg13_lv cards, in volts."""
    text = cards.read_text()
    found = {}
    for pair in PAIRS:
        values = [float(v) for v in re.findall(rf"\bV{pair}_MAX\s*=\s*([-+.\deE]+)", text, re.I)]
        if not values:
            raise ValueError(f"{cards} gives no V{pair.upper()}_MAX")
        found[pair] = min(values)
    return found


def devices(listing):
    """(name, drain, gate, source, bulk) of every sg13_lv transistor in ngspice's expanded listing."""
    out = []
    for line in listing.split("\n"):
        start = re.match(r"^\s*\d+\s*:\s*(\S)", line)
        if "sg13g2_lv_" not in line or not start or start.group(1) in "*.":
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"unreadable device line: {line[:160]}")
        out.append(match.groups()[:5])
    if not out:
        raise ValueError("the listing holds no sg13_lv transistor")
    return out


def raw_header(path):
    """Names, number of points and the data's offset of an ngspice binary raw file of real vectors."""
    with open(path, "rb") as raw:
        head = raw.read(1 << 24)
    mark = head.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path} is no binary raw file")
    text = head[:mark].decode(errors="replace")
    if not re.search(r"^Flags:\s*real", text, re.M):
        raise ValueError(f"{path} does not hold real vectors")
    count = re.search(r"^No\. Variables:\s*(\d+)", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", text, re.M)
    if not count or not points or "Variables:\n" not in text:
        raise ValueError(f"{path} has no readable header")
    names = [line.split()[1].lower() for line in text.split("Variables:\n", 1)[1].strip().split("\n")]
    if len(names) != int(count.group(1)) or names[0] != "time":
        raise ValueError(f"{path} lists {len(names)} vectors against {count.group(1)}")
    return names, int(points.group(1)), mark + len(b"Binary:\n")


def check(listing, raw, cards):
    """Points above the limits (device, pair and time point each counted), the highest pair voltage and the worst devices."""
    limit = limits(cards)
    names, points, offset = raw_header(raw)
    if points < 2:
        raise ValueError(f"{raw} holds {points} points")
    size = os.path.getsize(raw)
    if size < offset + 8 * points * len(names):
        raise ValueError(f"{raw} is cut short: {size} bytes for {points} points of {len(names)} vectors")
    column = {name[2:-1] if name.startswith("v(") else name: n for n, name in enumerate(names)}
    ground = len(names)

    def node(name):
        if name == "0":
            return ground
        if name.lower() not in column:
            raise ValueError(f"node {name} was not kept in {raw}")
        return column[name.lower()]

    table = devices(listing)
    left, right, bound = [], [], []
    for name, d, g, s, b in table:
        def inner(pin, outer):
            own = column.get(f"{name}#{pin}".lower())
            return node(outer) if own is None else own

        di, gp, si, bp = inner("di", d), inner("gp", g), inner("si", s), inner("bp", b)
        for pair, (a, c) in zip(PAIRS, ((gp, si), (gp, di), (di, si), (gp, bp), (si, bp), (di, bp))):
            left.append(a)
            right.append(c)
            bound.append(limit[pair])
    left, right, bound = np.array(left), np.array(right), np.array(bound)

    data = np.memmap(raw, dtype=np.float64, mode="r", offset=offset, shape=(points, len(names)))
    over = np.zeros(len(left), dtype=np.int64)
    peak = np.zeros(len(left))
    for start in range(0, points, ROWS):
        block = np.asarray(data[start:start + ROWS])
        if not np.all(np.isfinite(block)):
            raise ValueError(f"{raw} holds a value that is not finite near point {start}")
        block = np.hstack([block, np.zeros((len(block), 1))])
        volts = np.abs(block[:, left] - block[:, right])
        over += np.sum(volts > bound, axis=0)
        peak = np.maximum(peak, volts.max(axis=0))
    worst = sorted(((peak[k], table[k // 6][0], PAIRS[k % 6], over[k]) for k in range(len(left))), reverse=True)
    return int(over.sum()), float(peak.max()), len(table), worst[:20]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("soa_accepted: SIGNOFF_DIR is not set")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("soa_accepted: PDK_ROOT is not set")
    folder = Path(folder)
    listing, raw = folder / "soa_listing.txt", folder / "soa.raw"
    cards = Path(os.environ["PDK_ROOT"]) / CARDS
    for path in (listing, raw, cards):
        if not path.is_file() or path.stat().st_size == 0:
            sys.exit(f"soa_accepted: {path} is missing or empty")
    try:
        over, peak, count, worst = check(listing.read_text(errors="replace"), raw, cards)
    except ValueError as problem:
        sys.exit(f"soa_accepted: {problem}")
    raw.unlink()
    with open(folder / "soa_worst.txt", "w") as out:
        out.write(f"# highest terminal-pair voltages at the accepted time points, {count} sg13_lv transistors\n")
        for volts, name, pair, points in worst:
            out.write(f"{volts:.4f} V  V{pair}  {name}  {points} points above the limit\n")
    print(f"soa_devices = {count}")
    print(f"soa_overs = {over}")
    print(f"soa_peak = {peak:.4f}")


if __name__ == "__main__":
    main()
