#!/usr/bin/env python3
# ==========================================================================
# wiring_caps.py: extracted wiring capacitance on the core's port nets
# ==========================================================================
"""Sums every capacitor of an extracted netlist that touches a net (to ground and to other
nets) and prints `wire_<net>_ff = <total>` for the tank and tail nets."""
import re
import sys
from collections import defaultdict

NETS = ["ip", "in", "qp", "qn", "cm1", "cm2", "cm3", "cm4"]
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def farads_to_ff(text):
    m = re.fullmatch(r"(-?[0-9.]+(?:[eE][+-]?[0-9]+)?)([afpn]?)", text.strip().lower())
    if not m:
        sys.exit(f"wiring_caps: cannot read the value {text!r}")
    num, unit = float(m.group(1)), m.group(2)
    return num * SCALE[unit] if unit else num * 1e15


def main(path):
    pairs = defaultdict(lambda: defaultdict(float))
    for line in open(path):
        if line[:1] not in "Cc":
            continue
        name, a, b, value = line.split()[:4]
        c = farads_to_ff(value)
        pairs[a][b] += c
        pairs[b][a] += c
    for net in NETS:
        if net not in pairs:
            sys.exit(f"wiring_caps: no capacitance on {net} in {path}")
        top = sorted(pairs[net].items(), key=lambda kv: -kv[1])[:4]
        print(f"wire_{net}_ff = {sum(pairs[net].values()):.2f}"
              f"   # largest: {', '.join(f'{o} {c:.1f}' for o, c in top)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/sqc_qvco_core.spice")
