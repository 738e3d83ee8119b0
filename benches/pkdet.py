#!/usr/bin/env python3
"""pkdet: sqc_pkdet's threshold, input load and power at one corner ($SIGNOFF_CORNER or
$SQC_CORNER, or a crossing by hand), on sqc_bgr and sqc_bias as in the top.

Ideal tank sources at 4 GHz: ip/in = CM +- A sin(wt) and qp/qn the same 90 deg later, CM 0.9 V.
A (a side's peak) holds at A0 for 0.25 us, rises linearly to A1 over 0.5 us, holds 50 ns, falls
back to A0 over 0.5 us (31 steps a cycle); pk's rising edge on the way up and its falling edge on the way down give the
differential peak 2A at which it turns (the two differ by the detector's lag and any hysteresis;
their mean is the threshold). Then an AC run at 4 GHz with the sources at CM only: the
capacitance each tank node sees into the cell. Prints
  thr_up_v, thr_dn_v   differential peak (2A) at pk's rise and at its fall
  thr_v                their mean: the threshold
  lag_mv               thr_up_v - thr_dn_v (mV): lag of the ramp plus hysteresis
  load_ip_ff, load_in_ff, load_qp_ff, load_qn_ff   each tank node's load at 4 GHz (fF)
  power_mw             the cell's supply power with the tanks at rest (sqc_bgr, sqc_bias excluded)
  cpu_s                CPU seconds of the ngspice runs
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

CELLS = ["sqc_bgr", "sqc_bias", "sqc_pkdet"]
CM = 0.9
A0, A1 = 0.55, 1.05          # a side's peak: differential 1.1 to 2.1 V
T0, TR, TH = 0.25e-6, 0.5e-6, 0.05e-6
F = 4e9


def main():
    d = sqc_env.run_dir("pkdet")
    vdd = sqc_env.vdd()
    t1, t2, t3 = T0 + TR, T0 + TR + TH, T0 + 2 * TR + TH
    head = [f".include {sqc_env.header(d)}", f".include {sqc_env.netlist(d, CELLS)}",
            f"Vdd vdd 0 {vdd}", "Vq vdd vq 0",
            "Xg vbg vdd 0 sqc_bgr", "Xb vbg vbn vbp vdd 0 sqc_bias",
            "Xp ip in qp qn pk vbn vq 0 sqc_pkdet"]
    tran = "\n".join([
        f"* sqc_pkdet threshold, corner {sqc_env.corner()}", *head,
        ".options method=trap",
        f"Vamp amp 0 pwl(0 {A0} {T0} {A0} {t1} {A1} {t2} {A1} {t3} {A0})",
        f"Bip ip 0 V = {CM} + v(amp)*sin(2*pi*{F}*time)",
        f"Bin in 0 V = {CM} - v(amp)*sin(2*pi*{F}*time)",
        f"Bqp qp 0 V = {CM} + v(amp)*sin(2*pi*{F}*time - pi/2)",
        f"Bqn qn 0 V = {CM} - v(amp)*sin(2*pi*{F}*time - pi/2)",
        f".tran 8p {t3} 0 8p",
        ".control", "run",
        "linearize v(pk) v(amp) v(xp.s) v(xp.sr)",
        "wrdata pk_tran.txt v(pk) v(amp) v(xp.s) v(xp.sr)",
        ".endc", ".end"]) + "\n"
    ac = "\n".join([
        f"* sqc_pkdet input load at 4 GHz, corner {sqc_env.corner()}", *head,
        *[f"V{n} {n} 0 dc {CM} ac {1 if n == k else 0}" for n, k in
          (("ip", "ip"), ("in", "-"), ("qp", "-"), ("qn", "-"))],
        ".control",
        "op", "let iq = i(vq)", "print iq",
        f"ac lin 1 {F} {F}",
        "let c_ip = real(-imag(i(vip)) / (2*pi*frequency))",
        "print c_ip",
        "alter vip ac = 0", "alter vin ac = 1",
        f"ac lin 1 {F} {F}",
        "let c_in = real(-imag(i(vin)) / (2*pi*frequency))",
        "print c_in",
        "alter vin ac = 0", "alter vqp ac = 1",
        f"ac lin 1 {F} {F}",
        "let c_qp = real(-imag(i(vqp)) / (2*pi*frequency))",
        "print c_qp",
        "alter vqp ac = 0", "alter vqn ac = 1",
        f"ac lin 1 {F} {F}",
        "let c_qn = real(-imag(i(vqn)) / (2*pi*frequency))",
        "print c_qn",
        ".endc", ".end"]) + "\n"
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    out = d / "pk_tran.txt"
    out.unlink(missing_ok=True)
    try:
        sqc_env.ngspice(d, "pkdet_tran.sp", tran, timeout=1800)
        v = sqc_env.values(sqc_env.ngspice(d, "pkdet_ac.sp", ac))
    except RuntimeError as e:
        sqc_env.fail(str(e))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    for k in ("iq", "c_ip", "c_in", "c_qp", "c_qn"):
        if k not in v:
            sqc_env.fail(f"no {k} in the AC run's log")
    if not out.exists():
        sqc_env.fail("no waveform written")
    r = np.loadtxt(out)
    t, pk, amp = r[:, 0], r[:, 1], r[:, 3]
    if t[-1] < 0.999 * t3:
        sqc_env.fail("transient incomplete")
    hi = pk > vdd / 2
    if hi[(t > 0.15e-6) & (t < T0)].any():
        sqc_env.fail(f"pk already 1 at the lowest peak (differential {2 * A0:.2f} V)")
    top = (t > t1) & (t < t2)
    if not top.any() or hi[top].mean() < 0.99:
        sqc_env.fail(f"pk not 1 at the highest peak (differential {2 * A1:.2f} V)")
    if hi[t > t3 - 0.02e-6].any():
        sqc_env.fail("pk still 1 after the peak fell back")
    up = np.where((t > T0) & (t < t2) & hi)[0]
    dn = np.where((t > t2) & ~hi)[0]
    if not len(up) or not len(dn):
        sqc_env.fail("pk did not turn on the way up and back on the way down")
    a_up, a_dn = 2 * amp[up[0]], 2 * amp[dn[0]]
    print(f"thr_up_v = {a_up:.4f}")
    print(f"thr_dn_v = {a_dn:.4f}")
    print(f"thr_v = {0.5 * (a_up + a_dn):.4f}")
    print(f"lag_mv = {1e3 * (a_up - a_dn):.1f}")
    for n in ("ip", "in", "qp", "qn"):
        print(f"load_{n}_ff = {1e15 * v['c_' + n]:.2f}")
    print(f"power_mw = {1e3 * vdd * v['iq']:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
