#!/usr/bin/env python3
# ==========================================================================
# wiring_caps.py: extracted wiring capacitance on a drawn cell's port nets
# ==========================================================================
"""Sums every capacitor of an extracted netlist that touches a net (to ground and to other
nets) and prints `wire_<net>_ff = <total>` for the cell's tank and tail nets, with the nets it
couples to most. Given the cell's extraction by cell too (check_layout.tcl's CELL_hier.spice),
it also prints the part in the top cell, `drawn_<net>_ff`: the wiring that the layout script
draws, as against the capacitance inside the kit's device cells (their own strips, plates and
fringes, which the generators fix). With --by-cell NET it prints that net's capacitance by
where it lies: the top cell's (drawn) and each kind of device cell's, by the net at the other end
(a net's own device cells, through the instances' port lists of CELL_hier.spice)."""
import re
import sys
from collections import defaultdict
from pathlib import Path

NETS = {"sqc_qvco_core": ["ip", "in", "qp", "qn", "cm1", "cm2", "cm3", "cm4"],
        "sqc_tail_bank": ["a", "b"], "sqc_trim_coarse": ["ip", "in", "qp", "qn"]}
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def farads_to_ff(text):
    m = re.fullmatch(r"(-?[0-9.]+(?:[eE][+-]?[0-9]+)?)([afpn]?)", text.strip().lower())
    if not m:
        sys.exit(f"wiring_caps: cannot read the value {text!r}")
    num, unit = float(m.group(1)), m.group(2)
    return num * SCALE[unit] if unit else num * 1e15


def read_lines(path):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def by_cell(hier, cell, net):
    """{(where, other net): fF} for the capacitors on `net`: where is "drawn" for the top cell's,
    else the device cell's kind (its generator name without the hash)."""
    ports, body, cur = {}, defaultdict(list), None
    for line in read_lines(hier):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            ports[cur] = tok[2:]
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur:
            body[cur].append(tok)
    out = defaultdict(float)
    for tok in body[cell]:
        if tok[0][0] in "Cc" and net in tok[1:3]:
            out[("drawn", tok[2] if tok[1] == net else tok[1])] += farads_to_ff(tok[3])
        elif tok[0][0] in "Xx" and tok[-1] in ports:
            sub = tok[-1]
            pin = dict(zip(ports[sub], tok[1:-1]))
            pin["VSUBS"] = pin.get("VSUBS", "vss")
            kind = re.sub(r"_[0-9A-Z]{6}$", "", sub)
            for c in body[sub]:
                if c[0][0] not in "Cc":
                    continue
                a, b = pin.get(c[1], "(inside)"), pin.get(c[2], "(inside)")
                if net in (a, b) and a != b:
                    out[(kind, b if a == net else a)] += farads_to_ff(c[3])
    return out


def caps(path, only=None):
    """{net: {other net: fF}} over the capacitors of the netlist; with `only`, those inside that
    .subckt alone."""
    pairs = defaultdict(lambda: defaultdict(float))
    inside = only is None
    for line in read_lines(path):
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


def main_by_cell(hier, net):
    cell = Path(hier).stem.removesuffix("_hier")
    parts = by_cell(hier, cell, net)
    where = defaultdict(float)
    for (w, _), c in parts.items():
        where[w] += c
    for w, total in sorted(where.items(), key=lambda kv: -kv[1]):
        others = sorted(((o, c) for (ww, o), c in parts.items() if ww == w), key=lambda kv: -kv[1])
        print(f"{net} {w}: {total:.2f} fF   # {', '.join(f'{o} {c:.2f}' for o, c in others[:6])}")
    print(f"{net} total: {sum(where.values()):.2f} fF")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--by-cell":
        main_by_cell(sys.argv[3], sys.argv[2])
    else:
        main(*(sys.argv[1:] if len(sys.argv) > 1 else ["build/extracted/sqc_qvco_core.spice"]))
