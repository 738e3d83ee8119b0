#!/usr/bin/env python3
"""p2: the divider's dummy load on the Q predriver (design review P2).

The oscillator with its real loads, band 8, mid-window vc, trim at mid code (untrimmed),
started with Q lagging and qflip = 0, run twice: with the dummy divide-by-2 on the Q
predriver (as the top has it) and without.  The untrimmed I/Q error at the buffer outputs
(fundamentals of I - Ib and Q - Qb, 1.25 ps steps, 20 cycles after 15 ns) is printed for
both: err_dummy_deg, err_nodummy_deg, and their difference shift_deg.
"""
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
                                            step=1.25e-12, dummy=dm, qflip=0) for dm in (True, False)])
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
