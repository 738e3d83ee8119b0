#!/usr/bin/env python3
# ==========================================================================
# p2_dummy.py: untrimmed I/Q error with and without the dummy
# ==========================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as E  # noqa: E402
import loop_lib  # noqa: E402
import sqc_measure as sm  # noqa: E402

BAND = 8
VC = 0.85
T_END = 20e-9


def main():
    d = E.run_dir("p2")
    res = {}
    try:
        runs = loop_lib.Q.run_parallel([
            lambda dm=dm: loop_lib.run_quad(d, f"dummy_{dm}", band=BAND, vc=VC, sense="lag", tstop=T_END,
                                            step=1.25e-12, dummy=dm, qflip=0) for dm in (True, False)],
            workers=int(os.environ.get("SQC_WORKERS", "2")))
        for dm, w in zip((True, False), runs):
            t = w["time"]
            m = t > T_END - 5e-9
            lag, order, err = sm.iq_phase(t[m], w["i"][m], w["ib"][m], w["q"][m], w["qb"][m])
            if order != 1:
                raise RuntimeError(f"dummy {dm}: outputs not in the order I, Q, Ib, Qb (lag {lag:.1f} deg)")
            res[dm] = err
    except (RuntimeError, sm.MeasureError, OSError, ValueError) as e:
        E.fail(f"p2: {e}")
    print(f"err_dummy_deg = {res[True]:.3f}")
    print(f"err_nodummy_deg = {res[False]:.3f}")
    print(f"shift_deg = {res[False] - res[True]:.3f}")


if __name__ == "__main__":
    main()
