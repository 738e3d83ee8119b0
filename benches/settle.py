#!/usr/bin/env python3
"""settle: cold start to lock with a behavioural oscillator and divider, transistor PFD, pump and filter.

At the bench's corner, in one script:
 1. the transistor oscillator (sqc_qvco with its tank loads) is run at mid-window for every
    band; the band nearest 4.0 GHz is the one a band search picks;
 2. that band's tuning curve f(vc) is measured from 0.2 to 1.6 V in 0.1 V steps (the behavioural
    oscillator interpolates it linearly);
 3. the transistor divider is run once for its delay from the oscillator edge to fb;
 4. the loop runs: behavioural oscillator (phase integrator of f(vc)/32, the divider's delay
    as a phase lag) into the transistor sqc_pfd, sqc_cp and sqc_lpf; vc forced to mid-window
    with the pump off for 1 us (band search), then released, for 6 us more.
It prints lock_us (release to the last reference edge whose feedback edge lay more than 100 ps
away; the lock rows' phase threshold), f_err_ppm over the last 16 reference cycles, vc_lock_v,
band, f_mid_ghz (the band's frequency at mid-window) and cpu_s.  With --plot PNG it draws the
lock transient (vc and edge offset against time).
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env  # noqa: E402
import loop_lib  # noqa: E402
import sqc_measure as sm  # noqa: E402

F_REF = 125e6
N_DIV = 32
T_FORCE = 1.0e-6        # band search: vc forced, pump off
T_ACQ = 6.0e-6          # after release
LOCK_PS = 100.0         # the lock rows' edge-offset threshold
CELLS_LOOP = ["sqc_pfd", "sqc_cp", "sqc_lpf"]


def loop_deck(d, vcs, f, delay, phase0):
    vdd = sqc_env.vdd()
    T = 1 / F_REF
    tstop = T_FORCE + T_ACQ
    poly = "pwl(v(vc), " + ", ".join(f"{a:.4f}, {b:.6e}" for a, b in zip(vcs, f)) + ")"
    return "\n".join([
        f"* settle: behavioural oscillator and divider, transistor PFD, pump, filter; corner {sqc_env.corner()}",
        f".include {sqc_env.header(d)}",
        f".include {sqc_env.netlist(d, CELLS_LOOP)}",
        ".options method=trap",
        f"Vdd vdd 0 {vdd}",
        f"Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        f"Vref ref 0 pulse(0 {vdd} {T / 2:.4e} 30p 30p {T / 2 - 30e-12:.4e} {T:.4e})",
        f"Vforce force 0 pwl(0 {vdd} {T_FORCE:.4e} {vdd} {T_FORCE + 0.1e-9:.4e} 0)",
        f"Ven en 0 pwl(0 0 {T_FORCE:.4e} 0 {T_FORCE + 0.1e-9:.4e} {vdd})",
        "Xpfd ref fb up upb dn dnb vdd 0 sqc_pfd",
        "* pump at the nominal code 4 (i2 i1 i0 = 1 0 0)",
        "Xcp up upb dn dnb vc en hi lo lo vdd 0 sqc_cp",
        "Xlpf vc force nlo nhi vdd 0 sqc_lpf",
        "* behavioural oscillator: f(vc) of the transistor oscillator's band (measured table), divided by 32",
        f"Bosc 0 ph I = ({poly})/{N_DIV}",
        "Cph ph 0 1",
        "Rph ph 0 1e15",
        "* behavioural divider: fb rises at whole cycles of ph, lagged by the transistor divider's delay",
        f"Bfb fb 0 V = {vdd / 2}*(1+tanh(40*sin(2*pi*(v(ph)-({delay:.4e})*({poly})/{N_DIV}))))",
        "Cfb fb 0 5f",
        f".ic v(ph)={phase0} v(vc)=0.85",
        f".tran 20p {tstop:.4e} 0 50p",
        ".control",
        "run",
        "wrdata loop.txt v(ref) v(fb) v(vc)",
        ".endc",
        ".end",
    ]) + "\n"


def edges(t, x, level):
    return sm.crossings(t, x - level, "rise")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot", help="write the lock transient to this PNG")
    args = ap.parse_args()
    d = sqc_env.run_dir("settle")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    vdd = sqc_env.vdd()
    try:
        vmid = loop_lib.mid_window(d)
        band, f_mid, _ = loop_lib.pick_band(d, vmid)
        vcs = np.round(np.linspace(0.2, 1.6, 15), 3)
        f = loop_lib.osc_curve(d, band, vcs)
        delay = loop_lib.divider_delay(d)
        sqc_env.ngspice(d, "loop.sp", loop_deck(d, vcs, f, delay, 0.25))
        data = np.loadtxt(Path(d) / "loop.txt")
    except (RuntimeError, sm.MeasureError, OSError, ValueError) as e:
        sqc_env.fail(f"settle: {e}")
    t, ref, fb, vc = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    tr = edges(t, ref, vdd / 2)
    tf = edges(t, fb, vdd / 2)
    tr = tr[tr > T_FORCE]
    # offset of each reference edge to the nearest feedback edge
    k = np.searchsorted(tf, tr)
    k = np.clip(k, 1, len(tf) - 1)
    near = np.where(np.abs(tf[k] - tr) < np.abs(tf[k - 1] - tr), tf[k], tf[k - 1])
    off = (near - tr) * 1e12
    bad = np.nonzero(np.abs(off) > LOCK_PS)[0]
    if len(tr) < 40:
        sqc_env.fail("settle: too few reference edges after release")
    if len(bad) and bad[-1] >= len(tr) - 32:
        sqc_env.fail(f"settle: no lock within {T_ACQ * 1e6:.1f} us (last offset {off[-1]:.0f} ps)")
    t_lock = tr[bad[-1] + 1] if len(bad) else tr[0]
    # output frequency over the last 16 reference cycles, from the feedback edges
    last = tf[tf > t[-1] - 17 / F_REF][-17:]
    f_out = N_DIV * 16 / (last[-1] - last[0])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    print(f"band = {band}")
    print(f"f_mid_ghz = {f_mid / 1e9:.4f}")
    print(f"div_delay_ps = {delay * 1e12:.1f}")
    print(f"lock_us = {(t_lock - T_FORCE) * 1e6:.3f}")
    print(f"f_err_ppm = {abs(f_out / (N_DIV * F_REF) - 1) * 1e6:.2f}")
    vcl = float(np.mean(vc[t > t[-1] - 16 / F_REF]))
    print(f"vc_lock_v = {vcl:.4f}")
    print(f"kvco_lock_mhz_v = {np.interp(vcl, vcs[1:] - 0.05, np.diff(f) / np.diff(vcs)) / 1e6:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    if args.plot:
        loop_lib.plot_lock(args.plot, t, vc, tr, off, T_FORCE,
                           f"settle bench, corner {sqc_env.corner()}, band {band}")


if __name__ == "__main__":
    main()
