#!/usr/bin/env python3
# ==========================================================================
# model.py: the loop's phase-domain model from measured blocks
# ==========================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as E  # noqa: E402
import qvco_lib as Q  # noqa: E402
import loop_lib  # noqa: E402
import pfdcp_lib as PL  # noqa: E402
import osc as OSC  # noqa: E402
import sqc_pll as P  # noqa: E402
import sqc_vco_noise as V  # noqa: E402
import sqc_lock as LK  # noqa: E402
import sqc_jitter as J  # noqa: E402
import divider as DIV  # noqa: E402

F_REF = 125e6
N_DIV = 32
F_OUT = N_DIV * F_REF
CELLS = loop_lib.LEAVES                 # every leaf of the loop (the lock bench's list)
PUMP_VSTEP = 0.02                       # pump sweep step (V): currents against vc
N_CURVE = 7                             # tuning-curve points across the pump's window
N_PHASES = 16                           # the oscillator's bias points over a cycle
KICK_Q = 1e-3 * 4e-12                   # kick_i (kick_w + kick_tr) of model_isf.sp: 4 fC
KICK_T0, T_ISF = 16e-9, 52e-9
# Reference: a 125 MHz source with -130 dBc/Hz at 10 kHz and -150 dBc/Hz from 1 MHz (an
# assumption that the datasheet states), straight on a log axis between.
REF_PN = [(10e3, -130.0), (1e6, -150.0)]
# PFD: edge-jitter estimate in stages of its output inverter (its .noise at the trip point over
# its edge rate), for each path (TSPC catch, w, v, output).  The divider and the buffer have
# their own stages' figures (divider_jitter, buffer_jitter).
STAGES_PFD = 4
# The divider's path from the oscillator's edge to fb, one edge a stage (model_div_noise.sp):
# (name, output trace in the divider's transient, its switching level: 'diff' for a CML pair's
# zero crossing, 'half' for vdd/2; the input of the divider bench's nominal run).
DIV_STAGES = [("d1", ("v(xdiv.h1p)", "v(xdiv.h1n)"), "diff"), ("d2", ("v(xdiv.h2p)", "v(xdiv.h2n)"), "diff"),
              ("y", ("v(xdiv.x3.y)",), "half"), ("ck1", ("v(xdiv.ck1)",), "half"),
              ("qb1", ("v(xdiv.x4.qb1)",), "half"), ("c2", ("v(xdiv.x4.c2)",), "half"),
              ("qb2", ("v(xdiv.x4.qb2)",), "half"), ("d16", ("v(d16)",), "half"),
              ("n23", ("v(xdiv.x4.n23)",), "half"), ("qb3", ("v(xdiv.x4.qb3)",), "half"),
              ("qf", ("v(xdiv.x4.qf)",), "half"), ("fb", ("v(fb)",), "half")]
DIV_CELLS = ["sqc_div2_cml", "sqc_cml2cmos", "sqc_div8_tspc"]
F_NOISE_HI = 200e9                      # top of the .noise spectra of the edge stages
# Pushing (model_push.sp): the unit current, and the core current alone, scaled by 1 -+ DSCALE.
DSCALE = 0.05
# The core source's drain in the bias-noise deck: the core's bottom node (0.53-0.54 V at tt in the
# pushing runs, `vnbot_v`); its current hardly moves with it (saturated).
VNBOT = 0.5
T_PUSH, NCYC_PUSH = 10e-9, 32
LOCK_DELAY = 100e-12                    # lock detector: up XOR dn narrower than this
F_LO, F_HI = 10e3, 40e6                 # jitter integration band


def _cols(path, n):
    raw = np.loadtxt(path)
    return raw[:, 0], [raw[:, 2 * k + 1] for k in range(n)]


# ---------------------------------------------------------------- blocks
def pump(d):
    v, iu, idn = PL.cp_currents(d, vstep=PUMP_VSTEP)
    lo, hi = PL.window_of(v, iu, idn)
    return v, iu, idn, lo, hi


def pfd(d, vc):
    s = E.subdir(d, "pfd")
    v = E.values(E.run_deck(s, "model_pfd", cells=["sqc_pfd", "sqc_cp"], vclock=vc))
    s2 = E.subdir(d, "pfd_noise")
    vn = E.values(E.run_deck(s2, "model_pfd_noise", cells=["sqc_pfd"]))
    need = {"wu", "wd", "tu1", "tu2"} - set(v) | {"vtrip", "onoise_total"} - set(vn)
    if need:
        raise RuntimeError(f"PFD measurements missing: {sorted(need)}")
    sr = 0.6 * E.vdd() / (v["tu2"] - v["tu1"])
    return {"t_rst": 0.5 * (v["wu"] + v["wd"]), "sr": sr, "vn": vn["onoise_total"],
            "sigma_stage": vn["onoise_total"] / sr}


def cp_noise(d, vc):
    s = E.subdir(d, "cp_noise")
    E.run_deck(s, "model_cp_noise", cells=["sqc_cp"], vclock=vc)
    f, (on,) = _cols(s / "cp_on.txt", 1)
    _, (off,) = _cols(s / "cp_off.txt", 1)
    return f, on ** 2, off ** 2


def pump_noise_eff(f, f_n, s_on, s_off, duty):
    """Time-averaged pump noise (A^2/Hz) at offsets f: the on-state noise gated by the reset
    pulse (duty d, Fourier coefficients d sinc(k d)) folds down from every harmonic of f_ref;
    the off-state noise (output isolated) the rest of the cycle."""
    lf, ls_on, ls_off = np.log(f_n), np.log(s_on), np.log(s_off)
    on = lambda x: np.exp(np.interp(np.log(np.maximum(x, f_n[0])), lf, ls_on, right=ls_on[-1]))
    off = lambda x: np.exp(np.interp(np.log(np.maximum(x, f_n[0])), lf, ls_off, right=ls_off[-1]))
    kmax = int(np.ceil(4.0 / duty))
    total = np.zeros_like(f)
    for k in range(-kmax, kmax + 1):
        ck = duty * np.sinc(k * duty)
        total += ck ** 2 * on(np.abs(f + k * F_REF))
    return total + (1 - duty) ** 2 * off(f)


BIAS_CELLS = ["sqc_bgr", "sqc_bias"]


def qvco_biased(band, vc):
    """qvco_lib's oscillator block at band and vc with the project's own bias cells (sqc_bgr into
    sqc_bias) in place of its 50 uA stand-in, as the top and the tuning curve have them: at ss
    the unit current is 43 uA (I = vbg/R), and sqc_vref's taps and the core current follow it."""
    import re
    lines = Q.qvco_block(E.vdd(), band, vc=vc).splitlines()
    keep = [l for l in lines if not re.match(r"(?i)^\s*(ibias|xmbias)\b", l)]
    if len(keep) != len(lines) - 2:
        raise RuntimeError("qvco_lib's block: its bias stand-in (Ibias, XMbias) not found")
    return "\n".join(keep + [f"Vddb vddb 0 {E.vdd()} ; the bias cells' own supply: the oscillator's power stays its own",
                             "Xbgr vbg vddb 0 sqc_bgr ; the bandgap, as in the top",
                             "Xbias vbg vbn vbp vddb 0 sqc_bias ; the bias cell, as in the top"]) + "\n"


def oscillator(d, band, vc, f_est):
    """ISF from kicks and the sources at the cycle's bias points; returns the phase noise
    (function of offset), the power and the pieces."""
    vdd = E.vdd()
    period = 1.0 / f_est
    sep = (6.0 + 1.0 / 24.0) * period
    s = E.subdir(d, "isf")
    E.run_deck(s, "model_isf", cells=Q.CELLS + BIAS_CELLS, extra=qvco_biased(band, vc) + Q.ic_line("lag"),
               kick_sep=sep, kick_t0=KICK_T0, kick_dq=period / 4)
    t, (ip, in_, qp, qn, c1, c2, c3, c4, idd) = _cols(s / "isf.txt", 9)
    n_k = int((T_ISF - KICK_T0 - 2e-12) / sep) + 1
    t_k = KICK_T0 + np.arange(n_k) * sep + 1e-12 + 1.5e-12   # centre of each kick's charge
    x_h, h2 = V.isf_from_kicks(t, [ip - in_, qp - qn], t_k, KICK_Q)
    h = 0.5 * h2                      # a kick pair: I's and Q's at the same phase
    cr = V.rising_crossings(t, ip - in_)
    pre = cr[(cr > KICK_T0 - 12 * period) & (cr < KICK_T0 - period)]
    if len(pre) < 6:
        raise RuntimeError("oscillator: too few cycles before the first kick")
    f0 = (len(pre) - 1) / (pre[-1] - pre[0])
    m = (t >= pre[0]) & (t <= pre[-1])
    p_osc = -np.trapezoid(idd[m], t[m]) / (pre[-1] - pre[0]) * vdd
    # bias points: N_PHASES instants of the last whole cycle before the first kick
    x_s = np.arange(N_PHASES) / N_PHASES
    ts = pre[-2] + x_s * (pre[-1] - pre[-2])
    nodes = {"vip": ip, "vin": in_, "vqp": qp, "vqn": qn, "vcm1": c1, "vcm2": c2, "vcm3": c3, "vcm4": c4}
    bias = {k: np.interp(ts, t, w) for k, w in nodes.items()}
    src = {"vip": "vhip", "vin": "vhin", "vqp": "vhqp", "vqn": "vhqn",
           "vcm1": "vhc1", "vcm2": "vhc2", "vcm3": "vhc3", "vcm4": "vhc4"}
    ctl = [".control"]
    for j in range(N_PHASES):
        ctl += [f"alter {src[k]} dc = {bias[k][j]:.6f}" for k in src]
        ctl += ["noise v(nd) vin lin 2 1e3 1e6", f"setplot noise{4 * j + 1}",
                f"let na{j} = onoise_spectrum[0]", f"let nb{j} = onoise_spectrum[1]", f"print na{j} nb{j}",
                "noise v(nd) vin lin 2 4e9 4.001e9", f"setplot noise{4 * j + 3}",
                f"let nw{j} = onoise_spectrum[0]", f"print nw{j}"]
    ctl += [".endc"]
    s2 = E.subdir(d, "osc_noise")
    extra = "\n".join([qvco_biased(band, vc)] + ctl)
    v = E.values(E.run_deck(s2, "model_osc_noise", cells=Q.CELLS + BIAS_CELLS, extra=extra))
    try:
        s_w = np.array([v[f"nw{j}"] ** 2 for j in range(N_PHASES)])
        s_a = np.array([v[f"na{j}"] ** 2 for j in range(N_PHASES)])
        s_b = np.array([v[f"nb{j}"] ** 2 for j in range(N_PHASES)])
    except KeyError as e:
        raise RuntimeError(f"oscillator noise at bias point {e} not measured")
    s_fl = np.maximum(s_a - s_b, 0.0) * 1e3 / (1 - 1e-3)   # 1/f part at 1 Hz: 1 kHz less 1 MHz
    s_coil = 0.0                       # the coils are in the noise deck: their loss is in s_w
    pn = lambda f: V.phase_noise(f, x_h, h, x_s, s_w, s_fl, s_coil, cores=2)
    # the tank's common mode and swing over that cycle (the buffer's input in buffer_jitter)
    m1 = (t >= pre[-2]) & (t <= pre[-1])
    tank_cm = float(np.mean(0.5 * (ip[m1] + in_[m1])))
    tank_amp = float(0.25 * (np.max(ip[m1] - in_[m1]) - np.min(ip[m1] - in_[m1])))
    return {"pn": pn, "f0": f0, "p_osc": p_osc, "x_h": x_h, "h": h, "s_w": s_w, "s_fl": s_fl,
            "s_coil": s_coil, "n_kicks": n_k, "tank_cm": tank_cm, "tank_amp": tank_amp}


# ---------------------------------------------------------------- edge stages: own noise
def _slew_at(t, x, level, t_before, t_after=None):
    """|dx/dt| (V/s) at x's last crossing of level (either way) before t_before (and after
    t_after), from the two samples around it; and the crossing's time."""
    y = x - level
    k = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    tc = t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    ok = (tc < t_before) & (tc > (t_after if t_after is not None else -np.inf))
    if not np.any(ok):
        raise RuntimeError("edge stage: no crossing before the next stage's")
    j = k[ok][-1]
    return abs((x[j + 1] - x[j]) / (t[j + 1] - t[j])), float(tc[ok][-1])


def stage_jitter(f, s_v, slew, swing):
    """One stage's edge jitter (s rms): its own output noise (s_v, V^2/Hz on f) over the band
    its edge sees, from F_LO (the jitter band's lower edge) to the edge's own bandwidth
    0.35 / t_r, t_r = 0.8 swing / slew (its 10-90 % time: noise faster than the edge averages
    out over it), over the slew at the switching point (sqc_pll.edge_jitter).  Estimates: a
    trip-point .noise counts a node's slow noise with its static gain.  Returns sigma, v_n, the
    band's top."""
    f_b = 0.35 / (0.8 * swing / slew)
    v_n = np.sqrt(P.band_power(f, s_v, F_LO, min(f_b, F_NOISE_HI)))
    return P.edge_jitter(v_n, slew), v_n, f_b


def _spectrum(path):
    raw = np.loadtxt(path)
    return raw[:, 0], raw[:, 1] ** 2


def divider_jitter(d):
    """The divider's delay and edge jitter from its own devices.  The divider bench's nominal
    run (4 GHz, the I predriver's common mode and swing, a seeded start state) traced back from
    the last fb edge through every stage (each stage's edge is its output's last crossing
    before the next stage's); each stage's noise at its switching point (model_div_noise.sp)
    over its slew there; sigma_div^2 is the sum over the stages (sqc_pll.chain_jitter)."""
    vdd = E.vdd()
    s = E.subdir(d, "divider")
    hdr, net = E.header(s), E.netlist(s, DIV_CELLS)
    deck, _ = DIV.tran_deck(hdr, net, vdd, DIV.F0, DIV.AMP, DIV.SEEDS["nom"])
    more = " ".join(sorted({n for _, tr, _ in DIV_STAGES for n in tr}))
    deck = deck.replace("wrdata wave.txt ", f"wrdata wave.txt {more} ", 1)
    E.ngspice(s, "nom.cir", deck)
    w = DIV.read_wave(s)
    t = w["time"]
    ok, tf, td = DIV.divides(t, w["v(d16)"], w["v(fb)"], DIV.F0, vdd)
    if not ok:
        raise RuntimeError("divider: does not divide by 32 at 4 GHz")
    try:
        t_in, _, _, t_fb = DIV.trace_delay(w, tf, td, vdd)
    except (ValueError, AssertionError) as e:
        raise RuntimeError(f"divider: delay trace failed: {e}")
    # each stage's edge, from fb back to the input crossing
    slew, swing, t_next = {}, {}, t_fb + 1e-15
    for name, tr, lvl in reversed(DIV_STAGES):
        x = w[tr[0]] - w[tr[1]] if lvl == "diff" else w[tr[0]]
        m = t > t[-1] / 2
        swing[name] = float(np.max(x[m]) - np.min(x[m]))
        slew[name], t_next = _slew_at(t, x, 0.0 if lvl == "diff" else vdd / 2, t_next, t_in)
    # the second divide-by-2's clock: the first one's output levels
    m = t > t[-1] / 2
    s2 = E.subdir(d, "div_noise")
    v = E.values(E.run_deck(s2, "model_div_noise", cells=DIV_CELLS, ibias=E.unit_bias(),
                            ck1hi=vdd - DIV.CM_DROP + DIV.AMP, ck1lo=vdd - DIV.CM_DROP - DIV.AMP,
                            ck2hi=float(np.max(w["v(xdiv.h1p)"][m])), ck2lo=float(np.min(w["v(xdiv.h1p)"][m])),
                            cout=DIV.C_OUT))
    need = {f"t_{k}" for k in ("c2", "qb1", "qb2", "qb3", "c2b", "d16", "qf", "n23", "fb")} - set(v)
    if need:
        raise RuntimeError(f"divider noise: trip points not found: {sorted(need)}")
    out = {"t_div": t_fb - t_in, "stages": {}}
    for name, _, _ in DIV_STAGES:
        f, sv = _spectrum(s2 / f"n_{name}.txt")
        sig, vn, fb_ = stage_jitter(f, sv, slew[name], swing[name])
        out["stages"][name] = {"sigma": sig, "vn": vn, "slew": slew[name], "f_band": fb_}
    out["sigma"] = P.chain_jitter([x["sigma"] for x in out["stages"].values()])
    return out


def buffer_jitter(d, cm, amp):
    """The output buffer's edge jitter from its own devices (model_buf_noise.sp): each stage's
    noise at its balanced switching point over its slew at the crossings of a tank-like drive
    (the oscillator's common mode and swing at the lock point, from the ISF run)."""
    s = E.subdir(d, "buf_noise")
    E.run_deck(s, "model_buf_noise", cells=["sqc_buf", "sqc_div2_cml"], ibias=E.unit_bias(),
               fcm=round(cm, 4), famp=round(amp, 4), cser=loop_lib.C_SER)
    raw = np.loadtxt(s / "buf_tran.txt")
    t = raw[:, 0]
    out = {"stages": {}}
    for name, col in (("pre", 3), ("out", 5)):
        x = raw[:, col]
        m = t > t[-1] / 2
        y = x[m]
        k = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
        if len(k) < 4:
            raise RuntimeError(f"buffer: too few crossings of its {name} stage")
        sr = float(np.median(np.abs((y[k + 1] - y[k]) / np.diff(t[m])[k])))
        f, sv = _spectrum(s / f"n_{name}.txt")
        sig, vn, fb_ = stage_jitter(f, sv, sr, float(np.max(y) - np.min(y)))
        out["stages"][name] = {"sigma": sig, "vn": vn, "slew": sr, "f_band": fb_}
    out["sigma"] = P.chain_jitter([x["sigma"] for x in out["stages"].values()])
    return out


# ---------------------------------------------------------------- bias and core current
def core_source():
    """The oscillator's core current source as sqc_qvco has it, for the bias-noise deck (its
    current through node dcs, its gate on gcs): the core-current DAC (sqc_idac, at the corner's
    amplitude code, qvco_lib.amp_code) or a single mirror device (XMcs).  Returns the deck
    lines and the leaf cells they need."""
    import re
    text = (E.ROOT / "spice" / "sqc_qvco.spice").read_text()
    md = re.search(r"(?im)^X\S*\s+nbot\s+((?:a\d+\s+)*)vbn\s+(vdd\s+)?vss\s+sqc_idac\b", text)
    if md:
        bits = md.group(1).split()
        if not hasattr(Q, "amp_code"):
            raise RuntimeError("sqc_qvco has a core-current DAC but qvco_lib has no amplitude code")
        amp = Q.amp_code()
        codes = [f"Va{b[1:]} {b} 0 {E.vdd() if (amp >> int(b[1:])) & 1 else 0}" for b in bits]
        sup = "vdd " if md.group(2) else ""   # the DAC's local reference takes the deck's supply
        return "\n".join(codes + [f"Xidac dcs {' '.join(bits)} gcs {sup}0 sqc_idac ; amplitude code {amp}"]), ["sqc_idac"]
    mo = re.search(r"(?im)^XMcs\s+nbot\s+vbn\s+vss\s+vss\s+(\S+)([^;\n]*)", text)
    if not mo:
        raise RuntimeError("sqc_qvco: no core current source found (sqc_idac on nbot, or XMcs)")
    return f"XMcs dcs gcs 0 0 {mo.group(1)}{mo.group(2)}", []


def pushing(d, band, vc, i_core):
    """Frequency against the unit current (the gate vbn of every tail, of the core current
    source and of sqc_vref's ladder) and against the core current alone (model_push.sp), at the
    lock band and vc with the project's bias cells: Iref adds -+ DSCALE of the nominal unit
    current into vbn's diode, then Iinj -+ DSCALE of the core's nominal current at the core's
    bottom node.  Returns k_ref (Hz/A of unit current), k_vbn (Hz/V on vbn), k_core (Hz/A of
    core current) and the nominal figures.  i_core: the core's current (bias_noise).
    """
    i_unit = 50e-6                        # the project's unit current (the steps' size only)
    tstop = T_PUSH + (NCYC_PUSH + 3) / 3.3e9
    runs = [("rm", -DSCALE * i_unit, 0.0), ("rp", DSCALE * i_unit, 0.0),
            ("cm", 0.0, -DSCALE * i_core), ("cp", 0.0, DSCALE * i_core)]
    ctl = [".control"]
    for tag, ir, ij in runs:
        ctl += ["reset", f"alter iref dc = {ir:.6e}", f"alter iinj dc = {ij:.6e}",
                f"tran {loop_lib.STEP:.3g} {tstop:.4g} 0 {loop_lib.STEP:.3g}",
                Q.freq_meas(tag, T_PUSH, NCYC_PUSH),
                f"meas tran vbn_{tag} avg v(vbn) from={T_PUSH:.4g} to={tstop:.4g}",
                f"meas tran nbot_{tag} avg v(xq.nbot) from={T_PUSH:.4g} to={tstop:.4g}",
                f"print vbn_{tag} nbot_{tag}"]
    ctl.append(".endc")
    s = E.subdir(d, "push")
    extra = "\n".join([qvco_biased(band, vc), "Iref vddb vbn dc 0 ; extra unit current into vbn's diode",
                       Q.ic_line("lag"), *ctl])
    v = E.values(E.run_deck(s, "model_push", cells=Q.CELLS + BIAS_CELLS, extra=extra))
    need = {f"{a}_{tag}" for tag, _, _ in runs for a in ("f", "vbn", "nbot")} - set(v)
    if need:
        raise RuntimeError(f"pushing: not measured: {sorted(need)}")
    if v["vbn_rp"] == v["vbn_rm"] or v["f_rp"] == v["f_rm"] or v["f_cp"] == v["f_cm"]:
        raise RuntimeError("pushing: the current steps did not reach the oscillator")
    return {"k_ref": (v["f_rp"] - v["f_rm"]) / (2 * DSCALE * i_unit),
            "k_vbn": (v["f_rp"] - v["f_rm"]) / (v["vbn_rp"] - v["vbn_rm"]),
            "k_core": (v["f_cp"] - v["f_cm"]) / (2 * DSCALE * i_core),
            "i_core": i_core, "vnbot": 0.5 * (v["nbot_cm"] + v["nbot_cp"]),
            "f_mid": 0.25 * (v["f_rm"] + v["f_rp"] + v["f_cm"] + v["f_cp"])}


def bias_noise(d, vnbot=VNBOT):
    """Spot noise (V/sqrt(Hz)) at vbn of the reference chain (sqc_bgr into sqc_bias), split
    into the bandgap's part and the bias cell's own (model_bias_noise.sp), the bandgap's output
    noise, and the core current source's own current noise (A/sqrt(Hz))."""
    lines, cells = core_source()
    s = E.subdir(d, "bias_noise")
    v = E.values(E.run_deck(s, "model_bias_noise", cells=BIAS_CELLS + cells, extra=lines,
                            vnbot=round(vnbot, 4)))
    if not {"vbg0", "vbn0", "icore"} <= set(v):
        raise RuntimeError("bias noise: the chain's operating point or the core's current not printed")
    f, s_all = _spectrum(s / "n_vbn.txt")
    f2, s_bias = _spectrum(s / "n_vbn_bias.txt")
    fg, s_vbg = _spectrum(s / "n_vbg.txt")
    fc, s_cs = _spectrum(s / "n_cs.txt")
    if not np.allclose(f, f2):
        raise RuntimeError("bias noise: the two spectra's frequencies differ")
    # independent sources add in power: the bandgap's part at vbn is the difference
    s_bgr = np.maximum(s_all - s_bias, 1e-40)
    tab = lambda ff, ss: list(zip(ff, np.sqrt(ss)))  # noqa: E731
    return {"bgr": tab(f, s_bgr), "bias": tab(f, s_bias), "vbg": tab(fg, s_vbg), "cs": tab(fc, s_cs),
            "vbg0": v["vbg0"], "vbn0": v["vbn0"], "i_core": abs(v["icore"])}


# ---------------------------------------------------------------- the model
def noise_by_source(loop, osc, pfdm, cpn, div, buf, push, bn, f):
    """Each source's phase-noise density at the output (rad^2/Hz), every one an estimate, from
    each block's own figures (model/sqc_jitter.py)."""
    f_n, s_on, s_off = cpn
    duty = pfdm["t_rst"] / loop.t_ref
    pushed = {"bgr": (bn["bgr"], push["k_vbn"]),      # the bandgap's noise, through the bias to vbn
              "bias": (bn["bias"], push["k_vbn"]),    # the bias cell's own, at vbn
              "idac": (bn["cs"], push["k_core"])}     # the core current source's own noise
    return J.noise_by_source(loop, f, P.dbc_to_sphi(P.loglog_interp(f, REF_PN)),
                             np.sqrt(STAGES_PFD) * pfdm["sigma_stage"],
                             pump_noise_eff(f, f_n, s_on, s_off, duty),
                             div["sigma"], buf["sigma"], osc["pn"](f), pushed=pushed, temp_c=E.temp())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot", metavar="PNG", help="draw phase noise by source into PNG")
    args = ap.parse_args()
    d = E.run_dir("model")
    try:
        # the runs in three stages, each stage's runs side by side (every ngspice run takes a
        # machine-wide slot, sqc_env.cpu_slot): the blocks that need no lock point (the pump and
        # the band's curve, the divider, the bias cell), then those at the lock point (the
        # pushing on the bias cell's core current among them), then the buffer on the
        # oscillator's tank swing. No run reads another's output files.
        def curve():
            v, iu, idn, lo, hi = pump(d)
            vmid = 0.5 * (lo + hi)
            band, other, f_bands = OSC.band_search(d, vmid)
            return (v, iu, idn, lo, hi, vmid, band, other, f_bands) + tuple(OSC.tuning(d, band, lo, hi, N_CURVE))
        first, div, bn = Q.run_parallel([curve, lambda: divider_jitter(d), lambda: bias_noise(d)], 3)
        v, iu, idn, lo, hi, vmid, band, other, f_bands, vcs, fc, kc, vc_lock, k_lock = first
        band_step, n_search = abs(f_bands[band] - f_bands[other]), len(f_bands)
        # the oscillator's vc port (varactor channels and wiring) sits in parallel with C2; the
        # same run gives the running oscillator's gain, 10-12 % under the slope of the curve's
        # fresh starts (design note: the step agreement: the running oscillator and its drift):
        # the loop's gains are the curve's, scaled by the ratio at the lock point
        rc, port, pfdm, cpn, osc, push = Q.run_parallel(
            [lambda: PL.filter_rc(d, vc_lock), lambda: loop_lib.vc_port(d, band, vc_lock),
             lambda: pfd(d, vc_lock), lambda: cp_noise(d, vc_lock), lambda: oscillator(d, band, vc_lock, F_OUT),
             lambda: pushing(d, band, vc_lock, bn["i_core"])], 6)
        r1, c1, c2_lpf, _ = rc
        c_port = port["c_port"]
        c2 = c2_lpf + c_port
        k_ratio = port["k_run"] / k_lock
        if not 0.5 < k_ratio < 1.5:
            raise RuntimeError(f"vc port: running gain {port['k_run'] / 1e6:.1f} MHz/V against the curve's {k_lock / 1e6:.1f}")
        k_lock_curve, kc_curve = k_lock, kc
        k_lock, kc = port["k_run"], kc * k_ratio
        fc = F_OUT + k_ratio * (fc - F_OUT)      # the curve scaled about the lock point (4.0 GHz)
        t_div = div["t_div"]
        buf = buffer_jitter(d, osc["tank_cm"], osc["tank_amp"])
    except (RuntimeError, ValueError, OSError) as e:
        E.fail(f"model: {e}")
    icp = float(np.interp(vc_lock, v, 0.5 * (iu + idn)))
    loop = P.Loop(icp=icp, r1=r1, c1=c1, c2=c2, kvco=k_lock, n=N_DIV, f_ref=F_REF, t_div=t_div,
                  t_rst=pfdm["t_rst"])
    k_min, k_max = float(np.min(kc)), float(np.max(kc))
    try:
        bw = {}
        for tag, k in (("kmin", k_min), ("kmax", k_max), ("klock", k_lock)):
            bw[tag] = P.unity_gain(P.Loop(**{**loop.__dict__, "kvco": k}))
    except ValueError as e:
        E.fail(f"model: {e}")
    f = np.geomspace(1e3, 1e9, 3000)
    src = noise_by_source(loop, osc, pfdm, cpn, div, buf, push, bn, f)
    total = sum(src.values())
    jit = {k: P.jitter_rms(f, s, F_LO, F_HI, F_OUT) for k, s in src.items()}
    j_tot = P.jitter_rms(f, total, F_LO, F_HI, F_OUT)
    # lock time: measured oscillator curve (linear beyond the window) and pump currents
    f_of_vc = lambda x: float(np.interp(x, vcs, fc, left=np.nan, right=np.nan)) if lo <= x <= hi else \
        float(fc[0] + kc[0] * (x - vcs[0]) if x < lo else fc[-1] + kc[-1] * (x - vcs[-1]))
    big = P.Loop(**{**loop.__dict__, "f_of_vc": f_of_vc,
                    "i_up_of_vc": lambda x: float(np.interp(x, v, iu)),
                    "i_dn_of_vc": lambda x: float(np.interp(x, v, idn))})
    try:
        t_lock, parts = LK.cold_start(big, vmid, band_step, LOCK_DELAY)
        lock_err = None
    except RuntimeError as e:
        t_lock, parts, lock_err = None, {}, str(e)
    f_vmid = float(np.interp(vmid, vcs, fc))
    l1 = float(P.sphi_to_dbc(osc["pn"](1e6)))
    l2 = float(P.sphi_to_dbc(osc["pn"](2e6)))
    cpu = E.cpu_s()
    out = [("jitter_ps", j_tot * 1e12)]
    out += [("bw_mhz", bw["kmin"][0] / 1e6), ("bw_mhz", bw["kmax"][0] / 1e6)]
    out += [("pm_deg", bw["kmin"][1]), ("pm_deg", bw["kmax"][1])]
    out += [("bw_kmin_mhz", bw["kmin"][0] / 1e6), ("bw_kmax_mhz", bw["kmax"][0] / 1e6),
            ("bw_lock_mhz", bw["klock"][0] / 1e6),
            ("pm_kmin_deg", bw["kmin"][1]), ("pm_kmax_deg", bw["kmax"][1]), ("pm_lock_deg", bw["klock"][1]),
            ("lock_worst_residue_mhz", LK.worst_residue(band_step) / 1e6),
            ("fine_up_mhz", (fc[-1] - f_vmid) / 1e6), ("fine_down_mhz", (f_vmid - fc[0]) / 1e6)]
    if t_lock is not None:
        out += [("lock_us", t_lock * 1e6)]
    out += [(f"lock_{k}", x) for k, x in parts.items()]
    out += [("vco_pn_1mhz_dbc", l1), ("vco_fom_db", float(V.fom_db(l2, 2e6, osc["f0"], osc["p_osc"]))),
            ("vco_power_mw", osc["p_osc"] * 1e3), ("vco_f_ghz", osc["f0"] / 1e9)]
    out += [(f"jit_{k}_fs", x * 1e15) for k, x in jit.items()]
    out += [(f"share_{k}_pct", 100 * x ** 2 / j_tot ** 2) for k, x in jit.items()]
    out += [("band", band), ("band_step_mhz", band_step / 1e6), ("search_runs", n_search),
            ("window_lo_v", lo), ("window_hi_v", hi), ("vc_lock_v", vc_lock),
            ("kvco_lock_mhz_v", k_lock / 1e6), ("kvco_min_mhz_v", k_min / 1e6), ("kvco_max_mhz_v", k_max / 1e6),
            ("kvco_curve_lock_mhz_v", k_lock_curve / 1e6), ("kvco_run_ratio", k_ratio),
            ("kvco_curve_min_mhz_v", float(np.min(kc_curve)) / 1e6), ("kvco_curve_max_mhz_v", float(np.max(kc_curve)) / 1e6),
            *[(f"kvco_seg{i}_mhz_v", x / 1e6) for i, x in enumerate(kc)],
            *[(f"vc_seg{i}_v", 0.5 * (vcs[i] + vcs[i + 1])) for i in range(len(kc))],
            ("icp_ua", icp * 1e6), ("r1_kohm", r1 / 1e3), ("c1_pf", c1 * 1e12), ("c2_pf", c2_lpf * 1e12), ("c_port_pf", c_port * 1e12),
            ("icp_r1_v", icp * r1), ("t_div_ps", t_div * 1e12), ("t_rst_ps", pfdm["t_rst"] * 1e12),
            ("pfd_stage_fs", pfdm["sigma_stage"] * 1e15), ("isf_points", len(osc["h"])),
            ("jitter_div_fs", jit["divider"] * 1e15), ("jitter_buf_fs", jit["buffers"] * 1e15),
            ("jitter_bgr_fs", jit["bgr"] * 1e15), ("jitter_idac_fs", jit["idac"] * 1e15),
            ("div_edge_fs", div["sigma"] * 1e15), ("buf_edge_fs", buf["sigma"] * 1e15),
            *[(f"div_{k}_fs", x["sigma"] * 1e15) for k, x in div["stages"].items()],
            *[(f"div_{k}_vn_mv", x["vn"] * 1e3) for k, x in div["stages"].items()],
            *[(f"div_{k}_slew_mv_ps", x["slew"] * 1e-9) for k, x in div["stages"].items()],
            *[(f"buf_{k}_fs", x["sigma"] * 1e15) for k, x in buf["stages"].items()],
            *[(f"buf_{k}_vn_mv", x["vn"] * 1e3) for k, x in buf["stages"].items()],
            *[(f"buf_{k}_slew_mv_ps", x["slew"] * 1e-9) for k, x in buf["stages"].items()],
            ("push_ref_mhz_ua", push["k_ref"] / 1e6 / 1e6), ("push_f_ghz", push["f_mid"] / 1e9), ("push_vbn_mhz_v", push["k_vbn"] / 1e6),
            ("push_core_mhz_ma", push["k_core"] / 1e6 / 1e3), ("i_core_ma", push["i_core"] * 1e3), ("vnbot_v", push["vnbot"]),
            ("jitter_bias_fs", jit["bias"] * 1e15),
            *[(f"{k}_noise_{lab}_nv", float(P.spot_noise(fx, bn[k])) * 1e9)
              for k in ("vbg", "bgr", "bias") for lab, fx in (("10khz", 1e4), ("1mhz", 1e6))],
            ("core_src_noise_1khz_pa", float(P.spot_noise(1e3, bn["cs"])) * 1e12),
            ("core_src_noise_1mhz_pa", float(P.spot_noise(1e6, bn["cs"])) * 1e12),
            ("cpu_s", cpu)]
    for k, x in out:
        print(f"{k} = {x:.6g}")
    if args.plot:
        plot(args.plot, f, src, total, j_tot)
    if lock_err is not None:
        # a cold start that never locks has no lock time: the bench fails (its other figures
        # are above, in its log)
        E.fail(f"model: lock: {lock_err}; the band's fine range from mid-window is "
               f"+{(fc[-1] - f_vmid) / 1e6:.1f} / -{(f_vmid - fc[0]) / 1e6:.1f} MHz against the worst "
               f"residue of {LK.worst_residue(band_step) / 1e6:.1f} MHz")


def plot(png, f, src, total, j_tot):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    m = (f >= 1e3) & (f <= 1e8)
    for k, s in src.items():
        ax.semilogx(f[m], P.sphi_to_dbc(s[m]), lw=1, label=k)
    ax.semilogx(f[m], P.sphi_to_dbc(total[m]), "k", lw=1.8, label=f"total ({j_tot * 1e12:.2f} ps rms)")
    ax.axvspan(F_LO, F_HI, color="grey", alpha=0.08)
    ax.set_xlabel("offset from 4.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -70)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title(E.plot_title("phase noise by source (estimates)"), fontsize=7)
    fig.tight_layout()
    E.save_plot(fig, png)


if __name__ == "__main__":
    main()
