"""Shared steps of the loop benches (lock, settle): the pump's window, the band a search would
pick, a band's tuning curve, and the whole transistor top open and closed loop.

Every step simulates at the bench's corner, in its own subfolder of the bench's run folder;
nothing is cached or read from another bench's results.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as E  # noqa: E402
import qvco_lib as Q  # noqa: E402
import osc as OSC  # noqa: E402
import pfdcp  # noqa: E402
import sqc_measure as sm  # noqa: E402

F_TARGET = 4.0e9
F_REF = 125e6
STEP = 5e-12            # 50 steps a 4 GHz cycle
LEAVES = ["sqc_qvco_core", "sqc_vref", "sqc_varactor", "sqc_tail_bank", "sqc_coil",
          "sqc_buf", "sqc_iqdet", "sqc_qsense",
          "sqc_div2_cml", "sqc_cml2cmos", "sqc_div8_tspc",
          "sqc_pfd", "sqc_cp", "sqc_lpf", "sqc_bias"]
TOP_CELLS = LEAVES + ["sqc_qvco", "sqc_divider", "sqc_top"]
C_SER = 50e-15          # the serialisers' clock input and its wire on each output (datasheet)
T_OPEN = 30e-9          # open-loop top runs: start-up, divider settling, a few feedback edges
TRIM_MID = Q.TRIM_MID


sub = E.subdir


def window(d):
    """The pump's 2 %-match window (V) at the corner."""
    return pfdcp.cp_window(sub(d, "window"))


def mid_window(d):
    lo, hi = window(d)
    return 0.5 * (lo + hi)


def osc_curve(d, band, vcs):
    """Frequencies (Hz) of the oscillator (tank loads as the osc bench has them) at band, vcs."""
    f, _ = OSC.osc_freqs(sub(d, f"osc_b{band}"), band, list(vcs))
    return f


def pick_band(d, vc):
    """The band whose frequency at vc is nearest 4.0 GHz (what the band search picks)."""
    f = Q.run_parallel([lambda b=b: osc_curve(d, b, [vc])[0] for b in range(16)])
    b = int(np.argmin(np.abs(np.array(f) - F_TARGET)))
    return b, f[b], f


# ---------------------------------------------------------------- the whole transistor top
def _ic_top(sense):
    """The oscillator's start in one rotation sense (qvco_lib's kick), on the top's tank nodes."""
    return Q.ic_line(sense, tanks=("xtop.tip", "xtop.tin", "xtop.tqp", "xtop.tqn"))


def top_deck(d, band, trim, qflip, tstop, vc_hold=None, vc_ic=None, t_ref=None, t_en=None, sense="lag"):
    """Deck text of sqc_top: codes from the logic as ideal sources; vc held by a source
    (vc_hold, pump off) or started at vc_ic on the filter, with the reference's first edge at
    t_ref and the pump on (t_en given: from t = 0), or with the pump off (open loop)."""
    vdd = E.vdd()
    tail = Q.tail_map()[band]
    T = 1 / F_REF
    L = [f"* sqc_top, corner {E.corner()}, band {band}, tail {tail}, trim {trim}, qflip {qflip}",
         f".include {E.header(d)}",
         f".include {E.netlist(d, TOP_CELLS)}",
         ".options method=trap",
         f"Vdd vdd 0 {vdd}",
         Q.code_sources("b", band, 4, vdd, "b"),
         Q.code_sources("tb", tail, 4, vdd, "tb"),
         Q.code_sources("t", trim, 6, vdd, "t"),
         f"Vqflip qflip 0 {vdd if qflip else 0}",
         "Vforce force 0 0",
         "* pump code 4 (nominal): ic2 ic1 ic0 = 1 0 0; detector chop 0",
         f"Vic2 ic2 0 {vdd}", "Vic1 ic1 0 0", "Vic0 ic0 0 0", "Vchop chop 0 0"]
    if t_ref is None:
        L.append("Vref ref 0 0")
    else:
        L.append(f"Vref ref 0 pulse(0 {vdd} {t_ref:.6e} 30p 30p {T / 2 - 30e-12:.6e} {T:.6e})")
    L.append(f"Ven cp_en 0 {vdd if t_en is not None else 0}")
    L += ["Xtop ref i ib q qb b3 b2 b1 b0 tb3 tb2 tb1 tb0 t5 t4 t3 t2 t1 t0 qflip force cp_en",
          "+ ic2 ic1 ic0 chop dec sense nlo nhi d16 fb vc vdd 0 sqc_top",
          *[f"Cser_{n} {n} 0 {C_SER:.3g} ; serialiser clock input and wire" for n in ("i", "ib", "q", "qb")]]
    L.append(_ic_top(sense))
    if vc_hold is not None:
        L.append(f"Vvc vc 0 {vc_hold:.5f}")
    else:
        # vc starts at vc_ic: an ideal source holds it through a switch for the operating point
        # and the first 50 ps, then lets go (an .ic on vc alone left the operating point of the
        # whole top unsolved at ff: doc/notes/lock-start.md); C1's node starts there too
        L += [f"Vkeep vkeep 0 {vc_ic:.5f}",
              "Vkeepc keepc 0 pwl(0 1 50p 1 60p 0)",
              "Skeep vkeep vc keepc 0 swkeep",
              ".model swkeep sw vt=0.5 vh=0 ron=1 roff=1e13",
              f".ic v(xtop.xlpf.vz)={vc_ic:.5f}"]
    if t_ref is None and vc_hold is None:
        L.append("* pump off, filter floating: no reference edges, so the PFD stays quiet")
    L += [
          ".save v(i) v(ib) v(q) v(qb) v(fb) v(ref) v(vc) v(sense) i(vdd)",
          f".tran {STEP:.3g} {tstop:.6e} 0 {STEP:.3g}",
          ".control", "run",
          "wrdata top.txt v(i) v(ib) v(q) v(qb) v(fb) v(ref) v(vc) v(sense) i(vdd)",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def _read_top(s):
    raw = np.loadtxt(Path(s) / "top.txt")
    names = ["i", "ib", "q", "qb", "fb", "ref", "vc", "sense", "idd"]
    w = {"time": raw[:, 0]}
    for k, n in enumerate(names):
        w[n] = raw[:, 2 * k + 1]
    return w


def open_loop(d, band, vc, tag, trim=TRIM_MID, qflip=0):
    """The whole top, pump off, vc starting at vc on the filter (as the closed loop starts,
    so that the varactors' ripple on vc is the same): frequency over the last half, feedback
    edges, sense."""
    s = sub(d, f"open_{tag}")
    E.ngspice(s, "top.sp", top_deck(s, band, trim, qflip, T_OPEN, vc_ic=vc))
    w = _read_top(s)
    t = w["time"]
    m = t > T_OPEN / 2
    vdd = E.vdd()
    f = sm.frequency(t[m], w["i"][m], w["ib"][m], min_cycles=40)
    tf = sm.crossings(t, w["fb"] - vdd / 2, "rise")
    return {"f": f, "fb_edges": tf, "sense": int(w["sense"][-1] > vdd / 2)}


VCS = np.round(np.linspace(0.2, 1.6, 15), 3)   # tuning-curve points (0.1 V apart)


def lock_point(d, band, vmid, tol_ppm=300.0):
    """vc for 4.0 GHz in this band with the whole top's loads.  The oscillator's own tuning
    curve (osc bench style) gives the shape; one open-loop top run at vmid scales it to the
    top's loads; a run at the solved vc checks it (and one Newton step corrects it if it is
    off by more than tol_ppm).  Returns vc and that last run (feedback edges, sense, f)."""
    f_osc = osc_curve(d, band, VCS)
    if np.any(np.diff(f_osc) <= 0):
        raise RuntimeError(f"band {band}: tuning curve not monotonic in vc")
    mid = open_loop(d, band, vmid, f"b{band}_mid")
    r = mid["f"] / np.interp(vmid, VCS, f_osc)
    f_top = r * f_osc
    if not f_top[0] <= F_TARGET <= f_top[-1]:
        raise RuntimeError(f"band {band}: 4.0 GHz outside its range {f_top[0] / 1e9:.3f}-{f_top[-1] / 1e9:.3f} GHz")
    vc = float(np.interp(F_TARGET, f_top, VCS))
    run = open_loop(d, band, vc, f"b{band}_lock")
    k = float(np.interp(vc, 0.5 * (VCS[1:] + VCS[:-1]), np.diff(f_top) / np.diff(VCS)))
    if abs(run["f"] / F_TARGET - 1) * 1e6 > tol_ppm:
        vc += (F_TARGET - run["f"]) / k
        run = open_loop(d, band, vc, f"b{band}_lock2")
    run.update(vc=vc, kvco=k, f_mid=mid["f"], load_ratio=r)
    return vc, run


def closed_loop(d, band, vc, pre, n_cycles, trim=TRIM_MID):
    """The whole top closed loop from the open-loop start at vc: the pump on from t = 0 (its
    reference wakes up in tens of ns), the reference's first edge on the first feedback edge
    of the open-loop run at this vc, so the PFD sees aligned edges from its first comparison;
    n_cycles reference cycles from that edge."""
    tf = pre["fb_edges"]
    tf = tf[tf > 1e-9]
    if len(tf) < 2:
        raise RuntimeError("open loop: no feedback edge to place the reference on")
    t_ref = tf[0]
    t_end = t_ref + n_cycles / F_REF
    qflip = 1 - pre["sense"]
    s = sub(d, "closed")
    E.ngspice(s, "top.sp", top_deck(s, band, trim, qflip, t_end + 0.5e-9, vc_ic=vc, t_ref=t_ref, t_en=0.0),
              timeout=3600)
    w = _read_top(s)
    t = w["time"]
    m = t >= t_end - 16 / F_REF
    vdd = E.vdd()
    w["t_end"] = t_end
    w["power_w"] = -np.trapezoid(w["idd"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd
    w["vc_end"] = float(np.mean(w["vc"][m]))
    w["qflip"] = qflip
    return w


def plot_lock(png, t, vc, tr, off, t_rel, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    ax[0].plot(t * 1e6, vc, lw=0.8)
    ax[0].set_ylabel("vc (V)")
    ax[0].axvline(t_rel * 1e6, color="grey", ls=":", lw=0.8)
    ax[1].plot(tr * 1e6, off, ".", ms=2)
    ax[1].set_ylabel("fb - ref edge (ps)")
    ax[1].set_xlabel("time (us)")
    ax[1].set_ylim(-1000, 1000)
    ax[1].axhspan(-100, 100, color="green", alpha=0.15)
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


# ---------------------------------------------------------------- oscillator with its real loads
def quad_deck(d, band, vc, sense, tstop, step, dummy=True, t_read=None, qflip=0, trim=TRIM_MID):
    """The oscillator with the loads it has in the top: both buffers (50 fF serialiser loads),
    the divider's first stage on the I predriver and (dummy=True) its identical dummy on the Q
    predriver, the rotation-sense flip-flop on the tanks.  qflip is fixed, or (t_read given)
    set by a stand-in of the sequencer: qflip = not sense from t_read on."""
    vdd = E.vdd()
    cells = Q.CELLS + ["sqc_buf", "sqc_qsense", "sqc_div2_cml"]
    L = [f"* oscillator with its loads, corner {E.corner()}, band {band}, vc {vc:.3f}, start '{sense}',"
         f" dummy {'on' if dummy else 'off'}",
         f".include {E.header(d)}", f".include {E.netlist(d, cells)}",
         ".options method=trap",
         f"Vdd vdd 0 {vdd}",
         Q.qvco_block(vdd, band, trim=trim, vc=vc, loads=False),
         "Xbi ip in i ib ipp ipn 0 vbn vdd 0 sqc_buf",
         "Xbq qp qn q qb qpp qpn qflip vbn vdd 0 sqc_buf",
         "Xdiv ipp ipn d1p d1n vbn vdd 0 sqc_div2_cml"]
    if dummy:
        L.append("Xdummy qpp qpn d2p d2n vbn vdd 0 sqc_div2_cml")
    L += ["Xsense ip in qp qn sense vbn vdd 0 sqc_qsense",
          *[f"Cser_{n} {n} 0 {C_SER:.3g} ; serialiser clock input and wire" for n in ("i", "ib", "q", "qb")]]
    if t_read is None:
        L.append(f"Vqflip qflip 0 {vdd if qflip else 0}")
    else:
        L += ["* sequencer stand-in: reads sense at t_read and sets qflip = not sense",
              f"Bqflip qflip 0 V = u(time-{t_read:.4e}) * {vdd} * (1 - u(v(sense)-{vdd / 2}))"]
    L += [Q.ic_line(sense),
          ".save v(i) v(ib) v(q) v(qb) v(sense) v(qflip)",
          f".tran {step:.3g} {tstop:.4e} 0 {step:.3g}",
          ".control", "run", "wrdata quad.txt v(i) v(ib) v(q) v(qb) v(sense) v(qflip)", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_quad(d, tag, **kw):
    s = sub(d, tag)
    E.ngspice(s, "quad.sp", quad_deck(s, **kw))
    raw = np.loadtxt(Path(s) / "quad.txt")
    w = {"time": raw[:, 0]}
    for k, n in enumerate(["i", "ib", "q", "qb", "sense", "qflip"]):
        w[n] = raw[:, 2 * k + 1]
    return w


def divider_delay(d):
    """The transistor divider's delay (s), input rising crossing to fb, at the corner."""
    import divider
    return divider.nominal_delay(sub(d, "divider"))
