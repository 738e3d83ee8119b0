#!/usr/bin/env python3
"""lock: the whole transistor top (spice/sqc_top.spice) started in lock, at least 64 reference cycles.

At the bench's corner, in one script:
 1. the pump's 2 %-match window is measured and its middle taken (pfdcp.cp_window);
 2. the oscillator alone is run at mid-window in every band; the band nearest 4.0 GHz is taken;
 3. that band's tuning curve (oscillator alone) is scaled to the whole top's loads by one
    open-loop run of the top at mid-window (pump off, vc starting there on the filter, 30 ns), and solved
    for 4.0 GHz; an open-loop run at that vc checks it (one Newton step if it is more than
    300 ppm off) and gives the feedback edges and the rotation sense (if the lock vc falls
    outside the window the next band is taken);
 4. the top runs closed loop from the same start: vc and the filter's C1 node start at the lock
    vc, qflip = not sense, the pump is on from t = 0, the reference's first edge is placed on
    the first feedback edge of step 3; 65 reference cycles are run.
Over the last 16 reference cycles it prints f_err_ppm (output frequency from the I - Ib
crossings against 32 x 125 MHz), pfd_err_ps (largest reference-to-feedback rising-edge offset)
and power_mw (mean supply current times vdd), then band, vc_lock_v, sense, the open-loop figures
and cpu_s.
"""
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
F_OUT = N_DIV * F_REF
N_CYCLES = 65           # reference cycles of the closed-loop run (>= 64)
N_LAST = 16             # the lock rows judge the last 16


def main():
    d = sqc_env.run_dir("lock")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    vdd = sqc_env.vdd()
    try:
        lo, hi = loop_lib.window(d)
        vmid = 0.5 * (lo + hi)
        band, f_mid, f_bands = loop_lib.pick_band(d, vmid)
        tried = []
        while True:
            tried.append(band)
            vc_lock, pre = loop_lib.lock_point(d, band, vmid)
            if lo + 0.05 <= vc_lock <= hi - 0.05:
                break
            # 4.0 GHz needs vc beyond the window in this band: take the band whose mid-window
            # frequency is next on the side of the error (frequency rises with vc)
            need_higher = vc_lock > hi - 0.05
            cands = [b for b in range(16) if b not in tried and
                     ((f_bands[b] > f_bands[band]) if need_higher else (f_bands[b] < f_bands[band]))]
            if not cands or len(tried) == 3:
                raise RuntimeError(f"no band puts 4.0 GHz inside the window (tried {tried})")
            band = min(cands, key=lambda b: abs(f_bands[b] - f_bands[band]))
        run = loop_lib.closed_loop(d, band, vc_lock, pre, N_CYCLES)
    except (RuntimeError, sm.MeasureError, OSError, ValueError) as e:
        sqc_env.fail(f"lock: {e}")
    t = run["time"]
    t_end = run["t_end"]
    t0 = t_end - N_LAST / F_REF
    w = t >= t0 - 1e-9
    try:
        f = sm.frequency(t[w], run["i"][w], run["ib"][w], min_cycles=400)
        tr = sm.crossings(t, run["ref"] - vdd / 2, "rise")
        tf = sm.crossings(t, run["fb"] - vdd / 2, "rise")
    except sm.MeasureError as e:
        sqc_env.fail(f"lock: {e}")
    tr = tr[(tr >= t0) & (tr <= t_end)]
    if len(tr) < N_LAST:
        sqc_env.fail(f"lock: {len(tr)} reference edges in the last {N_LAST} cycles")
    k = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[k] - tr) < np.abs(tf[k - 1] - tr), tf[k], tf[k - 1])
    off = (near - tr) * 1e12
    p = run["power_w"]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    print(f"f_err_ppm = {abs(f / F_OUT - 1) * 1e6:.3f}")
    print(f"pfd_err_ps = {np.max(np.abs(off)):.2f}")
    print(f"power_mw = {p * 1e3:.3f}")
    print(f"pfd_mean_ps = {np.mean(off):.2f}")
    print(f"band = {band}")
    print(f"window_lo_v = {lo:.4f}")
    print(f"window_hi_v = {hi:.4f}")
    print(f"vc_lock_v = {vc_lock:.4f}")
    print(f"vc_end_v = {run['vc_end']:.4f}")
    print(f"f_open_ghz = {pre['f'] / 1e9:.5f}")
    print(f"kvco_mhz_v = {pre['kvco'] / 1e6:.1f}")
    print(f"load_ratio = {pre['load_ratio']:.5f}")
    print(f"sense = {pre['sense']}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
