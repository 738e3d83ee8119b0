#!/usr/bin/env python3
"""p1: rotation sense (design review P1; second plan review, case 1).

The oscillator with its real loads (both buffers, the divider's first stage and its dummy,
the sense flip-flop on the tanks) is started in each rotation sense at band 8, mid-window
vc.  A stand-in of the sequencer reads sense at 15 ns and sets qflip = not sense; at 30 ns
the sense is read again.  The bench checks, for each start:
  - sense reads 1 from the start with Q lagging I at the tanks, 0 from the start with Q leading;
  - with qflip so set, the buffer outputs run I, Q, Ib, Qb (phase of Q behind I near +90 deg);
  - the second read equals the first: the flip-flop taps Q before the polarity selector, so
    setting qflip never changes what it reads, and re-reading never reverses the order.
Prints sense_lag, sense_lead, order_lag, order_lead (+1: I, Q, Ib, Qb), reread_lag,
reread_lead (1: same as the first read), lag_deg_lag, lag_deg_lead, and ok (1 only if all hold).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as E  # noqa: E402
import loop_lib  # noqa: E402
import sqc_measure as sm  # noqa: E402

BAND = 8
VC = 0.85
T_READ = 15e-9
T_END = 30e-9


def main():
    d = E.run_dir("p1")
    vdd = E.vdd()
    out, ok = {}, True
    try:
        runs = loop_lib.Q.run_parallel([
            lambda s=s: loop_lib.run_quad(d, f"start_{s}", band=BAND, vc=VC, sense=s, tstop=T_END,
                                          step=2.5e-12, t_read=T_READ) for s in ("lag", "lead")])
        for s, w in zip(("lag", "lead"), runs):
            t = w["time"]
            s1 = int(np.interp(T_READ - 0.1e-9, t, w["sense"]) > vdd / 2)
            s2 = int(w["sense"][-1] > vdd / 2)
            m = t > T_END - 10e-9
            lag, order, _ = sm.iq_phase(t[m], w["i"][m], w["ib"][m], w["q"][m], w["qb"][m])
            out[f"sense_{s}"] = s1
            out[f"reread_{s}"] = int(s1 == s2)
            out[f"order_{s}"] = order
            out[f"lag_deg_{s}"] = lag
            ok &= s1 == (1 if s == "lag" else 0) and s1 == s2 and order == 1
    except (RuntimeError, sm.MeasureError, OSError, ValueError) as e:
        E.fail(f"p1: {e}")
    for k, v in out.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"ok = {int(ok)}")


if __name__ == "__main__":
    main()
