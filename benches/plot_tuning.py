#!/usr/bin/env python3
"""plot_tuning: the QVCO's 16 tuning curves at the bench's corner (tt by default), with the
pump's 2 %-match window (pfdcp.cp_window at the corner) marked. Writes doc/img/tuning_<corner>.png.

Each band is osc.band_deck (the osc bench's own deck: 'lag' start, 8 ns of start-up, frequency
over 32 cycles) at vc 0.1 ... 1.7 V in 0.2 V steps. Prints the frequencies as
f_b<band>_v<k>_ghz and fails on a missing point.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import osc  # noqa: E402
import qvco_lib as Q  # noqa: E402
import sqc_env as E  # noqa: E402

VC = [0.1 + 0.2 * k for k in range(9)]


def main():
    c = E.corner()
    d = E.run_dir("plot_tuning")
    h = E.header(d)
    v = E.vdd()
    net = E.netlist(d, Q.CELLS)
    import pfdcp
    lo, hi = (float(x) for x in pfdcp.cp_window(d))
    pts = [x for x in VC if x < v]

    def run(b):
        val = E.values(E.ngspice(d, f"band{b:02d}.sp", osc.band_deck(h, net, v, b, pts)))
        f = [val.get(f"f_p{i}") for i in range(len(pts))]
        if any(x is None or not 1e9 < x < 10e9 for x in f):
            raise RuntimeError(f"band {b}: a point has no frequency")
        return f

    try:
        res = Q.run_parallel([lambda b=b: run(b) for b in range(16)])
    except RuntimeError as e:
        E.fail(str(e))
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=90)
    ax.axvspan(lo, hi, color="0.9", label=f"pump window {lo:.2f}-{hi:.2f} V")
    for b, f in enumerate(res):
        ax.plot(pts, [x / 1e9 for x in f], lw=1, color=plt.cm.viridis(b / 15))
        ax.text(pts[-1] + 0.02, f[-1] / 1e9, str(b), fontsize=6, va="center")
        for i, x in enumerate(f):
            print(f"f_b{b:02d}_v{i}_ghz = {x / 1e9:.6g}")
    ax.axhline(3.9, color="r", lw=0.6, ls="--")
    ax.axhline(4.1, color="r", lw=0.6, ls="--")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"sqc_qvco tuning, 16 bands (code 0 top), {c} (benches/plot_tuning.py)", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(lw=0.3)
    fig.tight_layout()
    out = Q.ROOT / "doc" / "img" / f"tuning_{c}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"png_kb = {out.stat().st_size / 1024:.4g}")


if __name__ == "__main__":
    sys.exit(main())
