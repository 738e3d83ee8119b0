#!/usr/bin/env python3
"""bias: start-up and output of sqc_bias (fed by sqc_bgr, as in the top) at one corner
($SIGNOFF_CORNER or $SQC_CORNER, or a crossing by hand).

The supply ramps from 0 V to VDD in 100 ns; every node starts at 0 V.  Probes:
a unit nfet (w=4 l=0.5) on vbn with its drain held at vbn (a copy of the diode),
a unit pfet (w=8 l=0.5) on vbp with its drain held at vbp, and a unit nfet tail
with its drain at 0.5 V (a CML tail). Beside them, each CML cell's load resistor (same
type and size as in the cell) across 1 V, for its resistance at the corner. Prints
  ibias_ua      the unit nfet's current at the end of the run
  ibias_p_ua    the unit pfet's current at the end of the run
  itail05_ua    the unit nfet's current with 0.5 V on its drain
  vbn_v, vbp_v, vbg_v  the bias voltages at the end of the run
  start_ns      time from the start of the ramp until the unit current stays
                within 2 % of its final value
  power_mw      sqc_bias's supply power at the end of the run (the probes and sqc_bgr excluded)
  power_bgr_mw  sqc_bgr's supply power
  ir_<load>_v   itail05 times the load (div: sqc_div2_cml w=0.69 l=7.8; buf1, buf2: sqc_buf's
                w=6 l=4.8 and l=5.6; iqdet: w=1 l=23; qsense: w=0.35 l=7.3): one unit's swing
  ir_<load>_rel the same over its value at tt (a run of this bench at tt in the same script; 1 at tt)
  cpu_s         CPU seconds of the ngspice runs
"""
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

CELLS = ["sqc_bgr", "sqc_bias"]
TSTOP = 12e-6
# The bandgap and the bias start 4.6-9.3 us after a 100 ns supply ramp over tt, ss, ff and the four
# crossings (this bench at 472ecb3, after the output branch's noise cut; 2.7-6.4 us before it); the
# core-current DAC's gate filter then settles 7.1-10.2 us after vbn (benches/idac.py at 7bade5d,
# design note: the core-current DAC's headroom at ss); the sequencer's BIAS_WAIT is 1 us from reset:
# the top assumes reset held this long after the supply is within its range (datasheet).
RESET_AFTER_SUPPLY_US = 20.0
# each CML cell's load resistor: (name, model, w, l)
LOADS = [("div", "res_high_po", 0.69, 7.8), ("buf1", "res_high_po", 6, 4.8), ("buf2", "res_high_po", 6, 5.6),
         ("iqdet", "res_high_po", 1, 23), ("qsense", "res_high_po", 0.35, 7.3)]


def run(d, corner):
    """The start-up run at a corner (header built for it by hand when it is not the bench's own);
    returns the end values and the unit current's waveform."""
    vdd = sqc_env.corner_set(corner)[1] if corner != sqc_env.corner() else sqc_env.vdd()
    if corner == sqc_env.corner():
        hdr = sqc_env.header(d)
    else:
        hdr = d / "header.spice"
        hdr.write_text(sqc_env._own_header(corner))
    loads = []
    for n, m, w, l in LOADS:
        loads += [f"Vr_{n} r_{n} 0 1", f"XR_{n} r_{n} 0 0 sky130_fd_pr__{m} w={w} l={l}"]
    deck = "\n".join([
        f"* sqc_bias with sqc_bgr, start-up, corner {corner}",
        f".include {hdr}", f".include {sqc_env.netlist(d, CELLS)}",
        ".options method=trap",
        f"Vdd vdd 0 pwl(0 0 100n {vdd})",
        "Vq vdd vq 0", "Vqg vdd vqg 0",
        "Xg vbg vqg 0 sqc_bgr",
        "Xb vbg vbn vbp vq 0 sqc_bias",
        "* probes (outside the cells' supply)",
        "Etn tn 0 vbn 0 1", "Vtn tn tnd 0",
        "XTn tnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        "Etp tp 0 vbp 0 1", "Vtp tpd tp 0",
        "XTp tpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5",
        "Vt5 t5 0 0.5",
        "XT5 t5 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        *loads,
        f".tran 2n {TSTOP} 0 2n uic",
        ".control", "run",
        "let in = i(vtn)", "let ip = i(vtp)", "let iq = i(vq)", "let iqg = i(vqg)", "let i5 = 0 - i(vt5)",
        "wrdata bias.txt in ip v(vbn) v(vbp) iq i5 v(vbg) iqg",
        *[f"let g_{n} = 0 - i(vr_{n})" for n, *_ in LOADS],
        *[f"let gl_{n} = g_{n}[length(g_{n})-1]" for n, *_ in LOADS],
        *[f"print gl_{n}" for n, *_ in LOADS],
        ".endc", ".end"]) + "\n"
    out = d / "bias.txt"
    out.unlink(missing_ok=True)
    try:
        log = sqc_env.ngspice(d, "bias.sp", deck)
    except RuntimeError as e:
        sqc_env.fail(f"{corner}: {e}")
    if not out.exists():
        sqc_env.fail(f"{corner}: no waveform written")
    r = np.loadtxt(out)
    if r[-1, 0] < 0.999 * TSTOP or not np.all(np.isfinite(r)):
        sqc_env.fail(f"{corner}: transient incomplete")
    res = {}
    for n, *_ in LOADS:
        m = re.search(rf"^gl_{n}\s*=\s*(\S+)", log, re.M | re.I)
        if not m:
            sqc_env.fail(f"{corner}: no current in load {n}")
        res[n] = 1 / float(m.group(1))
    return vdd, r, res


def main():
    d = sqc_env.run_dir("bias")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    vdd, r, res = run(d, sqc_env.corner())
    t = r[:, 0]
    i_n, i_p, vbn, vbp, iq, i5, vbg, iqg = (r[:, 2 * k + 1] for k in range(8))
    fin = i_n[-1]
    if fin < 1e-6:
        sqc_env.fail(f"bias did not start: unit current {fin * 1e6:.3f} uA")
    bad = np.where(np.abs(i_n - fin) > 0.02 * abs(fin))[0]
    start = t[bad[-1] + 1] if len(bad) else t[0]
    if start > 0.9 * TSTOP:
        sqc_env.fail("unit current not settled by the end of the run")
    if sqc_env.corner() == "tt":
        ref = {n: i5[-1] * res[n] for n in res}
    else:
        dt = sqc_env.subdir(d, "tt_reference")
        _, rt, rest = run(dt, "tt")
        ref = {n: rt[-1, 11] * rest[n] for n in rest}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    print(f"ibias_ua = {1e6 * fin:.3f}")
    print(f"ibias_p_ua = {1e6 * i_p[-1]:.3f}")
    print(f"itail05_ua = {1e6 * i5[-1]:.3f}")
    print(f"vbn_v = {vbn[-1]:.4f}")
    print(f"vbp_v = {vbp[-1]:.4f}")
    print(f"vbg_v = {vbg[-1]:.4f}")
    print(f"start_ns = {1e9 * start:.1f}")
    print(f"power_mw = {1e3 * vdd * iq[-1]:.4f}")
    print(f"power_bgr_mw = {1e3 * vdd * iqg[-1]:.4f}")
    for n in res:
        print(f"ir_{n}_v = {i5[-1] * res[n]:.4f}")
    for n in res:
        print(f"ir_{n}_rel = {i5[-1] * res[n] / ref[n]:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
