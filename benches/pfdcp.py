#!/usr/bin/env python3
# ==========================================================================
# pfdcp.py: PFD, charge pump and filter: window, lock, spur
# ==========================================================================
"""The block bench of the PFD, the pump and the filter. The pump's currents and window and the
filter's fit are pfdcp_lib's (other benches take them too); the oscillator's band search and
gain are the oscillator bench's own (osc.band_search, osc.tuning). The bench's method and rows:
doc/benches.md, section pfdcp."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402
import pfdcp_lib as PL  # noqa: E402
import osc as OSC  # noqa: E402

ALL_CELLS = ["sqc_pfd", "sqc_cp", "sqc_lpf"]
F_REF = 125e6
WINDOW_VSTEP = 0.02                         # the bench's own sweep of codes 0, 4, 7 (ends interpolated)
XOR_OFFSETS = (0.0, 50e-12, 150e-12)        # design review R6: static offsets, fb after ref
LOCK_Q = 0.05e-15                           # in lock: under 0.05 fC a cycle (0.3 ps of I_cp)
N_CURVE = 5                                 # the band's tuning curve: points across the window


_sub = sqc_env.subdir


def _r1(d):
    """R1 of sqc_lpf: 1/Re(Y) at the vc port at 100 MHz (pfdcp_r1.sp)."""
    sub = _sub(d, "r1")
    g = sqc_env.values(sqc_env.run_deck(sub, "pfdcp_r1", cells=["sqc_lpf"])).get("g")
    if g is None or g <= 0:
        raise RuntimeError("R1 measurement missing")
    return 1.0 / g


def _lpf_check(d):
    """sqc_lpf alone: the comparators' trip points and static current (pfdcp_cmp.sp), the force
    from 0 V (pfdcp_force.sp)."""
    sub = _sub(d, "lpf")
    val = sqc_env.values(sqc_env.run_deck(sub, "pfdcp_cmp", cells=["sqc_lpf"]))
    val.update(sqc_env.values(sqc_env.run_deck(sub, "pfdcp_force")))
    need = ["near_lo_v", "near_hi_v", "iq", "vz1", "vc3", "vz3"]
    missing = [n for n in need if n not in val]
    if missing:
        raise RuntimeError(f"lpf measurements missing: {missing}")
    return {"near_lo_v": val["near_lo_v"], "near_hi_v": val["near_hi_v"],
            "lpf_static_ua": 1e6 * val["iq"],
            "force_v": val["vc3"],
            "force_err_1us_mv": 1e3 * abs(val["vz3"] - val["vz1"])}


def _transient(d, vmid):
    """pfdcp_reset.sp: loop A with ref and fb aligned, B with fb 100 ps after ref."""
    sub = _sub(d, "tran")
    vdd = sqc_env.vdd()
    ncyc = 5                      # one to settle the dynamic nodes, four measured
    val = sqc_env.values(sqc_env.run_deck(sub, "pfdcp_reset", cells=ALL_CELLS, vmid=vmid))
    need = [f"w{x}{k}" for x in "ud" for k in range(2, ncyc + 1)] + ["ipfd", "icp", "qa", "qb"]
    # a failed meas prints "failed" and keeps no value here: check every one
    missing = [n for n in need if n not in val]
    if missing:
        raise RuntimeError(f"transient measurements missing: {missing}")
    widths = [val[f"w{x}{k}"] for x in "ud" for k in range(2, ncyc + 1)]
    return {
        "reset_ps": 1e12 * float(np.mean(widths)),
        "reset_spread_ps": 1e12 * float(np.max(widths) - np.min(widths)),
        "power_mw": 1e3 * vdd * (val["ipfd"] + val["icp"]),
        "pfd_power_mw": 1e3 * vdd * val["ipfd"],
        "charge_fc": 1e15 * val["qb"] / (ncyc - 1),
        "charge_aligned_fc": 1e15 * val["qa"] / (ncyc - 1),
    }


def _edges(t, x, level, kind):
    """Crossing times of x through level ('rise' or 'fall'), linearly interpolated."""
    a, b = (x[:-1] < level) & (x[1:] >= level), (x[:-1] >= level) & (x[1:] < level)
    idx = np.nonzero(a if kind == "rise" else b)[0]
    return t[idx] + (level - x[idx]) * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def _lock_run(d, deck, vclock, offs, c1, c2):
    """pfdcp_lock.sp (three feedback offsets) or pfdcp_spur.sp (one); per copy: up XOR dn width
    (s) and charge into the filter (C) in the last whole cycle (c1, c2: the filter's capacitors),
    and vc over the last two cycles."""
    sub = _sub(d, deck)
    T = 1.0 / F_REF
    sqc_env.run_deck(sub, deck, cells=ALL_CELLS, vclock=vclock, tper=T,
                     **{f"off{k + 1}": o for k, o in enumerate(offs)})
    raw = np.loadtxt(Path(sub) / ("lock.txt" if deck == "pfdcp_lock" else "spur.txt"))
    t = raw[:, 0]
    h = sqc_env.vdd() / 2
    out = []
    n_edges = 3 if deck == "pfdcp_lock" else 4   # the decks run 3.5 and 4.5 reference periods
    t_end = 1e-9 + n_edges * T                # the last reference edge is at 1 ns + (n_edges - 1) T
    for c in range(len(offs)):
        up, dn, vc, iq, vz = (raw[:, 2 * (5 * c + k) + 1] for k in range(5))
        w0, w1 = t_end - T - 0.5e-9, t_end - 0.5e-9          # the last whole cycle, edges inside
        ur, uf = _edges(t, up, h, "rise"), _edges(t, up, h, "fall")
        dr, df = _edges(t, dn, h, "rise"), _edges(t, dn, h, "fall")
        sel = lambda e: e[(e > w0) & (e < w1)]
        ur, uf, dr, df = sel(ur), sel(uf), sel(dr), sel(df)
        if not (len(ur) == len(uf) == len(dr) == len(df) == 1):
            raise RuntimeError(f"pfdcp {deck}: copy {c + 1} has no single up and dn pulse in its last cycle")
        xor = abs(ur[0] - dr[0]) + abs(uf[0] - df[0])
        # charge into the filter over the last cycle, from the charge it holds (C2 vc + C1 vz)
        # half a nanosecond before one reference edge and before the next: exact where the
        # integral of the pump's ~100 ps pulses of current scatters by ~0.15 fC
        q = float(c2 * (np.interp(w1, t, vc) - np.interp(w0, t, vc)) + c1 * (np.interp(w1, t, vz) - np.interp(w0, t, vz)))
        m2 = t >= w1 - 2 * T
        out.append({"xor": xor, "q": q, "t": t[m2], "vc": vc[m2]})
    return out


def spur_dbc(t, vc, kvco):
    """Reference spur (dBc) from vc(t) over whole reference periods: the fundamental of the
    ripple (a residual ramp removed), A1, frequency-modulates the output by K_VCO A1, so each
    sideband is (K_VCO A1 / 2 f_ref) of the carrier."""
    T = 1.0 / F_REF
    n = int(np.floor((t[-1] - t[0]) / T + 1e-9))
    if n < 1:
        raise RuntimeError("spur: less than one reference period of vc")
    tt = np.linspace(t[-1] - n * T, t[-1], 400 * n + 1)
    v = np.interp(tt, t, vc)
    # the ramp from the ends, whole periods apart (a fitted line would take part of the ripple)
    v = v - (v[-1] - v[0]) * (tt - tt[0]) / (tt[-1] - tt[0])
    a1 = 2 * abs(np.trapezoid(v * np.exp(-2j * np.pi * F_REF * tt), tt)) / (n * T)
    return 20 * np.log10(kvco * a1 / (2 * F_REF)), a1


def margin_bound_deg(c1, c2):
    """The largest phase margin a loop with this filter can have, at any gain: the open loop
    (1 + s tz) / (s^2 (1 + s tp)) with tz = R1 C1 and tp = R1 C1 C2 / (C1 + C2) leads by
    atan(w tz) - atan(w tp), most at w = 1 / sqrt(tz tp): atan(sqrt(1 + b)) - atan(1 / sqrt(1 + b)),
    b = C1 / C2.  The sampling delay and the vc port's capacitance (in parallel with C2) only take
    from it."""
    r = np.sqrt(1.0 + c1 / c2)
    return float(np.degrees(np.arctan(r) - np.arctan(1.0 / r)))


def lock_and_spur(d, vclock, kvco_worst, kvco_lock):
    """The filter's capacitors and their margin bound; design review R6 offsets, then the loop at
    its zero-charge offset: spur and ripple."""
    _, c1, c2, _ = PL.filter_rc(d, vclock)    # the filter's capacitors (admittance fit)
    r1 = _lock_run(d, "pfdcp_lock", vclock, list(XOR_OFFSETS), c1, c2)
    q0, q50 = r1[0]["q"], r1[1]["q"]
    if not q50 > q0:
        raise RuntimeError("pfdcp: the charge a cycle does not rise as fb comes later (up wider)")
    slope = (q50 - q0) / 50e-12
    off0 = -q0 / slope                        # linear between the 0 and 50 ps runs
    print(f"pfdcp: charge {q0 * 1e15:.4f} fC at 0 ps, {q50 * 1e15:.4f} fC at 50 ps", file=sys.stderr)
    for _ in range(4):                        # Newton on the spur run's own charge a cycle
        r2 = _lock_run(d, "pfdcp_spur", vclock, [off0], c1, c2)
        print(f"pfdcp: offset {off0 * 1e12:.3f} ps, charge {r2[0]['q'] * 1e15:.4f} fC a cycle", file=sys.stderr)
        if abs(r2[0]["q"]) < LOCK_Q:
            break
        off0 -= r2[0]["q"] / slope
    else:
        raise RuntimeError(f"pfdcp: no offset with less than {LOCK_Q * 1e15:.2f} fC a cycle (lock)")
    s_w, a1 = spur_dbc(r2[0]["t"], r2[0]["vc"], kvco_worst)
    s_l, _ = spur_dbc(r2[0]["t"], r2[0]["vc"], kvco_lock)
    return {"c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "c1_over_c2": c1 / c2, "lpf_pm_bound_deg": margin_bound_deg(c1, c2)} | {
        f"xor_{int(round(o * 1e12))}_ps": r["xor"] * 1e12 for o, r in zip(XOR_OFFSETS, r1)} | {
        "lock_offset_ps": off0 * 1e12, "lock_charge_fc": r2[0]["q"] * 1e15,
        "ripple_mv": a1 * 1e3, "spur_dbc": s_w, "spur_lock_dbc": s_l}


def main():
    d = sqc_env.run_dir("pfdcp")
    try:
        sub = _sub(d, "cp_codes")
        v, cur = PL.sweep(sub, [0, PL.NOMINAL_CODE, 7], WINDOW_VSTEP)
        win = {c: PL.window_of(v, *cur[c]) for c in cur}
        lo, hi = win[PL.NOMINAL_CODE]
        vmid = 0.5 * (lo + hi)
        iu, idn = cur[PL.NOMINAL_CODE]
        icp = float(np.interp(vmid, v, 0.5 * (iu + idn)))
        mm = float(np.interp(vmid, v, (iu - idn) / (0.5 * (iu + idn))))
        r1 = _r1(d)
        lp = _lpf_check(d)
        tr = _transient(d, vmid)
        # the oscillator's gain: the band the search picks, its curve over the window
        band = OSC.band_search(d, vmid)[0]
        vcs, fc, kc, vc_lock, k_lock = OSC.tuning(d, band, lo, hi, N_CURVE)
        k_max = float(np.max(kc))
        sp = lock_and_spur(d, vc_lock, k_max, k_lock)
    except (RuntimeError, ValueError, OSError) as e:
        sqc_env.fail(str(e))
    cpu = sqc_env.cpu_s()
    print(f"window_lo_v = {lo:.4f}")
    print(f"window_hi_v = {hi:.4f}")
    for c in (0, 7):
        print(f"window{c}_lo_v = {win[c][0]:.4f}")
        print(f"window{c}_hi_v = {win[c][1]:.4f}")
    for c in (0, 7):
        a, b = cur[c]
        print(f"icp{c}_ua = {1e6 * float(np.interp(vmid, v, 0.5 * (a + b))):.2f}")
    print(f"icp_ua = {1e6 * icp:.2f}")
    print(f"mismatch_mid_pct = {100 * mm:.3f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"icp_r1_v = {icp * r1:.4f}")
    for k, x in list(lp.items()) + list(tr.items()):
        print(f"{k} = {x:.4f}")
    for k, x in sp.items():
        print(f"{k} = {x:.4f}")
    print(f"band = {band}")
    print(f"vc_lock_v = {vc_lock:.4f}")
    print(f"kvco_lock_mhz_v = {k_lock / 1e6:.2f}")
    print(f"kvco_max_mhz_v = {k_max / 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
