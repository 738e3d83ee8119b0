#!/usr/bin/env python3
# ==========================================================================
# ledger.py: the tanks' capacitance from operating points (doc/ledger.md)
# ==========================================================================
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import qvco_lib as Q
import sqc_env as E

F_MAIN = 4e9
F_TAIL = 8e9
F_TOP_MIN = 4.1e9


def variant(text, drop):
    """The opened-coil cells text without the shares in `drop`."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if "var" in drop and re.match(r"^Xvar[iq]\s", s):
            continue
        if "bank" in drop and re.match(r"^X[CSR][iq]\d", s):
            continue
        if "trim" in drop and (re.match(r"^XT[iq][pn]\d", s) or re.match(r"^X[CSR]m?c[iq]\d", s)):
            continue
        if "wire" in drop and re.match(r"^Cw_(ip|in|qp|qn|p|n)\s", s):
            continue
        if "coil" in drop and re.match(r"^Xl[iq]\s", s):
            line = re.sub(r"\bcox=\S+", "cox=1a", line)
        out.append(line)
    return "\n".join(out) + "\n"


def deck(h, net, v, states, loads, tails=False):
    """op + AC at each (band, vc) state; prints c_<k> (main, diff) and, with tails, ctn_<k>, ctp_<k>
    for tail code states."""
    ctl = []
    for k, (band, vc) in enumerate(states):
        ctl += [f"alter vb{i} dc={v if (band >> i) & 1 else 0}" for i in range(4)]
        ctl += [f"alter vvc dc={vc:.4f}", "op", f"ac lin 1 {F_MAIN:.4g} {F_MAIN:.4g}",
                f"let c_{k} = imag(1/(v(ip)-v(in)))/(2*pi*{F_MAIN:.4g})", f"print c_{k}"]
    if tails:
        ctl += ["alter ia acmag=0"]
        for t in range(16):
            ctl += [f"alter vtb{i} dc={v if (t >> i) & 1 else 0}" for i in range(4)]
            ctl += ["alter itn acmag=1", "alter itp acmag=0", "op", f"ac lin 1 {F_TAIL:.4g} {F_TAIL:.4g}",
                    f"let ctn_{t} = imag(1/(v(xq.cm1)-v(xq.cm2)))/(2*pi*{F_TAIL:.4g})", f"print ctn_{t}",
                    "alter itn acmag=0", "alter itp acmag=1", f"ac lin 1 {F_TAIL:.4g} {F_TAIL:.4g}",
                    f"let ctp_{t} = imag(1/(v(xq.cm3)-v(xq.cm4)))/(2*pi*{F_TAIL:.4g})", f"print ctp_{t}"]
    return f"""* ledger: tank capacitance at the operating point, coils opened
.include {h}
.include {net}
Vdd vdd 0 {v}
{Q.qvco_block(v, 0, tail=0, vc=states[0][1], loads=loads)}
Ia in ip dc 0 ac 1
Itn xq.cm2 xq.cm1 dc 0 ac 0
Itp xq.cm4 xq.cm3 dc 0 ac 0
.control
{chr(10).join(ctl)}
.endc
.end
"""


def coil_l(inst):
    txt = (Q.ROOT / "spice" / "sqc_qvco.spice").read_text()
    return float(re.search(rf"^{inst}\s.*\bl=([0-9.]+)n", txt, re.M).group(1)) * 1e-9


def run_corner(c, ratio):
    os.environ["SQC_CORNER"] = c
    os.environ.pop("SIGNOFF_CORNER", None)
    d = E.run_dir("ledger")
    h = E.header(d)
    v = E.vdd()
    import osc

    class A:  # the osc bench's window: the pump's 2 %-match window at every current code, intersected
        window = None
    (lo, hi), _, _ = osc.window(d, A)
    mid = 0.5 * (lo + hi)
    # the schematic's shares by device name: the ledger reads the schematic, never an extraction
    base = Q.open_coils(Path(E.netlist(d, Q.CELLS, schematic=True)).read_text())
    states = [(0, lo), (0, hi), (15, lo), (15, hi)]
    cases = {"all": (set(), True), "var": ({"var"}, True), "bank": ({"bank"}, True), "trim": ({"trim"}, True),
             "wire": ({"wire"}, True), "coil": ({"coil"}, True), "load": (set(), False),
             "pairs": ({"var", "bank", "trim", "wire", "coil"}, False)}

    def job(name):
        drop, loads = cases[name]
        net = Path(d) / f"cells_{name}.spice"
        net.write_text(variant(base, drop))
        st = states + ([(b, mid) for b in range(16)] if name == "all" else [])
        val = E.values(E.ngspice(d, f"ledger_{name}.sp", deck(h, net, v, st, loads, tails=(name == "all"))))
        need = [f"c_{k}" for k in range(len(st))] + ([f"ct{s}_{t}" for s in "np" for t in range(16)] if name == "all" else [])
        miss = [k for k in need if k not in val]
        if miss:
            raise RuntimeError(f"ledger {c} {name}: missing {miss[:3]}")
        return name, val

    res = dict(Q.run_parallel([lambda n=n: job(n) for n in cases]))
    a = res["all"]
    r = {"lo": lo, "hi": hi}
    for k, (band, vc) in enumerate(states):
        tag = f"b{band:02d}_{'lo' if k % 2 == 0 else 'hi'}"
        r[f"total_{tag}"] = a[f"c_{k}"]
        for n in ("var", "bank", "trim", "wire", "coil", "load"):
            r[f"{n}_{tag}"] = a[f"c_{k}"] - res[n][f"c_{k}"]
        r[f"pairs_{tag}"] = res["pairs"][f"c_{k}"]
    r["cm"] = [a[f"c_{4 + b}"] for b in range(16)]
    r["ctn"] = [a[f"ctn_{t}"] for t in range(16)]
    r["ctp"] = [a[f"ctp_{t}"] for t in range(16)]
    lm = coil_l("Xli")
    r["c_allow"] = 1 / (lm * (2 * math.pi * F_TOP_MIN / ratio) ** 2)
    r["margin"] = r["c_allow"] - r["total_b00_lo"]
    return r


def tail_ratio(cm, ct, inst):
    """A tail tank's bare resonance over twice the main tank's: sqrt(L_m C_m / (4 L_t C_t))."""
    return math.sqrt(coil_l("Xli") * cm / (4 * coil_l(inst) * ct))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--ratio", type=float, default=0.98, help="f_o/f_bare (osc bench, detail run)")
    ap.add_argument("--corners", default="tt,ss,ff")
    args = ap.parse_args()
    t0 = time.time()
    corners = args.corners.split(",")
    R = {}
    for c in corners:
        try:
            R[c] = run_corner(c, args.ratio)
        except RuntimeError as e:
            E.fail(str(e))
    ff = 1e15
    rows = [("pairs", "switching pairs (what is left with every other share out)"),
            ("bank", "main bank (band 0: all off; band 15: all on)"),
            ("var", "varactors"), ("trim", "trim bank at code 32"), ("load", "tank loads (buffer, sense inputs)"),
            ("coil", "main coil's oxide (shunt C)"), ("wire", "estimated wires of the main tank"),
            ("total", "whole tank")]
    L = ["# Tank capacitance ledger", "",
         "Generated by benches/ledger.py (do not edit by hand): differential capacitance across core I's",
         "main tank at 4 GHz from operating points (coils opened), at each corner of the specification,",
         "with the shares found by taking each out of the netlist. A node carries twice the figure to",
         "ground in the differential mode. Window: the pump's 2 %-match window at every current code,",
         "intersected (osc.window). Units fF.", ""]
    for c in corners:
        r = R[c]
        L += [f"## {c} (window {r['lo']:.2f}-{r['hi']:.2f} V)", "",
              "| share | band 0, vc lo | band 0, vc hi | band 15, vc lo | band 15, vc hi |", "|---|---|---|---|---|"]
        for n, desc in rows:
            L.append(f"| {desc} | " + " | ".join(f"{r[f'{n}_{t}'] * ff:.1f}" for t in ("b00_lo", "b00_hi", "b15_lo", "b15_hi")) + " |")
        L += ["", f"Budget: band 0 stays above 4.1 GHz while the tank holds at most {r['c_allow'] * ff:.1f} fF "
              f"(L_m {coil_l('Xli') * 1e9:.2f} nH, f_o/f_bare {args.ratio}); at the window's bottom it holds "
              f"{r['total_b00_lo'] * ff:.1f} fF: margin {r['margin'] * ff:.1f} fF "
              f"({100 * r['margin'] / r['c_allow']:.1f} %).", ""]
        L += [f"Tail tanks: bare resonance over twice the main tank's (vc mid; L_tn {coil_l('Xltn') * 1e9:.2f} nH,",
              f"L_tp {coil_l('Xltp') * 1e9:.2f} nH), at each band with the tail code of spice/sqc_tail_map.txt. The",
              "coils are placed by the quad bench's window of tail detuning, not by a ratio of 1.", "",
              "| band | C_m | tail | C_tn | C_tp | n tail ratio | p tail ratio |", "|---|---|---|---|---|---|---|"]
        tm = Q.tail_map()
        for b in range(16):
            t = tm[b]
            L.append(f"| {b} | {r['cm'][b] * ff:.1f} | {t} | {r['ctn'][t] * ff:.1f} | {r['ctp'][t] * ff:.1f} | "
                     f"{tail_ratio(r['cm'][b], r['ctn'][t], 'Xltn'):.3f} | {tail_ratio(r['cm'][b], r['ctp'][t], 'Xltp'):.3f} |")
        L.append("")
        for n, _ in rows:
            for t in ("b00_lo", "b00_hi", "b15_lo", "b15_hi"):
                print(f"{c}_{n}_{t}_ff = {r[f'{n}_{t}'] * ff:.4g}")
        print(f"{c}_c_allow_ff = {r['c_allow'] * ff:.4g}")
        print(f"{c}_margin_ff = {r['margin'] * ff:.4g}")
        for b in range(16):
            t = tm[b]
            print(f"{c}_tailn_ratio_b{b:02d} = {tail_ratio(r['cm'][b], r['ctn'][t], 'Xltn'):.4g}")
            print(f"{c}_tailp_ratio_b{b:02d} = {tail_ratio(r['cm'][b], r['ctp'][t], 'Xltp'):.4g}")
    import subprocess
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Q.ROOT, capture_output=True, text=True).stdout.strip()
    L.append(f"Run time {time.time() - t0:.0f} s (benches/ledger.py, corners {', '.join(corners)}, commit {rev or 'unknown'}).")
    (Q.ROOT / "doc" / "ledger.md").write_text("\n".join(L) + "\n")
    print(f"cpu_s = {time.time() - t0:.4g}")


if __name__ == "__main__":
    main()
