#!/usr/bin/env python3
"""bias: start-up and output of sqc_bias at one corner ($SIGNOFF_CORNER or $SQC_CORNER).

The supply ramps from 0 V to VDD in 100 ns; every node starts at 0 V.  Probes:
a unit nfet (w=4 l=0.5) on vbn with its drain held at vbn (a copy of the diode),
a unit pfet (w=8 l=0.5) on vbp with its drain held at vbp, and a unit nfet tail
with its drain at 0.5 V (a CML tail).  Prints
  ibias_ua      the unit nfet's current at 2 us
  ibias_p_ua    the unit pfet's current at 2 us
  itail05_ua    the unit nfet's current with 0.5 V on its drain
  vbn_v, vbp_v  the two bias voltages at 2 us
  start_ns      time from the start of the ramp until the unit current stays
                within 2 % of its final value
  power_mw      the cell's supply power at 2 us (the probes excluded)
  cpu_s         CPU seconds of the ngspice run
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

CELLS = ["sqc_bias"]
TSTOP = 2e-6


def main():
    d = sqc_env.run_dir("bias")
    vdd = sqc_env.vdd()
    deck = "\n".join([
        f"* sqc_bias start-up, corner {sqc_env.corner()}",
        f".include {sqc_env.header(d)}", f".include {sqc_env.netlist(d, CELLS)}",
        ".options method=trap",
        f"Vdd vdd 0 pwl(0 0 100n {vdd})",
        "Vq vdd vq 0",
        "Xb vbn vbp vq 0 sqc_bias",
        "* probes (outside the cell's supply)",
        "Etn tn 0 vbn 0 1", "Vtn tn tnd 0",
        "XTn tnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        "Etp tp 0 vbp 0 1", "Vtp tpd tp 0",
        "XTp tpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5",
        "Vt5 t5 0 0.5",
        "XT5 t5 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        ".ic v(vbn)=0 v(vbp)=0 v(xb.s)=0 v(xb.ns)=0",
        f".tran 0.5n {TSTOP} 0 0.5n uic",
        ".control", "run",
        "let in = i(vtn)", "let ip = i(vtp)", "let iq = i(vq)", "let i5 = 0 - i(vt5)",
        "wrdata bias.txt in ip v(vbn) v(vbp) iq i5",
        ".endc", ".end"]) + "\n"
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    out = d / "bias.txt"
    out.unlink(missing_ok=True)
    try:
        sqc_env.ngspice(d, "bias.sp", deck)
    except RuntimeError as e:
        sqc_env.fail(str(e))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    if not out.exists():
        sqc_env.fail("no waveform written")
    r = np.loadtxt(out)
    t = r[:, 0]
    i_n, i_p, vbn, vbp, iq, i5 = (r[:, 2 * k + 1] for k in range(6))
    if t[-1] < 0.999 * TSTOP or not np.all(np.isfinite(r)):
        sqc_env.fail("transient incomplete")
    fin = i_n[-1]
    if fin < 1e-6:
        sqc_env.fail(f"bias did not start: unit current {fin * 1e6:.3f} uA")
    bad = np.where(np.abs(i_n - fin) > 0.02 * abs(fin))[0]
    start = t[bad[-1] + 1] if len(bad) else t[0]
    if start > 0.9 * TSTOP:
        sqc_env.fail("unit current not settled by the end of the run")
    print(f"ibias_ua = {1e6 * fin:.3f}")
    print(f"ibias_p_ua = {1e6 * i_p[-1]:.3f}")
    print(f"itail05_ua = {1e6 * i5[-1]:.3f}")
    print(f"vbn_v = {vbn[-1]:.4f}")
    print(f"vbp_v = {vbp[-1]:.4f}")
    print(f"start_ns = {1e9 * start:.1f}")
    print(f"power_mw = {1e3 * vdd * iq[-1]:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
