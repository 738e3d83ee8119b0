#!/usr/bin/env python3
# ==========================================================================
# plot_tuning.py: the QVCO's tuning curves at one corner (PNG)
# ==========================================================================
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
    v = E.vdd()

    class A:  # the osc bench's window: the pump's 2 %-match window at every current code, intersected
        window = None
    (lo, hi), _, _ = osc.window(d, A)
    pts = [x for x in VC if x < v]

    def run(b):
        return list(osc.osc_freqs(d, b, pts)[0])

    try:
        res = Q.run_parallel([lambda b=b: run(b) for b in range(16)], workers=4)
    except RuntimeError as e:
        E.fail(str(e))
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=90)
    ax.axvspan(lo, hi, color="0.9", label=f"control window {lo:.2f}-{hi:.2f} V (pump codes 0-7)")
    for b, f in enumerate(res):
        ax.plot(pts, [x / 1e9 for x in f], lw=1, color=plt.cm.viridis(b / 15))
        ax.text(pts[-1] + 0.02, f[-1] / 1e9, str(b), fontsize=6, va="center")
        for i, x in enumerate(f):
            print(f"f_b{b:02d}_v{i}_ghz = {x / 1e9:.6g}")
    ax.axhline(3.9, color="r", lw=0.6, ls="--")
    ax.axhline(4.1, color="r", lw=0.6, ls="--")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("f (GHz)")
    # the title names the run: command, corner, the core's netlist, commit and date (sqc_env.plot_run)
    ax.set_title(E.plot_title(f"sqc_qvco tuning, 16 bands (code 0 top), trim {{{Q.COARSE_MID}, {Q.TRIM_MID}}}, "
                              f"amplitude code {Q.amp_code()}"), fontsize=7)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(lw=0.3)
    fig.tight_layout()
    out = Q.ROOT / "doc" / "img" / f"tuning_{c}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    E.save_plot(fig, out)
    print(f"png_kb = {out.stat().st_size / 1024:.4g}")


if __name__ == "__main__":
    sys.exit(main())
