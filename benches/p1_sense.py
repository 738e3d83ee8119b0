#!/usr/bin/env python3
# ==========================================================================
# p1_sense.py: rotation sense, qflip and the order of the outputs
# ==========================================================================
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import qvco_lib as Q  # noqa: E402
import sqc_env as E  # noqa: E402
import sqc_measure as sm  # noqa: E402
from osc import _child_cpu, profiled  # noqa: E402

CELLS = Q.CELLS + ["sqc_bgr", "sqc_bias", "sqc_buf", "sqc_qsense", "sqc_div2_cml"]
BAND = 8
# The sequencer stand-in latches qflip at T_READ; the sense is read again, and the lag over the
# last 8 ns, 12 ns later. The sense flip-flop holds its value from 0.4 ns after the kick (every
# run at ss, tt and ff) and the kick's swing transient has decayed by 6 ns: a read at 6 ns
# instead of 12 moved the lag by at most 0.02 deg and the tank's by 0.04 deg (ss mid_lead,
# ff lo_lead, by hand) with a quarter less of each run (doc/benches.md, p1).
T_READ = 6e-9
T_END = T_READ + 12e-9
STEP = 3.125e-12        # 80 steps a cycle: the lag is read to well under a degree
LAG_TOL = 5.0           # |lag - 90| after the re-read (design review L6)


def run(d, tag, vc, sense):
    s = E.subdir(d, tag)
    vecs = "v(i) v(ib) v(q) v(qb) v(sense) v(qflip) v(ip) v(in) v(qp) v(qn)"   # all that the driver reads
    extra = "\n".join([".control", f"save {vecs}", f"tran {STEP:.3g} {T_END:.4g} 0 {STEP:.3g}",
                       f"wrdata p1.txt {vecs}", ".endc"])
    E.run_deck(s, "p1", cells=CELLS, extra=profiled(extra), VSUP=E.vdd(), BAND=BAND, TAIL=Q.tail_map()[BAND], AMP=Q.amp_code(), VC=vc,
               KQ=1 if sense == "lag" else -1, TREAD=T_READ)
    raw = np.loadtxt(s / "p1.txt")
    w = {"time": raw[:, 0]}
    for k, n in enumerate(["i", "ib", "q", "qb", "sense", "qflip", "ip", "in", "qp", "qn"]):
        w[n] = raw[:, 2 * k + 1]
    return w


def window(d, args):
    if len(args) == 2:
        return float(args[0]), float(args[1]), 0
    import osc

    class A:
        window = None
    (lo, hi), _, src = osc.window(d, A)
    return lo, hi, src


def main():
    t0 = time.time()
    d = E.run_dir("p1")
    vdd = E.vdd()
    lo, hi, src = window(d, sys.argv[1:])
    points = {"lo": lo, "mid": 0.5 * (lo + hi), "hi": hi}
    cases = [(p, s) for p in points for s in ("lag", "lead")]
    out, ok = {"window_lo_v": lo, "window_hi_v": hi, "window_source": src}, True
    try:
        runs = Q.run_parallel([lambda p=p, s=s: run(d, f"{p}_{s}", points[p], s) for p, s in cases], workers=4)
        worst = 0.0
        for (p, s), w in zip(cases, runs):
            t = w["time"]
            s1 = int(np.interp(T_READ - 0.1e-9, t, w["sense"]) > vdd / 2)
            s2 = int(w["sense"][-1] > vdd / 2)
            m = t > T_END - 8e-9
            lag, order, _ = sm.iq_phase(t[m], w["i"][m], w["ib"][m], w["q"][m], w["qb"][m])
            tag = f"{p}_{s}"
            out[f"sense_{tag}"] = s1
            out[f"reread_{tag}"] = int(s1 == s2)
            out[f"order_{tag}"] = order
            out[f"lag_deg_{tag}"] = lag
            # the same at the tanks (before the buffers and the polarity selector): what of the
            # error is the oscillator's and what the buffers'
            tank, _, _ = sm.iq_phase(t[m], w["ip"][m], w["in"][m], w["qp"][m], w["qn"][m])
            out[f"tank_lag_deg_{tag}"] = tank
            worst = max(worst, abs(lag - 90))
            ok &= s1 == (1 if s == "lag" else 0) and s1 == s2 and order == 1 and abs(lag - 90) <= LAG_TOL
        out["lag_err_max_deg"] = worst
    except (RuntimeError, sm.MeasureError, OSError, ValueError) as e:
        E.fail(f"p1: {e}")
    out["ok"] = int(ok)
    out["cpu_s"] = time.process_time() + _child_cpu()
    out["wall_s"] = time.time() - t0
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
