#!/usr/bin/env python3
# ==========================================================================
# settle.py: acquisition from the band search's worst residue
# ==========================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env  # noqa: E402
import loop_lib as L  # noqa: E402
import sqc_measure as sm  # noqa: E402

T_FORCE = 0.3e-6        # vc forced (C1 and vc start there; the force settles them within 0.1 us)
T_ACQ = 4.5e-6          # after release (a run not locked by then is run again with T_ACQ_LONG)
T_ACQ_LONG = 8.0e-6
TMAX = 100e-12          # largest time step: edges to a few ps against the 100 ps threshold
LOCK_PS = 100.0         # the lock rows' edge-offset threshold
N_HOLD = 32             # the last reference edges must all be inside it
PH0 = 0.5               # the oscillator's phase at t = 0, in feedback cycles


def acquire(d, tag, vcs, f, delay, v_force, df, c_port, t_acq=T_ACQ):
    """One settle.sp run from vc forced to v_force, with the oscillator df off its curve.
    Returns lock time (s, from release), f_err (ppm, last 16 cycles), the waveforms and the
    offsets (ps) at each reference edge after release; None when not locked within t_acq."""
    vdd = sqc_env.vdd()
    w = L.behav_run(d, tag, vcs, f, delay, TSTOP=T_FORCE + t_acq, TFORCE=T_FORCE, FORCED=1,
                    VC0=round(v_force, 5), PH0=PH0, DF=float(df), TMAX=TMAX, CVC=c_port)
    t = w["time"]
    tr = L.rising(t, w["ref"], vdd / 2)
    tf = L.rising(t, w["fb"], vdd / 2)
    tr = tr[(tr > T_FORCE) & (tr < t[-1] - 1e-9)]
    if len(tr) < 2 * N_HOLD or len(tf) < 2 * N_HOLD:
        raise RuntimeError(f"{tag}: too few edges after release")
    off = L.offsets(tr, tf) * 1e12
    bad = np.nonzero(np.abs(off) > LOCK_PS)[0]
    if len(bad) and bad[-1] >= len(tr) - N_HOLD:
        if t_acq < T_ACQ_LONG:
            return None
        raise RuntimeError(f"{tag}: no lock within {t_acq * 1e6:.1f} us (last offset {off[-1]:.0f} ps)")
    t_lock = tr[bad[-1] + 1] if len(bad) else tr[0]
    last = tf[tf > t[-1] - 17 / L.F_REF][-17:]
    f_out = L.N_DIV * 16 / (last[-1] - last[0])
    return (t_lock - T_FORCE, abs(f_out / (L.N_DIV * L.F_REF) - 1) * 1e6, w, tr, off)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot", help="write the slower acquisition (vc and edge offset) to this PNG")
    args = ap.parse_args()
    d = sqc_env.run_dir("settle")
    try:
        _, _, _, (lo, hi) = L.pump(d)
        # vc as the filter forces it during the band search
        v_force = L.filter_rc(d, 0.5 * (lo + hi))[3]
        band, _, f_bands = L.band_search(d, v_force)
        step = L.band_step(d, band, v_force, f_bands)
        residue = 0.5 * step + L.COUNT * L.F_TARGET
        # the curve over all of vc's range: acquisition can take vc past the window
        vcs = np.round(np.arange(0.1, sqc_env.vdd() - 0.05, 0.1), 3)
        f = L.osc_curve(d, band, vcs)
        w_in = (vcs >= lo) & (vcs <= hi)
        L.spline(vcs[w_in], f[w_in])                      # monotonic over the window, or an error
        f_force = f_bands[band]
        delay = L.divider_delay(d)
        # the oscillator's load on vc
        c_port = L.vc_port(d, band, v_force)["c_port"]
        runs = {}
        for sign, tag in ((1, "pos"), (-1, "neg")):
            # the oscillator sits residue above (pos) or below (neg) 4.0 GHz at the forced vc
            df = L.F_TARGET + sign * residue - f_force
            runs[tag] = (acquire(d, f"acq_{tag}", vcs, f, delay, v_force, df, c_port)
                         or acquire(d, f"acq_{tag}_long", vcs, f, delay, v_force, df, c_port, T_ACQ_LONG))
    except (RuntimeError, sm.MeasureError, OSError, ValueError, KeyError) as e:
        sqc_env.fail(f"settle: {e}")
    worse = max(runs, key=lambda k: runs[k][0])
    cpu = sqc_env.cpu_s()
    print(f"lock_us = {runs[worse][0] * 1e6:.3f}")
    print(f"lock_pos_us = {runs['pos'][0] * 1e6:.3f}")
    print(f"lock_neg_us = {runs['neg'][0] * 1e6:.3f}")
    print(f"f_err_ppm = {max(r[1] for r in runs.values()):.2f}")
    print(f"residue_mhz = {residue / 1e6:.2f}")
    print(f"band_step_mhz = {step / 1e6:.2f}")
    print(f"count_mhz = {L.COUNT * L.F_TARGET / 1e6:.2f}")
    print(f"band = {band}")
    print(f"f_force_ghz = {f_force / 1e9:.5f}")
    print(f"v_force_v = {v_force:.4f}")
    print(f"window_lo_v = {lo:.4f}")
    print(f"window_hi_v = {hi:.4f}")
    print(f"div_delay_ps = {delay * 1e12:.1f}")
    print(f"c_port_pf = {c_port * 1e12:.4f}")
    for tag in ("pos", "neg"):
        w = runs[tag][2]
        m = w["time"] > w["time"][-1] - 16 / L.F_REF
        print(f"vc_end_{tag}_v = {np.mean(w['vc'][m]):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    if args.plot:
        _, _, w, tr, off = runs[worse]
        L.plot_lock(args.plot, w["time"] - T_FORCE, w["vc"], tr - T_FORCE, off, 0.0,
                    f"settle bench, corner {sqc_env.corner()}, band {band}, "
                    f"start {'+' if worse == 'pos' else '-'}{residue / 1e6:.1f} MHz")


if __name__ == "__main__":
    main()
