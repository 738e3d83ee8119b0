#!/usr/bin/env python3
"""vref: sqc_vref's taps on sqc_bias and sqc_bgr (as in the top) at one corner ($SIGNOFF_CORNER or
$SQC_CORNER, or a crossing by hand).

Operating point at the corner's VDD, then at 1.71 V (the supply's low end: the mirror's headroom
under vg0). The taps drive the varactors' and the off plates' gates only (no DC load). Prints
  vg0_v .. vg3_v          the taps at the corner's VDD
  vg0_rel .. vg3_rel      the same over their values at tt (a tt run in the same script; 1 at tt)
  vg0_171_mv .. vg3_171_mv each tap at 1.71 V less its value at the corner's VDD (mV)
  power_mw                sqc_vref's supply power at the corner's VDD
  cpu_s                   CPU seconds of the ngspice runs
"""
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

CELLS = ["sqc_bgr", "sqc_bias", "sqc_vref"]
TAPS = ["vg0", "vg1", "vg2", "vg3"]


def run(d, corner):
    """The taps at the corner's VDD and at 1.71 V, and the cell's supply current."""
    if corner == sqc_env.corner():
        hdr, vdd = sqc_env.header(d), sqc_env.vdd()
    else:
        hdr, vdd = d / "header.spice", sqc_env.corner_set(corner)[1]
        hdr.write_text(sqc_env._own_header(corner))
    deck = "\n".join([
        f"* sqc_vref on sqc_bias and sqc_bgr, corner {corner}",
        f".include {hdr}", f".include {sqc_env.netlist(d, CELLS)}",
        f"Vdd vdd 0 {vdd}",
        "Vq vdd vq 0",
        "Xg vbg vdd 0 sqc_bgr",
        "Xb vbg vbn vbp vdd 0 sqc_bias",
        "Xv vbn vg0 vg1 vg2 vg3 vq 0 sqc_vref",
        ".control",
        "op",
        *[f"let a_{t} = v({t})" for t in TAPS],
        "let iq = i(vq)",
        "print " + " ".join(f"a_{t}" for t in TAPS) + " iq",
        "alter vdd 1.71",
        "op",
        *[f"let b_{t} = v({t})" for t in TAPS],
        "print " + " ".join(f"b_{t}" for t in TAPS),
        ".endc", ".end"]) + "\n"
    try:
        v = sqc_env.values(sqc_env.ngspice(d, "vref.sp", deck))
    except RuntimeError as e:
        sqc_env.fail(f"{corner}: {e}")
    need = [f"a_{t}" for t in TAPS] + [f"b_{t}" for t in TAPS] + ["iq"]
    miss = [k for k in need if k not in v]
    if miss:
        sqc_env.fail(f"{corner}: not in the log: {', '.join(miss)}")
    if v["a_vg3"] < 0.1:
        sqc_env.fail(f"{corner}: the bias did not start (vg3 {v['a_vg3']:.3f} V)")
    return vdd, v


def main():
    d = sqc_env.run_dir("vref")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    vdd, v = run(d, sqc_env.corner())
    ref = v if sqc_env.corner() == "tt" else run(sqc_env.subdir(d, "tt_reference"), "tt")[1]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    for t in TAPS:
        print(f"{t}_v = {v['a_' + t]:.4f}")
    for t in TAPS:
        print(f"{t}_rel = {v['a_' + t] / ref['a_' + t]:.4f}")
    for t in TAPS:
        print(f"{t}_171_mv = {1e3 * (v['b_' + t] - v['a_' + t]):.2f}")
    print(f"power_mw = {1e3 * vdd * v['iq']:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
