#!/usr/bin/env python3
# ==========================================================================
# wiring_caps.py: extracted wiring capacitance on a drawn cell's port nets
# ==========================================================================
"""Sums every capacitor of an extracted netlist that touches a net (to ground and to other
nets) and prints `wire_<net>_ff = <total>` for the cell's tank and tail nets, with the nets it
couples to most. Given the cell's extraction by cell too (check_layout.tcl's CELL_hier.spice),
it also prints the part in the top cell, `drawn_<net>_ff`: the wiring that the layout script
draws, as against the capacitance inside the kit's device cells (their own strips, plates and
fringes, which the generators fix)."""
import re
import sys
from collections import defaultdict
from pathlib import Path

NETS = {"sqc_qvco_core": ["ip", "in", "qp", "qn", "cm1", "cm2", "cm3", "cm4"],
        "sqc_tail_bank": ["a", "b"]}
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def farads_to_ff(text):
    m = re.fullmatch(r"(-?[0-9.]+(?:[eE][+-]?[0-9]+)?)([afpn]?)", text.strip().lower())
    if not m:
        sys.exit(f"wiring_caps: cannot read the value {text!r}")
    num, unit = float(m.group(1)), m.group(2)
    return num * SCALE[unit] if unit else num * 1e15


def caps(path, only=None):
    """{net: {other net: fF}} over the capacitors of the netlist; with `only`, those inside that
    .subckt alone."""
    pairs = defaultdict(lambda: defaultdict(float))
    inside = only is None
    for line in open(path):
        tok = line.split()
        if not tok:
            continue
        if only is not None and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == only
            continue
        if not inside or line[:1] not in "Cc":
            continue
        name, a, b, value = tok[:4]
        c = farads_to_ff(value)
        pairs[a][b] += c
        pairs[b][a] += c
    return pairs


def main(path, hier=None):
    cell = Path(path).stem
    nets = NETS.get(cell)
    if nets is None:
        sys.exit(f"wiring_caps: no nets named for the cell {cell}")
    flat = caps(path)
    top = caps(hier, only=cell) if hier else None
    for net in nets:
        if net not in flat:
            sys.exit(f"wiring_caps: no capacitance on {net} in {path}")
        big = sorted(flat[net].items(), key=lambda kv: -kv[1])[:4]
        line = f"wire_{net}_ff = {sum(flat[net].values()):.2f}"
        if top is not None:
            line += f"   drawn_{net}_ff = {sum(top[net].values()):.2f}"
        print(line + f"   # largest: {', '.join(f'{o} {c:.1f}' for o, c in big)}")


if __name__ == "__main__":
    main(*(sys.argv[1:] if len(sys.argv) > 1 else ["build/extracted/sqc_qvco_core.spice"]))
