#!/usr/bin/env python3
"""bgr: start-up, output, supply range and noise of sqc_bgr at one corner ($SIGNOFF_CORNER or
$SQC_CORNER, or a crossing by hand).

The supply ramps from 0 V to VDD in 100 ns and every node starts at 0 V (uic); vbg drives no
load but the cell's own filter capacitor. Then, at the corner's VDD: the operating point, vbg
against the supply from 1.3 V up to VDD, and .noise of vbg from 10 kHz to 40 MHz. Prints
  vbg_v         vbg at the end of the start-up run (10 us)
  vbg_op_v      vbg at the operating point (the two agree when the cell has started)
  vbg_rel       vbg_op_v over its value at tt (an operating point at tt in the same script; 1 at tt)
  start_ns      time from the start of the ramp until vbg stays within 1 % of its final value
  power_mw      the cell's supply power at the operating point
  vdd_min_v     the lowest supply at which vbg is within 0.5 % of its value at VDD (the amplifier's
                input range and the output source's headroom: it must stay under 1.71 V)
  line_mv_v     dvbg/dvdd over 1.71-1.89 V (mV/V; at the corner's own VDD and 5 % under it)
  psr1m_db      vbg over vdd at 1 MHz (dB: the supply's ripple that reaches vbg)
  en10k_nv, en100k_nv, en1m_nv   vbg's spot noise at 10 kHz, 100 kHz and 1 MHz (nV/rtHz)
  vn_rms_uv     vbg's integrated noise, 10 kHz to 40 MHz (uV rms)
  cpu_s         CPU seconds of the ngspice runs
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

CELLS = ["sqc_bgr"]
TSTOP = 10e-6


def main():
    d = sqc_env.run_dir("bgr")
    vdd = sqc_env.vdd()
    head = [f".include {sqc_env.header(d)}", f".include {sqc_env.netlist(d, CELLS)}",
            "Xg vbg vdd 0 sqc_bgr"]
    tran = "\n".join([
        f"* sqc_bgr start-up from 0 V, corner {sqc_env.corner()}", *head,
        ".options method=trap",
        f"Vdd vdd 0 pwl(0 0 100n {vdd})",
        f".tran 1n {TSTOP} 0 1n uic",
        ".control", "run", "wrdata bgr_tran.txt v(vbg) i(vdd)", ".endc", ".end"]) + "\n"
    # a deck of its own: an operating point after a uic transient in the same run came out on a
    # state the circuit does not hold (vbg 1.70 V at tt, Veb of Q2 0.37 V at 59 uA)
    small = "\n".join([
        f"* sqc_bgr operating point, supply range and noise, corner {sqc_env.corner()}", *head,
        f"Vdd vdd 0 dc {vdd} ac 1",
        ".control",
        "op",
        "let vbg_op_v = v(vbg)",
        "let idd_op = 0 - i(vdd)",
        "print vbg_op_v idd_op",
        f"dc vdd {vdd} 1.3 -0.01",
        "wrdata bgr_dc.txt v(vbg)",
        "ac dec 20 10k 40meg",
        "wrdata bgr_ac.txt vdb(vbg)",
        "noise v(vbg) vdd dec 20 10k 40meg",
        "setplot noise1",
        "wrdata bgr_noise.txt onoise_spectrum",
        "setplot noise2",
        "print onoise_total",
        ".endc", ".end"]) + "\n"
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for f in ("bgr_tran.txt", "bgr_dc.txt", "bgr_ac.txt", "bgr_noise.txt"):
        (d / f).unlink(missing_ok=True)
    try:
        sqc_env.ngspice(d, "bgr_start.sp", tran)
        log = sqc_env.ngspice(d, "bgr_small.sp", small)
    except RuntimeError as e:
        sqc_env.fail(str(e))
    if sqc_env.corner() == "tt":
        vbg_tt = None
    else:
        dt = sqc_env.subdir(d, "tt_reference")
        (dt / "header.spice").write_text(sqc_env._own_header("tt"))
        tt = "\n".join([
            "* sqc_bgr operating point at tt", f".include {dt / 'header.spice'}",
            f".include {sqc_env.netlist(dt, CELLS)}", "Xg vbg vdd 0 sqc_bgr",
            f"Vdd vdd 0 {sqc_env.CORNERS['tt'][1]}",
            ".control", "op", "let vbg_tt = v(vbg)", "print vbg_tt", ".endc", ".end"]) + "\n"
        try:
            vbg_tt = sqc_env.values(sqc_env.ngspice(dt, "bgr_tt.sp", tt)).get("vbg_tt")
        except RuntimeError as e:
            sqc_env.fail(f"tt reference: {e}")
        if vbg_tt is None:
            sqc_env.fail("tt reference: no vbg")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    for f in ("bgr_tran.txt", "bgr_dc.txt", "bgr_ac.txt", "bgr_noise.txt"):
        if not (d / f).exists():
            sqc_env.fail(f"no {f} written")
    v = sqc_env.values(log)
    for k in ("vbg_op_v", "idd_op", "onoise_total"):
        if k not in v:
            sqc_env.fail(f"no {k} in the log")

    r = np.loadtxt(d / "bgr_tran.txt")
    t, vbg = r[:, 0], r[:, 1]
    if t[-1] < 0.999 * TSTOP or not np.all(np.isfinite(r)):
        sqc_env.fail("transient incomplete")
    fin = vbg[-1]
    if fin < 0.5 or abs(fin - v["vbg_op_v"]) > 0.005 * v["vbg_op_v"]:
        sqc_env.fail(f"bgr did not start: vbg {fin:.4f} V after {TSTOP * 1e6:.0f} us "
                     f"against {v['vbg_op_v']:.4f} V at the operating point")
    bad = np.where(np.abs(vbg - fin) > 0.01 * fin)[0]
    start = t[bad[-1] + 1] if len(bad) else t[0]
    if start > 0.8 * TSTOP:
        sqc_env.fail("vbg not settled by the end of the run")

    dc = np.loadtxt(d / "bgr_dc.txt")
    vs, vb = dc[::-1, 0], dc[::-1, 1]          # swept down from VDD (the running state), read upwards
    ok = np.abs(vb - vb[-1]) <= 0.005 * vb[-1]
    low = np.where(~ok)[0]
    vmin = vs[low[-1] + 1] if len(low) else vs[0]
    sel = vs >= vdd - 0.05 * 1.8 - 1e-9
    line = np.polyfit(vs[sel], vb[sel], 1)[0] if sel.sum() >= 2 else float("nan")

    nz = np.loadtxt(d / "bgr_noise.txt")
    f, en = nz[:, 0], nz[:, 1]
    spot = {fs: float(np.exp(np.interp(np.log(fs), np.log(f), np.log(en)))) for fs in (1e4, 1e5, 1e6)}

    ac = np.loadtxt(d / "bgr_ac.txt")
    psr = float(np.interp(np.log(1e6), np.log(ac[:, 0]), ac[:, 1]))

    print(f"vbg_v = {fin:.5f}")
    print(f"vbg_op_v = {v['vbg_op_v']:.5f}")
    print(f"vbg_rel = {1.0 if vbg_tt is None else v['vbg_op_v'] / vbg_tt:.5f}")
    print(f"start_ns = {1e9 * start:.1f}")
    print(f"power_mw = {1e3 * vdd * v['idd_op']:.4f}")
    print(f"vdd_min_v = {vmin:.3f}")
    print(f"line_mv_v = {1e3 * line:.2f}")
    print(f"psr1m_db = {psr:.1f}")
    print(f"en10k_nv = {1e9 * spot[1e4]:.1f}")
    print(f"en100k_nv = {1e9 * spot[1e5]:.1f}")
    print(f"en1m_nv = {1e9 * spot[1e6]:.1f}")
    print(f"vn_rms_uv = {1e6 * v['onoise_total']:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
