#!/usr/bin/env python3
# ==========================================================================
# plot_qflip.py: the tanks through a qflip switch, two buffer cells
# ==========================================================================
# Reads the waveforms of two iq runs (started with Q leading, so the sequencer stand-in sets
# qflip = 1 at T_SENSE; a run started with Q lagging keeps qflip = 0) and plots, in 0.75 ns
# windows, the tanks' distance from quadrature, core I's amplitude and the bias line vbn.  Usage: plot_qflip.py OUT.png LABEL=RUN_DIR LABEL=RUN_DIR
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import iq  # noqa: E402
import sqc_measure as sm  # noqa: E402

WIN = 0.75e-9


def track(run_dir, t_end=16e-9):
    w = sm.read_wrdata(Path(run_dir) / "iq.txt", iq.NAMES)
    t = w["time"]
    out = []
    for t0 in np.arange(1.5e-9, t_end, WIN):
        m = (t >= t0) & (t < t0 + WIN)
        lag = sm.iq_phase(t[m], w["ip"][m], w["in"][m], w["qp"][m], w["qn"][m], min_cycles=1)[0]
        amp = 0.5 * np.ptp(w["ip"][m] - w["in"][m])
        out.append((t0 + WIN / 2, abs(abs(lag) - 90.0), amp, np.mean(w["vbn"][m])))
    return np.array(out)


def main():
    png = sys.argv[1]
    runs = [a.split("=", 1) for a in sys.argv[2:]]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True, dpi=90)
    for label, rd in runs:
        x = track(rd)
        ax[0].plot(x[:, 0] * 1e9, x[:, 1], lw=1)
        ax[1].plot(x[:, 0] * 1e9, x[:, 2], label=label, lw=1)
        ax[2].plot(x[:, 0] * 1e9, x[:, 3] * 1e3, lw=1)
    for a in ax:
        a.axvline(iq.T_SENSE * 1e9, color="grey", ls=":", lw=0.8)
    ax[0].set_ylabel("tanks: from 90 deg")
    ax[1].set_ylabel("core I peak (V)")
    ax[2].set_ylabel("vbn (mV)")
    ax[2].set_xlabel("time (ns); qflip 0 -> 1 at the dotted line (Q-leading starts)")
    ax[1].legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main()
