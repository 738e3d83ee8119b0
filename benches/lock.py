#!/usr/bin/env python3
# ==========================================================================
# lock.py: the loop held in lock after a reference phase step
# ==========================================================================
import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env  # noqa: E402
import loop_lib as L  # noqa: E402
import qvco_lib as Q  # noqa: E402
import sqc_measure as sm  # noqa: E402
import sqc_pll  # noqa: E402

STEP_PS = 400.0         # the reference phase step (the plan: at least 0.4 ns); + = reference early
N_TR = 40               # transistor cycles after the step (the agreement row: at least 40)
K_TR = 1                # transistor reference edges before the step (the first, on the first fb edge)
N_SET = 200             # settle-form cycles after the step
K_SET = 24              # settle-form edges before the step (its static offset: the last 16)
N_LAST = 16             # the lock rows judge the last 16 reference cycles
TMAX_SET = 50e-12       # settle-form largest time step: edge offsets to about a picosecond
TD_SET = 1.5e-9         # settle form: the reference source's first edge (fb starts low)
RUN_TR, RUN_SET = 1, 2  # figure sources: 1 transistor run, 2 settle-form run
PRIORITY_TR = 10        # the closed and drift runs, the project's longest ngspice runs, take a
                        # free core before any other waiting run (sqc_env.cpu_slot)


def tr_stop_time(td, n_tr, step):
    """The closed and drift runs' stop time: 0.6 ns past the source's reference edge K_TR + n_tr
    (the pad, its receiver and the feedback edge after it), padded by the step's size. From edge
    K_TR on, lock.sp's reference source runs step early (step < 0: late), so a late step moves the
    last edge |step| later; an early step keeps the pad it had (design review U9: a -600 ps step
    at ss ended before its last reference edge when only an early step was padded)."""
    return td + (K_TR + n_tr) / L.F_REF + 0.6e-9 + abs(step)


def freq_err_ppm(tf, t_end, n=N_LAST):
    """Output frequency error (ppm) from the feedback edges of the last n cycles."""
    last = tf[tf <= t_end][-(n + 1):]
    if len(last) < n + 1:
        raise RuntimeError("too few feedback edges in the last cycles")
    return (L.N_DIV * n / (last[-1] - last[0]) / (L.N_DIV * L.F_REF) - 1) * 1e6


def window_means(w, tr, key):
    """The mean of waveform key over each reference period [tr_k, tr_k+1]."""
    t = w["time"]
    out = []
    for a, b in zip(tr[:-1], tr[1:]):
        mm = (t > a) & (t < b)
        if np.count_nonzero(mm) < 2:
            raise RuntimeError(f"{key}: no points between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
        out.append(np.trapezoid(w[key][mm], t[mm]) / (t[mm][-1] - t[mm][0]))
    return np.array(out)


def free_running(w, tr, f_of_vc):
    """The oscillator's frequency (Hz) in each reference period [tr_k, tr_k+1] less the model's
    curve at the period's mean vc: its free-running offset, period by period."""
    xi = sm.crossings(w["time"], w["i"] - w["ib"], "rise")
    out = []
    for a, b, vm in zip(tr[:-1], tr[1:], window_means(w, tr, "vc")):
        c = xi[(xi > a) & (xi <= b)]
        if len(c) < 8:
            raise RuntimeError(f"oscillator: {len(c)} cycles between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
        out.append((len(c) - 1) / (c[-1] - c[0]) - f_of_vc(vm))
    return np.array(out)


def settle_form(d, vcs, f_top, delay, vc_lock, step, c_port):
    """Run 2: the settle-form loop from the lock point with the step at edge K_SET."""
    vdd = sqc_env.vdd()
    # the reference path's delay (source to the PFD's ref pin), to place fb's first edge on ref's
    w = L.behav_run(d, "set_delay", vcs, f_top, delay, TSTOP=20e-9, FORCED=0, VC0=round(vc_lock, 5),
                    TD_REF=TD_SET, TMAX=TMAX_SET, CVC=c_port)
    d_ref = float(L.rising(w["time"], w["ref"], vdd / 2)[0] - TD_SET)
    t1 = TD_SET + d_ref
    ph0 = 1.0 - ((t1 - delay) * L.F_TARGET / L.N_DIV) % 1.0
    tstop = TD_SET + (K_SET + N_SET) / L.F_REF + 1e-9
    w = L.behav_run(d, "set_step", vcs, f_top, delay, TSTOP=tstop, FORCED=0, VC0=round(vc_lock, 5),
                    PH0=ph0, TD_REF=TD_SET, STEP_S=step, KSTEP=K_SET, TMAX=TMAX_SET, CVC=c_port)
    t = w["time"]
    tr = L.rising(t, w["ref"], vdd / 2)
    tf = L.rising(t, w["fb"], vdd / 2)
    if len(tr) != K_SET + N_SET + 1:
        raise RuntimeError(f"settle form: {len(tr)} reference edges, {K_SET + N_SET + 1} expected")
    off = L.offsets(tr, tf)
    base = float(np.mean(off[K_SET - 16:K_SET]))
    resp = off[K_SET:] - base
    t_end = tr[-1] + 0.5 / L.F_REF
    # cycles after the step until the 16-cycle frequency error stays within 100 ppm
    fe = np.array([abs(freq_err_ppm(tf, tr[k] + 0.5 / L.F_REF)) for k in range(K_SET + N_LAST, len(tr))])
    above = np.nonzero(fe > 100.0)[0]
    settle_k = (above[-1] + 1 + N_LAST) if len(above) else N_LAST
    m = t >= tr[-N_LAST]
    vc0 = float(np.mean(w["vc"][(t > tr[K_SET - 16]) & (t < tr[K_SET])]))
    # the PFD's reset pulse in lock: the shorter of each up/dn pair over the 16 edges before the step
    p = (t > tr[K_SET - 16] - 1e-9) & (t < tr[K_SET] - 1e-9)
    up = L.pulse_widths(t[p], w["up"][p], vdd / 2)
    dn = L.pulse_widths(t[p], w["dn"][p], vdd / 2)
    n = min(len(up), len(dn))
    if n < 8:
        raise RuntimeError("settle form: PFD pulses in lock not found")
    return {
        "f_err": abs(freq_err_ppm(tf, t_end)),
        "pfd_err": float(np.max(np.abs(off[-N_LAST:]))) * 1e12,
        "resp": resp, "off": off, "tr": tr, "w": w, "d_ref": d_ref, "settle_k": int(settle_k),
        "vc_pre": vc0, "vc_exc": float(np.max(np.abs(w["vc"][t > tr[K_SET]] - vc0))),
        "vc_ripple": float(np.ptp(w["vc"][m])),
        "t_rst": float(np.mean(np.minimum(up[:n], dn[:n]))),
        "static": base,
    }


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cycles", type=int, default=N_TR, help="transistor cycles after the step")
    ap.add_argument("--step-ps", type=float, default=STEP_PS)
    ap.add_argument("--plot", help="write the transistor run against the model to this PNG")
    args = ap.parse_args()
    n_tr = args.cycles
    step = args.step_ps * 1e-12
    d = sqc_env.run_dir("lock")
    vdd = sqc_env.vdd()
    try:
        v_cp, i_up, i_dn, (lo, hi) = L.pump(d)
        r1, c1, c2, v_force = L.filter_rc(d, 0.5 * (lo + hi))
        band = L.band_search(d, v_force)[0]
        tried = []
        while True:
            tried.append(band)
            vc_lock, pre = L.lock_point(d, band, lo, hi)
            if lo + 0.05 <= vc_lock <= hi - 0.05:
                break
            # 4.0 GHz needs vc beyond the window in this band: the next band on the error's side
            need_higher = vc_lock > hi - 0.05
            nb = band - 1 if need_higher else band + 1      # the search checks that f falls with the code
            if nb in tried or not 0 <= nb <= 15 or len(tried) == 3:
                raise RuntimeError(f"no band puts 4.0 GHz inside the window (tried {tried})")
            band = nb
        vcs, f_top = pre["vcs"], pre["f_curve"]
        sp = L.spline(vcs, f_top)
        k_curve = float(sp(vc_lock, 1))
        delay = L.divider_delay(d)
        port = pre["port"]
        # the model's oscillator: the top's curve about the lock point, its slope that of the
        # running oscillator (vc port's step with its drift taken out); each point of the curve
        # is a fresh start read 6-12 ns in, whose slope runs 10-14 % above the running
        # oscillator's (design note: the step agreement: the running oscillator and its drift)
        kvco = float(port["k_run"])
        if not 0.5 * k_curve < kvco < 1.5 * k_curve:
            raise RuntimeError(f"vc port: running gain {kvco / 1e6:.1f} MHz/V against the curve's {k_curve / 1e6:.1f}")
        f_lock = float(sp(vc_lock))
        f_model = lambda v: f_lock + kvco / k_curve * (float(sp(v)) - f_lock)  # noqa: E731
        # run 2 (the settle form) beside the closed deck's first feedback edge; then run 1: the
        # whole transistor loop, reference on that edge (design note: the lock point search
        # stopped at ff)
        qflip = 1 - pre["sense"]
        s2, t_first = Q.run_parallel([lambda: settle_form(d, vcs, f_top, delay, vc_lock, step, port["c_port"]),
                                      lambda: L.first_fb_edge(d, band, pre["vc_start"], qflip)], workers=2)
        tf_open = pre["fb_edges"][pre["fb_edges"] > 1e-9]
        if len(tf_open) < 1:
            raise RuntimeError("open loop: no feedback edge")
        open_first = float(tf_open[0])
        td = float(t_first - s2["d_ref"])
        tstop = tr_stop_time(td, n_tr, step)
        c_tr = sqc_env.cpu_s()
        # the closed run, and beside it the same deck and start with the pump off, no reference
        # and vc held: the oscillator's own drift over the same span (its bias settling after
        # the start), which the model is fed (design review S4); its top is the closed run's
        # less the blocks that reach nothing of the oscillator's there (loop_lib.drift_top)
        w, w_open = Q.run_parallel(
            [lambda: L.top_run(d, "closed", band, pre["vc_start"], "lag", tstop, closed=True, qflip=qflip,
                               td_ref=td, step_s=step, kstep=K_TR, priority=PRIORITY_TR),
             lambda: L.top_run(d, "drift", band, pre["vc_start"], "lag", tstop, qflip=qflip, drift=True,
                               td_ref=td, step_s=step, kstep=K_TR, priority=PRIORITY_TR)], workers=2)
        cpu_tr = sqc_env.cpu_s() - c_tr
        t = w["time"]
        tr = L.rising(t, w["ref"], vdd / 2)
        tf = L.rising(t, w["fb"], vdd / 2)
        if len(tr) != K_TR + n_tr + 1:
            raise RuntimeError(f"transistor run: {len(tr)} reference edges, {K_TR + n_tr + 1} expected")
        off = L.offsets(tr, tf)
        n_fb = int(np.sum((tf > tr[0] - 0.5 / L.F_REF) & (tf < tr[-1] + 0.5 / L.F_REF)))
        base = float(np.mean(off[:K_TR]))         # as the model's start_step_response takes it
        # the oscillator's free-running frequency against the top's curve, cycle by cycle: what
        # it drifts by over the run (its bias settling after the start; design note: lock bench:
        # the oscillator's bias settles for 300 ns)
        free = free_running(w, tr, f_model)
        drift = float(free[-1] - free[0])
        # the drift run's, on the same windows (vc held at the start's vc): what the model is
        # fed, with the current the vc port takes from its holding source (its own charging
        # as its bias settles), from the first reference edge on
        free_open = free_running(w_open, tr, f_model)
        drift_open = float(free_open[-1] - free_open[0])
        i_port = window_means(w_open, tr, "ikeep")
        mid = 0.5 * (tr[:-1] + tr[1:])
        drift_fn = lambda x: float(np.interp(tr[0] + x, mid, free_open))  # noqa: E731
        i_fn = lambda x: float(np.interp(tr[0] + x, mid, i_port))  # noqa: E731
        resp_tr = off[K_TR:] - base
        t_end = tr[-1] + 0.5 / L.F_REF
        n_last = min(N_LAST, n_tr)                 # fewer only in a short development run
        f_err_tr = abs(freq_err_ppm(tf, t_end, n_last))
        m = t >= tr[-n_last - 1]
        power = -np.trapezoid(w["idd"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd
        vc_pre_tr = float(np.mean(w["vc"][(t > tr[0]) & (t < tr[K_TR])]))
        vc_after = w["vc"][t > tr[K_TR]]
        vc_exc_tr = float(vc_after[np.argmax(np.abs(vc_after - vc_pre_tr))] - vc_pre_tr)
        # the correction's sign: vc's mean over the 10 cycles after the step against before it
        early = (t > tr[K_TR]) & (t < tr[min(K_TR + 10, len(tr) - 1)])
        vc_move = float(np.mean(w["vc"][early]) - vc_pre_tr)
        # the model, from the blocks measured above
        loop = sqc_pll.Loop(icp=float(0.5 * (np.interp(vc_lock, v_cp, i_up) + np.interp(vc_lock, v_cp, i_dn))),
                            r1=r1, c1=c1, c2=c2 + port["c_port"], kvco=kvco, n=L.N_DIV, f_ref=L.F_REF, t_div=delay,
                            t_rst=s2["t_rst"],
                            f_of_vc=f_model,
                            i_up_of_vc=lambda v: float(np.interp(v, v_cp, i_up)),
                            i_dn_of_vc=lambda v: float(np.interp(v, v_cp, i_dn)))
        # the model from the same start as the transistor run (vc_start, first feedback edge on
        # the first reference edge, the step K_TR edges later), fed the drift run's figures
        resp_model = sqc_pll.start_step_response(loop, step, n_tr + 1, pre["vc_start"], k_step=K_TR,
                                                 drift=drift_fn, i_drift=i_fn)
        # for the design note: from the same start without the drift; settled in lock at the
        # lock point (the bench's earlier form), on the running gain and on the curve's own
        resp_still = sqc_pll.start_step_response(loop, step, n_tr + 1, pre["vc_start"], k_step=K_TR)
        resp_settled = sqc_pll.phase_step_response(loop, step, n_tr + 1, vc0=vc_lock)
        loop_c = dataclasses.replace(loop, kvco=k_curve, f_of_vc=lambda v: float(sp(v)))
        resp_curve = sqc_pll.phase_step_response(loop_c, step, n_tr + 1, vc0=vc_lock)
    except (RuntimeError, sm.MeasureError, OSError, ValueError, KeyError) as e:
        sqc_env.fail(f"lock: {e}")
    step_err = float(np.max(np.abs(resp_model - resp_tr))) / abs(step) * 100
    still_err = float(np.max(np.abs(resp_still - resp_tr))) / abs(step) * 100
    settled_err = float(np.max(np.abs(resp_settled - resp_tr))) / abs(step) * 100
    curve_err = float(np.max(np.abs(resp_curve - resp_tr))) / abs(step) * 100
    form_err = float(np.max(np.abs(s2["resp"][:n_tr + 1] - resp_tr))) / abs(step) * 100
    # the right sign: the loop moves vc the way the step asks and the offset falls below half the step
    sign_ok = int(np.sign(vc_move) == np.sign(step) and np.min(resp_tr * np.sign(step)) < 0.5 * abs(step))
    # transistor figures serve the lock rows only where the transistor run covers the settling
    src = RUN_TR if s2["settle_k"] + N_LAST <= n_tr else RUN_SET
    f_err = f_err_tr if src == RUN_TR else s2["f_err"]
    pfd_err = float(np.max(np.abs(off[-N_LAST:]))) * 1e12 if src == RUN_TR else s2["pfd_err"]
    cpu = sqc_env.cpu_s()
    print(f"step_ps = {step * 1e12:.1f}")
    print(f"f_err_ppm = {f_err:.3f}")
    print(f"f_err_src = {src}")
    print(f"pfd_err_ps = {pfd_err:.2f}")
    print(f"pfd_err_src = {src}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"power_src = {RUN_TR}")
    print(f"step_err_pct = {step_err:.2f}")
    print(f"tr_cycles = {n_tr}")
    print(f"tr_slips = {n_fb - len(tr)}")
    print(f"tr_sign_ok = {sign_ok}")
    print(f"tr_f_err_ppm = {f_err_tr:.1f}")
    print(f"tr_pfd_err_ps = {np.max(np.abs(off[-min(N_LAST, n_tr):])) * 1e12:.2f}")
    print(f"tr_last_ps = {resp_tr[-1] * 1e12:.2f}")
    print(f"tr_vc_exc_mv = {vc_exc_tr * 1e3:.2f}")
    print(f"tr_vc_move_mv = {vc_move * 1e3:.2f}")
    print(f"tr_drift_mhz = {drift / 1e6:.2f}")
    print(f"open_drift_mhz = {drift_open / 1e6:.2f}")
    print(f"open_at_step_mhz = {drift_fn(tr[K_TR] - tr[0]) / 1e6:.3f}")
    print(f"port_first_ua = {i_port[0] * 1e6:.3f}")
    print(f"port_last_ua = {i_port[-1] * 1e6:.3f}")
    print(f"step_err_still_pct = {still_err:.2f}")
    print(f"step_err_settled_pct = {settled_err:.2f}")
    print(f"step_err_curve_pct = {curve_err:.2f}")
    print(f"set_cycles = {N_SET}")
    print(f"set_settle_cycles = {s2['settle_k']}")
    print(f"set_vc_exc_mv = {s2['vc_exc'] * 1e3:.2f}")
    print(f"set_vc_ripple_mv = {s2['vc_ripple'] * 1e3:.3f}")
    print(f"set_static_ps = {s2['static'] * 1e12:.2f}")
    print(f"form_err_pct = {form_err:.2f}")
    print(f"band = {band}")
    print(f"window_lo_v = {lo:.4f}")
    print(f"window_hi_v = {hi:.4f}")
    print(f"vc_lock_v = {vc_lock:.4f}")
    print(f"vc_start_v = {pre['vc_start']:.4f}")
    print(f"f_open_ghz = {pre['f'] / 1e9:.5f}")
    print(f"open_runs = {pre['runs']}")
    print(f"load_ratio = {pre['load_ratio']:.5f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"kvco_curve_mhz_v = {k_curve / 1e6:.1f}")
    print(f"port_drift_mhz_us = {port['drift_before_hz_s'] / 1e12:.2f}")
    print(f"icp_ua = {loop.icp * 1e6:.2f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"c_port_pf = {port['c_port'] * 1e12:.4f}")
    print(f"k_step_mhz_v = {port['k_step'] / 1e6:.1f}")
    print(f"div_delay_ps = {delay * 1e12:.1f}")
    print(f"t_rst_ps = {s2['t_rst'] * 1e12:.1f}")
    print(f"ref_delay_ps = {s2['d_ref'] * 1e12:.1f}")
    print(f"tr_pre_ps = {base * 1e12:.2f}")
    print(f"fb_first_ns = {t_first * 1e9:.3f}")
    print(f"fb_open_ns = {open_first * 1e9:.3f}")
    print(f"sense = {pre['sense']}")
    print(f"tr_cpu_s = {cpu_tr:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    if args.plot:
        k = np.arange(len(resp_tr))
        L.plot_lock(args.plot, t - tr[K_TR], w["vc"], tr[K_TR:] - tr[K_TR], resp_tr * 1e12, 0.0,
                    f"lock bench, corner {sqc_env.corner()}, band {band}, {step * 1e12:.0f} ps step",
                    model=(k / L.F_REF, resp_model * 1e12))


if __name__ == "__main__":
    main()
