#!/usr/bin/env python3
# ==========================================================================
# pfdcp.py: PFD, charge pump and filter: window, lock, spur
# ==========================================================================
"""Imported by other benches: cp_currents(d, code) -> (v, i_up, i_dn), cp_window(d, code) ->
(v_lo, v_hi) (the 2 %-match window), window_of(v, i_up, i_dn), CELLS (what those two need).
The bench's method and rows: doc/benches.md, section pfdcp."""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

CELLS = ["sqc_cp"]                          # what cp_currents / cp_window need
ALL_CELLS = ["sqc_pfd", "sqc_cp", "sqc_lpf"]
F_REF = 125e6
WINDOW_VSTEP = 0.02                         # the bench's own sweep of codes 0, 4, 7 (ends interpolated)
XOR_OFFSETS = (0.0, 50e-12, 150e-12)        # design review R6: static offsets, fb after ref
LOCK_Q = 0.05e-15                           # in lock: under 0.05 fC a cycle (0.3 ps of I_cp)
NOMINAL_CODE = 4
MATCH = 0.02                                # |I_up - I_dn| <= 2 % of their mean
VSTEP = 0.005


_sub = sqc_env.subdir


def _bits(code):
    return [(code >> b) & 1 for b in (2, 1, 0)]


def _sweep(d, codes, vstep=VSTEP):
    """DC sweep of the pump output, one pump per (code, direction); returns
    v and {code: (i_up, i_dn)}."""
    vdd = sqc_env.vdd()
    hdr = sqc_env.header(d)
    net = sqc_env.netlist(d, CELLS)
    lines = [f"* sqc_cp up/down current against vc, corner {sqc_env.corner()}",
             f".include {hdr}", f".include {net}",
             # 1 TOhm from every node to ground (1.6 pA at most, 1e-8 of I_cp): without it the
             # one-sided DC states (a rail-bound dummy node) need gmin stepping at each point
             ".options rshunt=1e12",
             f"Vdd vdd 0 {vdd}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0", "Vo vo 0 0.9"]
    vecs = []
    for c in codes:
        b = ["hi" if x else "lo" for x in _bits(c)]
        # up on: up = 1, upb = 0, dn = 0, dnb = 1
        lines.append(f"Xu{c} hi lo lo hi ou{c} hi {b[0]} {b[1]} {b[2]} vdd 0 sqc_cp")
        lines.append(f"Vpu{c} vo ou{c} 0")
        # down on: up = 0, upb = 1, dn = 1, dnb = 0
        lines.append(f"Xd{c} lo hi hi lo od{c} hi {b[0]} {b[1]} {b[2]} vdd 0 sqc_cp")
        lines.append(f"Vpd{c} vo od{c} 0")
        vecs += [f"iu{c}", f"id{c}"]
    lets = [f"let iu{c} = 0 - i(vpu{c})" for c in codes] + [f"let id{c} = i(vpd{c})" for c in codes]
    lines += [".control", f"dc vo 0.2 1.6 {vstep}"] + lets + \
             ["wrdata cpdc.txt " + " ".join(vecs), ".endc", ".end"]
    (Path(d) / "cpdc.txt").unlink(missing_ok=True)
    sqc_env.ngspice(d, "cpdc.sp", "\n".join(lines) + "\n")
    raw = np.loadtxt(Path(d) / "cpdc.txt")
    v = raw[:, 0]
    out = {}
    for k, c in enumerate(codes):
        out[c] = (raw[:, 4 * k + 1], raw[:, 4 * k + 3])
    if len(v) < int(1.4 / vstep) or not np.all(np.isfinite(raw)):
        raise RuntimeError("cp sweep: incomplete data")
    return v, out


def window_of(v, iu, idn):
    """Largest interval where |iu - idn| <= MATCH * mean, ends interpolated."""
    mean = 0.5 * (iu + idn)
    err = np.abs(iu - idn) - MATCH * np.abs(mean)
    ok = (err <= 0) & (mean > 0)
    best, start = None, None
    for k in range(len(v) + 1):
        if k < len(v) and ok[k]:
            if start is None:
                start = k
        elif start is not None:
            if best is None or (k - 1 - start) > (best[1] - best[0]):
                best = (start, k - 1)
            start = None
    if best is None or best[1] == best[0]:
        raise RuntimeError("cp window: no interval where up and down match within 2 %")
    a, b = best

    def edge(i, j):  # crossing of err between grid points i (outside) and j (inside)
        return v[i] + (v[j] - v[i]) * err[i] / (err[i] - err[j])
    lo = edge(a - 1, a) if a > 0 else v[a]
    hi = edge(b + 1, b) if b < len(v) - 1 else v[b]
    return float(lo), float(hi)


def cp_currents(d, code=NOMINAL_CODE, vstep=VSTEP):
    """vc grid (V), I_up and I_dn (A, both positive) of the pump at the current corner
    (vstep: the sweep's step, 5 mV unless a bench needs fewer points)."""
    sub = _sub(d, f"cp_currents_c{code}")
    v, out = _sweep(sub, [code], vstep)
    return v, out[code][0], out[code][1]


def cp_window(d, code=NOMINAL_CODE):
    """(v_lo, v_hi) of the pump's 2 %-match window at the current corner."""
    sub = _sub(d, f"cp_window_c{code}")
    v, out = _sweep(sub, [code])
    return window_of(v, *out[code])


def _r1(d):
    """R1 of sqc_lpf: 1/Re(Y) at the vc port at 100 MHz (C1 is 0.1 kOhm there)."""
    sub = _sub(d, "r1")
    vdd = sqc_env.vdd()
    deck = "\n".join([
        f"* R1 of sqc_lpf, corner {sqc_env.corner()}",
        f".include {sqc_env.header(sub)}", f".include {sqc_env.netlist(sub, ['sqc_lpf'])}",
        f"Vdd vdd 0 {vdd}", "Vf force 0 0",
        "Vt vt 0 dc 0.85 ac 1", "Vm vt vc 0",
        "Xf vc force nlo nhi vdd 0 sqc_lpf",
        ".control", "ac lin 1 100meg 100meg",
        "let y = i(vm)", "let g = real(y)", "print g", ".endc", ".end"]) + "\n"
    log = sqc_env.ngspice(sub, "r1.sp", deck)
    g = sqc_env.values(log).get("g")
    if g is None or g <= 0:
        raise RuntimeError("R1 measurement missing")
    return 1.0 / g


def _lpf_check(d):
    """sqc_lpf alone: the comparators' trip points (DC sweep of vc) and the force
    (vc and C1 from 0 V, force raised at 10 ns, pump absent)."""
    sub = _sub(d, "lpf")
    vdd = sqc_env.vdd()
    inc = [f".include {sqc_env.header(sub)}", f".include {sqc_env.netlist(sub, ['sqc_lpf'])}"]
    deck = "\n".join([f"* sqc_lpf comparators, corner {sqc_env.corner()}"] + inc + [
        f"Vdd vdd 0 {vdd}", "Vf force 0 0", "Vt vc 0 0.9",
        "Xf vc force nlo nhi vdd 0 sqc_lpf",
        ".control", f"dc vt 0 {vdd} 0.001",
        f"meas dc near_lo_v when v(nlo)={vdd / 2} fall=1",
        f"meas dc near_hi_v when v(nhi)={vdd / 2} rise=1",
        "print near_lo_v near_hi_v", "op", "let iq = 0 - i(vdd)", "print iq",
        ".endc", ".end"]) + "\n"
    val = sqc_env.values(sqc_env.ngspice(sub, "cmp.sp", deck))
    deck = "\n".join([f"* sqc_lpf force, corner {sqc_env.corner()}"] + inc + [
        ".options method=trap",
        f"Vdd vdd 0 {vdd}", f"Vf force 0 pwl(0 0 10n 0 10.1n {vdd})",
        "Xf vc force nlo nhi vdd 0 sqc_lpf",
        ".ic v(vc)=0 v(xf.vz)=0",
        ".tran 1n 3.01u 0 1n",
        ".control", "run",
        "meas tran vz1 find v(xf.vz) at=1.01u",
        "meas tran vc3 find v(vc) at=3.01u",
        "meas tran vz3 find v(xf.vz) at=3.01u",
        "print vz1 vc3 vz3", ".endc", ".end"]) + "\n"
    val.update(sqc_env.values(sqc_env.ngspice(sub, "force.sp", deck)))
    need = ["near_lo_v", "near_hi_v", "iq", "vz1", "vc3", "vz3"]
    missing = [n for n in need if n not in val]
    if missing:
        raise RuntimeError(f"lpf measurements missing: {missing}")
    return {"near_lo_v": val["near_lo_v"], "near_hi_v": val["near_hi_v"],
            "lpf_static_ua": 1e6 * val["iq"],
            "force_v": val["vc3"],
            "force_err_1us_mv": 1e3 * abs(val["vz3"] - val["vz1"])}


def _transient(d, vmid):
    """Two PFD+CP+LPF loops: A with ref and fb aligned, B with ref 100 ps ahead."""
    sub = _sub(d, "tran")
    vdd = sqc_env.vdd()
    T = 8e-9
    ncyc = 5                      # one to settle the dynamic nodes, four measured
    tstop = 2e-9 + ncyc * T
    lines = [f"* PFD + CP + LPF, corner {sqc_env.corner()}",
             f".include {sqc_env.header(sub)}", f".include {sqc_env.netlist(sub, ALL_CELLS)}",
             ".options method=trap",
             f"Vdd vdd 0 {vdd}", f"Vpa vdd vpa 0", f"Vca vdd vca 0", f"Vpb vdd vpb 0", f"Vcb vdd vcb 0",
             f"Vhi hi 0 {vdd}", "Vlo lo 0 0",
             f"Vref ref 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)",
             f"Vfba fba 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)",
             f"Vfbb fbb 0 pulse(0 {vdd} 2.1n 50p 50p 3.95n 8n)"]
    for s, fb in (("a", "fba"), ("b", "fbb")):
        lines += [f"Xp{s} ref {fb} up{s} upb{s} dn{s} dnb{s} vp{s} 0 sqc_pfd",
                  f"Xc{s} up{s} upb{s} dn{s} dnb{s} o{s} hi hi lo lo vc{s} 0 sqc_cp",
                  f"Vq{s} o{s} f{s} 0",
                  f"Xl{s} f{s} lo nlo{s} nhi{s} vdd 0 sqc_lpf"]
    ic = " ".join(f"v(f{s})={vmid:.4f} v(xl{s}.vz)={vmid:.4f}" for s in "ab")
    lines.append(f".ic {ic}")
    t0, t1 = 2e-9 + T - 1e-9, 2e-9 + ncyc * T - 1e-9      # four whole cycles
    h = vdd / 2
    meas = []
    for s in ("a",):
        for k in range(2, ncyc + 1):
            meas.append(f"meas tran wu{k} trig v(up{s}) val={h} rise={k} targ v(up{s}) val={h} fall={k}")
            meas.append(f"meas tran wd{k} trig v(dn{s}) val={h} rise={k} targ v(dn{s}) val={h} fall={k}")
    meas += [f"meas tran ipfd avg i(vpa) from={t0} to={t1}",
             f"meas tran icp avg i(vca) from={t0} to={t1}",
             f"meas tran qb integ i(vqb) from={t0} to={t1}",
             f"meas tran qa integ i(vqa) from={t0} to={t1}"]
    names = [m.split()[2] for m in meas]
    lines += [f".tran 1p {tstop} 0 5p", ".control", "run"] + meas + \
             [f"print {n}" for n in names] + [".endc", ".end"]
    log = sqc_env.ngspice(sub, "tran.sp", "\n".join(lines) + "\n")
    val = sqc_env.values(log)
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


def _lock_run(d, deck, vclock, offs):
    """pfdcp_lock.sp (three feedback offsets) or pfdcp_spur.sp (one); per copy: up XOR dn width
    (s) and charge into the filter (C) in the last whole cycle, and vc over the last two cycles."""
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
        up, dn, vc, iq = (raw[:, 2 * (4 * c + k) + 1] for k in range(4))
        w0, w1 = t_end - T - 0.5e-9, t_end - 0.5e-9          # the last whole cycle, edges inside
        ur, uf = _edges(t, up, h, "rise"), _edges(t, up, h, "fall")
        dr, df = _edges(t, dn, h, "rise"), _edges(t, dn, h, "fall")
        sel = lambda e: e[(e > w0) & (e < w1)]
        ur, uf, dr, df = sel(ur), sel(uf), sel(dr), sel(df)
        if not (len(ur) == len(uf) == len(dr) == len(df) == 1):
            raise RuntimeError(f"pfdcp {deck}: copy {c + 1} has no single up and dn pulse in its last cycle")
        xor = abs(ur[0] - dr[0]) + abs(uf[0] - df[0])
        m = (t >= w0) & (t <= w1)
        q = np.trapezoid(iq[m], t[m])         # i(vq): from the pump's output into the filter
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
    v = v - np.polyval(np.polyfit(tt, v, 1), tt)
    a1 = 2 * abs(np.trapezoid(v * np.exp(-2j * np.pi * F_REF * tt), tt)) / (n * T)
    return 20 * np.log10(kvco * a1 / (2 * F_REF)), a1


def lock_and_spur(d, vclock, kvco_worst, kvco_lock):
    """Design review R6 offsets, then the loop at its zero-charge offset: spur and ripple."""
    r1 = _lock_run(d, "pfdcp_lock", vclock, list(XOR_OFFSETS))
    q0, q50 = r1[0]["q"], r1[1]["q"]
    if not q50 > q0:
        raise RuntimeError("pfdcp: the charge a cycle does not rise as fb comes later (up wider)")
    slope = (q50 - q0) / 50e-12
    off0 = -q0 / slope                        # linear between the 0 and 50 ps runs
    for _ in range(3):                        # Newton on the spur run's own charge a cycle
        r2 = _lock_run(d, "pfdcp_spur", vclock, [off0])
        if abs(r2[0]["q"]) < LOCK_Q:
            break
        off0 -= r2[0]["q"] / slope
    else:
        raise RuntimeError(f"pfdcp: no offset with less than {LOCK_Q * 1e15:.2f} fC a cycle (lock)")
    s_w, a1 = spur_dbc(r2[0]["t"], r2[0]["vc"], kvco_worst)
    s_l, _ = spur_dbc(r2[0]["t"], r2[0]["vc"], kvco_lock)
    return {f"xor_{int(round(o * 1e12))}_ps": r["xor"] * 1e12 for o, r in zip(XOR_OFFSETS, r1)} | {
        "lock_offset_ps": off0 * 1e12, "lock_charge_fc": r2[0]["q"] * 1e15,
        "ripple_mv": a1 * 1e3, "spur_dbc": s_w, "spur_lock_dbc": s_l}


def main():
    d = sqc_env.run_dir("pfdcp")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        sub = _sub(d, "cp_codes")
        v, cur = _sweep(sub, [0, NOMINAL_CODE, 7], WINDOW_VSTEP)
        win = {c: window_of(v, *cur[c]) for c in cur}
        lo, hi = win[NOMINAL_CODE]
        vmid = 0.5 * (lo + hi)
        iu, idn = cur[NOMINAL_CODE]
        icp = float(np.interp(vmid, v, 0.5 * (iu + idn)))
        mm = float(np.interp(vmid, v, (iu - idn) / (0.5 * (iu + idn))))
        r1 = _r1(d)
        lp = _lpf_check(d)
        tr = _transient(d, vmid)
        # the oscillator's gain: the band the search picks, its curve over the window
        import model as M
        band, _, _, _ = M.band_search(d, vmid)
        vcs, fc, kc, vc_lock, k_lock = M.tuning(d, band, lo, hi, n=5)
        k_max = float(np.max(kc))
        sp = lock_and_spur(d, vc_lock, k_max, k_lock)
    except (RuntimeError, ValueError, OSError) as e:
        sqc_env.fail(str(e))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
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
