#!/usr/bin/env python3
"""Feedback divider bench (sqc_divider: CML /2, CML /2, CML to CMOS, TSPC /8).

The divider is driven by an ideal differential sinusoid at the I predriver's common mode
and swing, its d16 and fb outputs loaded with 15 fF of wire each, the bias stood in for by
sqc_bias's unit current at the corner (sqc_env.unit_bias) into a diode-connected unit device.  Every transient starts from a random
state (a fixed seed a run, forced on every latch and flip-flop node by .ic): the divider
has no reset and must divide from whatever state power-up leaves.

Runs (one ngspice process at a time):
  nom    4 GHz, nominal swing: division, fb and d16 periods, delay, duties, power
  split  the same with the four leaf cells on separate supplies: power by block
  half   4 GHz, half the nominal swing: division (2x input margin)
  f5g    5 GHz, nominal swing: division (1.25x the input frequency)
  cm0/1  4 GHz, half swing, input common mode at vdd-0.10 V and vdd-0.55 V: division
  sweep  nominal swing: the highest input frequency that divides (bisection from 5 GHz to
         12 GHz, 0.25 GHz resolution), and 3 GHz (below the oscillator's range)
  cin    AC at 4 GHz: the clock input capacitance of one sqc_div2_cml side
About 13 transients of ~6 s CPU each: ~55-85 s CPU a corner.
Prints `name = number`; exits non-zero when a run fails, a figure is missing, or the
divider misses a division check (nom, half, f5g, cm0/1, 3 GHz).
"""
import sys
import time
import resource
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as env  # noqa: E402

LEAVES = ["sqc_div2_cml", "sqc_cml2cmos", "sqc_div8_tspc"]
F0 = 4.0e9            # nominal input frequency
CM_DROP = 0.25        # predriver output common mode below vdd (V)
CM_RANGE = (0.10, 0.55)  # common-mode range checked at half swing (V below vdd)
AMP = 0.20            # predriver swing: single-ended peak, 0.4 V differential peak
C_OUT = 15e-15        # wire on d16 and fb
N_IN = 176            # input cycles a run: 5.5 fb periods, the TSPC chain settles in ~2
STEPS = 50            # time-step bound: 50 steps an input cycle (5 ps at 4 GHz)
TOL = 0.25            # a divided period must be N input periods within a quarter input period
F_TOP = 12.0          # top of the frequency search (GHz)
SEEDS = {"nom": 1, "split": 1, "half": 2, "f5g": 3}


def state_ic(vdd, seed, pre="xdiv."):
    """A random initial state: CML latch nodes anywhere in their swing, CMOS nodes at
    either rail.  Names follow the parent's instances (X1, X2 CML, X3 cml2cmos, X4 TSPC)."""
    rng = np.random.RandomState(seed)
    ic = []
    for s in ("x1.", "x2."):
        for pair in (("mp", "mn"), ("h1p" if s == "x1." else "h2p", "h1n" if s == "x1." else "h2n")):
            for n in pair:
                node = (pre + s + n) if n in ("mp", "mn") else (pre + n)
                ic.append(f"v({node})={vdd - 0.56 * rng.rand():.3f}")
    for n in ("n11", "n21", "qb1", "c2", "n12", "n22", "qb2", "n13", "n23", "qb3"):
        ic.append(f"v({pre}x4.{n})={vdd * rng.randint(2):.3f}")
    for n in ("d16", "fb"):
        ic.append(f"v({n})={vdd * rng.randint(2):.3f}")
    return ".ic " + " ".join(ic)


def split_ic(vdd, seed):
    """The same random state for the split deck (leaves at top level, nets named as in the parent)."""
    return state_ic(vdd, seed).replace("xdiv.x1.", "x1.").replace("xdiv.x2.", "x2.").replace(
        "xdiv.x4.", "x4.").replace("xdiv.", "")


def tran_deck(hdr, net, vdd, f, amp, seed, split=False, cm_drop=CM_DROP):
    T = N_IN / f
    tmax = 1.0 / (STEPS * f)
    vcm = vdd - cm_drop
    lines = [f"* sqc_divider bench: {f / 1e9:.2f} GHz, {amp:.3f} V a side at vdd-{cm_drop:.2f} V, start state seed {seed}",
             f".include {hdr}", f".include {net}"]
    if split:
        lines += [f"Vd1 vd1 0 {vdd}", f"Vd2 vd2 0 {vdd}", f"Vd3 vd3 0 {vdd}", f"Vd4 vd4 0 {vdd}",
                  "X1 ip in h1p h1n vbn vd1 0 sqc_div2_cml",
                  "X2 h1p h1n h2p h2n vbn vd2 0 sqc_div2_cml",
                  "X3 h2p h2n ck1 vbn vd3 0 sqc_cml2cmos",
                  "X4 ck1 d16 fb vd4 0 sqc_div8_tspc",
                  split_ic(vdd, seed)]
        save = "v(d16) v(fb) i(vd1) i(vd2) i(vd3) i(vd4)"
    else:
        lines += [f".include {env.ROOT / 'spice' / 'sqc_divider.spice'}",
                  f"Vdd vdd 0 {vdd}",
                  "Xdiv ip in d16 fb vbn vdd 0 sqc_divider",
                  state_ic(vdd, seed)]
        save = ("v(ip) v(in) v(xdiv.h1p) v(xdiv.h1n) v(xdiv.h2p) v(xdiv.h2n) v(xdiv.ck1) "
                "v(xdiv.x4.c2) v(d16) v(fb) i(vdd)")
    lines += [
        "* bias stand-in: sqc_bias's unit current at the corner (sqc_env.unit_bias) into the diode-connected unit device",
        f"Ib 0 vbn {env.unit_bias()}",
        "XMb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        "* the I predriver: differential sinusoid, zero phase (rising crossings at k/f)",
        f"Vip ip 0 sin({vcm:.4f} {amp:.4f} {f:.6g})",
        f"Vin in 0 sin({vcm:.4f} {-amp:.4f} {f:.6g})",
        f"Cd16 d16 0 {C_OUT:.3g} ; wire to the band-search counter",
        f"Cfb fb 0 {C_OUT:.3g} ; wire to the PFD",
        ".options method=trap",
        f".tran {tmax:.4g} {T:.6g} 0 {tmax:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata wave.txt {save}",
        ".endc",
        ".end", ""]
    return "\n".join(lines), T


def read_wave(d):
    p = Path(d) / "wave.txt"
    with open(p) as fh:
        names = fh.readline().split()
    data = np.loadtxt(p, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, x, level, rising=True):
    """Times where x crosses level (linear interpolation), rising or falling."""
    y = x - level
    if rising:
        i = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        i = np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    return t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def divides(t, d16, fb, f, vdd):
    """True when each of the last 3 fb periods is 32 input periods and each of the last 5 d16
    periods 16 (within TOL of one input period: a missed or extra input cycle is a whole one,
    while the CML-to-CMOS stage's AC-coupled bias point may still move the delay by a few
    ps in a short run).
    Successive periods differ by a few ps (each TSPC stage's clock load depends on its
    state), so the periods printed are means over whole fb cycles."""
    tf = crossings(t, fb, vdd / 2)
    td = crossings(t, d16, vdd / 2)
    if len(tf) < 4 or len(td) < 6:
        return False, tf, td
    pf = np.diff(tf[-4:])
    pd = np.diff(td[-6:])
    ok = bool(np.all(np.abs(pf - 32 / f) < TOL / f) and np.all(np.abs(pd - 16 / f) < TOL / f))
    return ok, tf, td


def _trapz(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def last_before(ts, t):
    ts = ts[ts < t]
    if not len(ts):
        raise ValueError("no causing edge")
    return ts[-1]


def run_tran(d, hdr, net, vdd, name, f, amp, seed, split=False, cm_drop=CM_DROP):
    deck, T = tran_deck(hdr, net, vdd, f, amp, seed, split, cm_drop)
    env.ngspice(d, f"{name}.cir", deck)
    w = read_wave(d)
    (Path(d) / "wave.txt").rename(Path(d) / f"{name}.txt")
    return w, T


def sweep_ok(d, hdr, net, vdd, f_ghz):
    """One sweep point: nominal swing at f_ghz, its own start state; True if it divides."""
    w, _ = run_tran(d, hdr, net, vdd, f"sweep_{f_ghz:.2f}", f_ghz * 1e9, AMP, 10 + int(round(f_ghz * 4)))
    return divides(w["time"], w["v(d16)"], w["v(fb)"], f_ghz * 1e9, vdd)[0]


def trace_delay(w, tf, td, vdd):
    """Trace the last fb rising edge back through each stage to the input crossing that
    caused it (each stage's cause is its clock's last triggering edge before it).
    Returns the times of that input crossing, of the h2 and ck1 edges, and of the fb edge."""
    t = w["time"]
    vin = w["v(ip)"] - w["v(in)"]
    h1 = w["v(xdiv.h1p)"] - w["v(xdiv.h1n)"]
    h2 = w["v(xdiv.h2p)"] - w["v(xdiv.h2n)"]
    t_fb = tf[-1]
    t_d16 = last_before(td, t_fb)                                         # stage 3 clock: d16 rising
    t_c2 = last_before(crossings(t, w["v(xdiv.x4.c2)"], vdd / 2), t_d16)  # stage 2 clock: c2 rising
    t_ck1 = last_before(crossings(t, w["v(xdiv.ck1)"], vdd / 2), t_c2)    # stage 1 clock: ck1 rising
    t_h2 = last_before(crossings(t, h2, 0.0), t_ck1)                      # ck1 follows h2p rising
    t_h2any = np.sort(np.concatenate([crossings(t, h2, 0.0), crossings(t, h2, 0.0, False)]))
    assert abs(last_before(t_h2any, t_ck1) - t_h2) < 1e-15, "ck1 rising not after an h2 rising crossing"
    t_h1 = last_before(crossings(t, h1, 0.0), t_h2)                       # CML /2 toggles on rising crossings
    t_in = last_before(crossings(t, vin, 0.0), t_h1)
    return t_in, t_h2, t_ck1, t_fb


def nominal_delay(d):
    """The divider's delay (s) from the input's rising crossing to the fb edge it causes, at
    4 GHz and nominal swing, at the current corner: the settle bench's behavioural divider.
    Raises when the run does not divide by 32 or the trace fails."""
    vdd = env.vdd()
    hdr = env.header(d)
    net = env.netlist(d, LEAVES)
    w, _ = run_tran(d, hdr, net, vdd, "nom", F0, AMP, SEEDS["nom"])
    ok, tf, td = divides(w["time"], w["v(d16)"], w["v(fb)"], F0, vdd)
    if not ok:
        raise RuntimeError("divider: does not divide by 32 at 4 GHz")
    try:
        t_in, _, _, t_fb = trace_delay(w, tf, td, vdd)
    except (ValueError, AssertionError) as e:
        raise RuntimeError(f"divider: delay trace failed: {e}")
    return t_fb - t_in


def main():
    c = env.corner()
    vdd = env.vdd()
    d = env.run_dir("divider")
    hdr = env.header(d)
    net = env.netlist(d, LEAVES)
    out = {}
    bad = []
    t_cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    t_wall0 = time.time()

    # --- nominal: 4 GHz, nominal swing
    w, T = run_tran(d, hdr, net, vdd, "nom", F0, AMP, SEEDS["nom"])
    t = w["time"]
    ok, tf, td = divides(t, w["v(d16)"], w["v(fb)"], F0, vdd)
    if len(tf) < 4 or len(td) < 6:
        env.fail("nom: too few fb or d16 edges to measure")
    out["fb_period_ns"] = np.mean(np.diff(tf[-4:])) * 1e9
    out["d16_period_ns"] = np.mean(np.diff(td[-5:])) * 1e9   # 4 periods: whole fb cycles
    out["divides_nom"] = int(ok)
    if not ok:
        bad.append("does not divide by 32 at 4 GHz, nominal swing")
    try:
        t_in, t_h2, t_ck1, t_fb = trace_delay(w, tf, td, vdd)
        t_d16 = last_before(td, t_fb)
    except (ValueError, AssertionError) as e:
        env.fail(f"nom: delay trace failed: {e}")
    out["delay_ps"] = (t_fb - t_in) * 1e12
    out["delay_cml_ps"] = (t_h2 - t_in) * 1e12
    out["delay_cml2cmos_ps"] = (t_ck1 - t_h2) * 1e12
    out["delay_tspc_ps"] = (t_fb - t_ck1) * 1e12
    # the traced input crossing must be one of the ideal source's rising crossings k/f
    k = t_in * F0
    if abs(k - round(k)) > 0.01:
        env.fail(f"nom: traced input edge at {t_in:.4e} s is not a rising crossing of the source")
    # fb and d16 edges: 10-90 % rise times of the traced edges (into the 15 fF wires)
    def rise_ps(sig, t_edge):
        r10 = last_before(crossings(t, w[sig], 0.1 * vdd), t_edge)
        r90 = crossings(t, w[sig], 0.9 * vdd)
        r90 = r90[r90 > t_edge]
        if not len(r90):
            env.fail(f"nom: {sig} does not reach 90 % after its traced rising edge")
        return (r90[0] - r10) * 1e12
    out["fb_rise_ps"] = rise_ps("v(fb)", t_fb)
    out["d16_rise_ps"] = rise_ps("v(d16)", t_d16)
    # fb duty over the last period; cml2cmos output duty over the last 4 periods
    tff = crossings(t, w["v(fb)"], vdd / 2, False)
    t_fall = tff[tff > tf[-2]]
    if not len(t_fall) or t_fall[0] > tf[-1]:
        env.fail("nom: no fb falling edge in the last period")
    out["fb_duty_pct"] = 100 * (t_fall[0] - tf[-2]) / (tf[-1] - tf[-2])
    ckr = crossings(t, w["v(xdiv.ck1)"], vdd / 2)
    ckf = crossings(t, w["v(xdiv.ck1)"], vdd / 2, False)
    duties = []
    for a, b in zip(ckr[-5:-1], ckr[-4:]):
        fall = ckf[(ckf > a) & (ckf < b)]
        if len(fall) != 1:
            env.fail("nom: ck1 edges out of order")
        duties.append((fall[0] - a) / (b - a))
    out["ck1_duty_pct"] = 100 * float(np.mean(duties))
    # power over the last 3 fb periods (whole periods: every stage's activity averages out)
    m = (t >= tf[-4]) & (t <= tf[-1])
    out["power_mw"] = -_trapz(w["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd * 1e3

    # --- split: power by block
    w, T = run_tran(d, hdr, net, vdd, "split", F0, AMP, SEEDS["split"], split=True)
    t = w["time"]
    ok_s, tf_s, _ = divides(t, w["v(d16)"], w["v(fb)"], F0, vdd)
    if not ok_s:
        env.fail("split: the split deck does not divide (it must match nom)")
    m = (t >= tf_s[-4]) & (t <= tf_s[-1])
    span = t[m][-1] - t[m][0]
    pw = {k: -_trapz(w[f"i({k})"][m], t[m]) / span * vdd * 1e3 for k in ("vd1", "vd2", "vd3", "vd4")}
    out["power_div2_first_mw"] = pw["vd1"]
    out["power_div2_both_mw"] = pw["vd1"] + pw["vd2"]
    out["power_cml2cmos_mw"] = pw["vd3"]
    out["power_tspc_mw"] = pw["vd4"]

    # --- half swing at 4 GHz, nominal swing at 5 GHz
    w, _ = run_tran(d, hdr, net, vdd, "half", F0, AMP / 2, SEEDS["half"])
    ok, tf, _ = divides(w["time"], w["v(d16)"], w["v(fb)"], F0, vdd)
    out["divides_half_swing"] = int(ok)
    if not ok:
        bad.append("does not divide at 4 GHz with half the nominal swing")
    w, _ = run_tran(d, hdr, net, vdd, "f5g", 5e9, AMP, SEEDS["f5g"])
    ok, tf, _ = divides(w["time"], w["v(d16)"], w["v(fb)"], 5e9, vdd)
    out["divides_5ghz"] = int(ok)
    if not ok:
        bad.append("does not divide at 5 GHz, nominal swing")

    # --- the predriver's common mode: half swing at vdd-0.10 V and vdd-0.55 V (the clock is DC-coupled)
    ok_cm = []
    for i, drop in enumerate(CM_RANGE):
        w, _ = run_tran(d, hdr, net, vdd, f"cm{i}", F0, AMP / 2, SEEDS["half"] + 10 + i, cm_drop=drop)
        ok_cm.append(divides(w["time"], w["v(d16)"], w["v(fb)"], F0, vdd)[0])
    out["divides_cm_range"] = int(all(ok_cm))
    if not all(ok_cm):
        bad.append(f"does not divide at half swing with the input common mode at vdd-{CM_RANGE[0]} to vdd-{CM_RANGE[1]} V")

    # --- highest input frequency that divides: bisection between 5 GHz (passed above) and
    # F_TOP to 0.25 GHz; F_TOP itself is tried first (a pass there prints F_TOP: "at least")
    if out["divides_5ghz"]:
        lo, hi = 5.0, F_TOP
        if sweep_ok(d, hdr, net, vdd, hi):
            lo = hi
        while hi - lo > 0.26:
            mid = round((lo + hi) / 2 / 0.25) * 0.25
            if sweep_ok(d, hdr, net, vdd, mid):
                lo = mid
            else:
                hi = mid
        out["f_max_ghz"] = lo
    # --- the bottom of the oscillator's range, with margin: 3 GHz
    out["divides_3ghz"] = int(sweep_ok(d, hdr, net, vdd, 3.0))
    if not out["divides_3ghz"]:
        bad.append("does not divide at 3 GHz, nominal swing")

    # --- clock input capacitance of one sqc_div2_cml side (AC at the predriver's common mode)
    vcm = vdd - CM_DROP
    deck = "\n".join([
        "* sqc_div2_cml clock input capacitance",
        f".include {hdr}", f".include {net}",
        f"Vdd vdd 0 {vdd}", f"Ib 0 vbn {env.unit_bias()}", "XMb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        f"Vip ip 0 dc {vcm:.4f} ac 1", f"Vin in 0 dc {vcm:.4f}",
        "X1 ip in h1p h1n vbn vdd 0 sqc_div2_cml",
        "X2 h1p h1n h2p h2n vbn vdd 0 sqc_div2_cml",
        ".control", "ac lin 1 4e9 4e9",
        "let cin = -imag(i(vip))/(2*pi*4e9)",
        "print cin", ".endc", ".end", ""])
    v = env.values(env.ngspice(d, "cin.cir", deck))
    if "cin" not in v:
        env.fail("cin: no input capacitance printed")
    out["cin_ff"] = v["cin"] * 1e15

    out["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - t_cpu0
    out["wall_s"] = time.time() - t_wall0
    print(f"* corner {c}, vdd {vdd} V, {env.temp()} C")
    for k, v in out.items():
        if v is None or not np.isfinite(v):
            env.fail(f"figure {k} missing")
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    if bad:
        env.fail("; ".join(bad))


if __name__ == "__main__":
    main()
