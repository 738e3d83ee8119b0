# ==========================================================================
# loop_lib.py: shared steps of the loop benches (lock, settle)
# ==========================================================================
"""Every step simulates at the bench's corner in its own sub-folder of the bench's run folder;
nothing is cached or read from another bench's results. A library of the loop's floor: it takes
the block benches' own measurements (the pump's and the filter's from pfdcp_lib, the oscillator's
curve and band search from osc) and is imported by the loop benches (model, lock, settle) alone."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as E  # noqa: E402
import qvco_lib as Q  # noqa: E402
import pfdcp_lib as PL  # noqa: E402
import sqc_measure as sm  # noqa: E402
# the filter's fit and the oscillator's curve and band search, as the loop benches name them
from pfdcp_lib import filter_rc  # noqa: E402,F401
from osc import osc_curve, band_search  # noqa: E402,F401

F_TARGET = 4.0e9
F_REF = 125e6
N_DIV = 32
LEAVES = ["sqc_qvco_core", "sqc_vref", "sqc_varactor", "sqc_tail_bank", "sqc_trim_coarse", "sqc_idac", "sqc_coil",
          "sqc_buf", "sqc_iqdet", "sqc_qsense",
          "sqc_div2_cml", "sqc_cml2cmos", "sqc_div8_tspc",
          "sqc_pfd", "sqc_cp", "sqc_lpf", "sqc_bgr", "sqc_bias", "sqc_pkdet"]
TOP_CELLS = LEAVES + ["sqc_qvco", "sqc_divider", "sqc_top"]
LOOP_CELLS = ["sqc_pfd", "sqc_cp", "sqc_lpf"]
STEP = 5e-12            # 50 steps a 4 GHz cycle
# the columns of lock.sp's top.txt and settle.sp's loop.txt after time, as their wrdata lines write
# them (each deck saves these alone: .save)
TOP_VECTORS = ["ref", "fb", "vc", "i", "ib", "sense", "idd", "ikeep"]
LOOP_VECTORS = ["ref", "fb", "vc", "up", "dn"]
C_SER = 50e-15          # the serialisers' clock input and its wire on each output (datasheet)
TRIM_MID = Q.TRIM_MID
T_OPEN = 14e-9          # open-loop top runs: start-up, then the frequency over the last half
OPEN_RUNS = 4           # open-loop runs a lock point search may take (a count, never a time)
T_FIRST = 10e-9         # the closed deck's own first feedback edge: within a start and one fb period
COUNT = 1 / 256         # the band search's resolution: 256 counts of the /16 tap in 128 reference cycles
REF_INVERTERS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")
KIT_CELLS = E.KIT.parent.parent / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

sub = E.subdir


# ---------------------------------------------------------------- pump and filter
def pump(d):
    """The pump at code 4: vc grid (V), I_up, I_dn (A) and its 2 %-match window (V)."""
    v, iu, idn = PL.cp_currents(sub(d, "pump"))
    return v, iu, idn, PL.window_of(v, iu, idn)


def band_step(d, band, vc, f):
    """The larger frequency step (Hz) from band to its neighbours at vc."""
    steps = []
    for nb in (band - 1, band + 1):
        if 0 <= nb <= 15:
            if nb not in f:
                f[nb] = float(osc_curve(d, nb, [vc])[0])
            steps.append(abs(f[nb] - f[band]))
    return max(steps)


def curve_points(lo, hi, dv=0.1):
    """Tuning-curve points 0.1 V apart over the window."""
    a = np.ceil(lo / dv - 1e-9) * dv
    b = np.floor(hi / dv + 1e-9) * dv
    return np.round(np.arange(a, b + dv / 2, dv), 3)


def spline(v, f):
    from scipy.interpolate import CubicSpline
    if np.any(np.diff(f) <= 0):
        raise RuntimeError("tuning curve not monotonic in vc")
    return CubicSpline(v, f)


# ---------------------------------------------------------------- reference driver
def ref_inverters(d):
    """bench_refinv.spice in folder d: the kit's inverters that take the reference in."""
    text = KIT_CELLS.read_text()
    out = [f"* {', '.join(REF_INVERTERS)}: copied from the kit's standard cells ({KIT_CELLS.name})"]
    for c in REF_INVERTERS:
        a = text.find(f".subckt {c} ")
        if a < 0:
            raise RuntimeError(f"kit cell {c} not found")
        b = text.find(".ends", a)
        out.append(text[a:b + 5])
    (Path(d) / "bench_refinv.spice").write_text("\n".join(out) + "\n")


# ---------------------------------------------------------------- the whole transistor top
def top_run(d, tag, band, vc0, sense, tstop, closed=False, qflip=0, td_ref=4e-9, step_s=0.0,
            kstep=1000000, trim=Q.TRIM_MID, hold_vc=False, priority=0, drift=False):
    """lock.sp in sub-folder tag: open loop (no reference, pump off, vc floating from vc0, or
    with hold_vc held at vc0 for the whole run) or closed (reference from td_ref, step_s from
    edge kstep).  drift=True: the drift run, open loop with vc held, on the top without the
    blocks that reach nothing of the oscillator's there (drift_top); give it the closed run's
    td_ref, step_s and kstep: its reference is off, but its sources' corners put the closed
    run's breakpoints into its time steps, and the 5 ps trapezoidal rule's own frequency error
    moves with the steps (tens of kHz without them).  Returns the waveforms (ikeep: the current
    of vc's holding source).  priority: the run's place in the machine's queue for a core
    (sqc_env.cpu_slot; the longest runs first)."""
    s = sub(d, tag)
    ref_inverters(s)
    tanks = ("xtop.tip", "xtop.tin", "xtop.tqp", "xtop.tqn")
    extra = Q.ic_line(sense, tanks=tanks)
    if drift:
        if closed:
            raise ValueError("the drift run is an open-loop run")
        hold_vc = True
    # the closed run is the project's longest ngspice run (430-450 CPU-s on the second cut; on the
    # first cut 1250-1380, which beside a load of 15-17 on 8 cores ran past 1800 s: design note:
    # sign-off run: time-outs on the extracted core); the time-out counts the run alone
    run_lock_deck(s, drift, extra, priority,
                  VDDV=E.vdd(), BAND=band, TAIL=Q.tail_map()[band], TRIM=trim, AMP=Q.amp_code(), QFLIP=qflip,
                  CP_EN=int(closed), REF_ON=int(closed), VC0=round(vc0, 5), TSTOP=float(tstop),
                  TD_REF=float(td_ref), STEP_S=float(step_s), KSTEP=int(kstep),
                  KEEP_T=float(tstop + 1e-9) if hold_vc else 60e-12)
    raw = np.loadtxt(Path(s) / "top.txt")
    w = {"time": raw[:, 0]}
    for k, n in enumerate(TOP_VECTORS):
        w[n] = raw[:, 2 * k + 1]
    return w


# The drift run's top (design review S4; doc/benches.md, lock): with the pump off, no reference
# and vc held, the divider past its first stage and the PFD reach nothing but fb, d16 and the
# pump's switch gates. The first stage stays: it is the I predriver's load, as the dummy on Q's.
DRIFT_KEEP_DIV = 1          # the divider's instances kept, from its first


def _cards(text):
    """The cards of a netlist: continuation lines joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if raw.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def _subckt(cell):
    """(ports, instance cards) of spice/<cell>.spice's subcircuit of that name."""
    cards = _cards((E.ROOT / "spice" / f"{cell}.spice").read_text())
    head = [k for k, c in enumerate(cards) if c.split()[0].lower() == ".subckt" and c.split()[1] == cell]
    if len(head) != 1:
        raise RuntimeError(f"spice/{cell}.spice: no single .subckt {cell}")
    body = []
    for c in cards[head[0] + 1:]:
        if c.split()[0].lower() == ".ends":
            break
        body.append(c)
    return cards[head[0]].split()[2:], body


def drift_top():
    """Subcircuit sqc_top_drift: spice/sqc_top.spice's instances as the top wires them, but the
    divider (its first DRIFT_KEEP_DIV stage alone, on the I predriver as in the top; fb and d16
    held low) and the PFD (its outputs held in the reset state, up and dn off; its reference
    input is the detector's clock too, and stays). Every other instance is the top's own line:
    an instance of the top that this function does not know is an error, never left out."""
    ports, body = _subckt("sqc_top")
    div_ports, div_body = _subckt("sqc_divider")
    pfd_ports, _ = _subckt("sqc_pfd")
    out = [f".subckt sqc_top_drift {' '.join(ports)}",
           "* the drift run's top (loop_lib.drift_top), from spice/sqc_top.spice"]
    seen = set()
    for c in body:
        tok = c.split()
        name, model = tok[0], tok[-1]
        if not name.lower().startswith("x"):
            raise RuntimeError(f"sqc_top: card {name} is not an instance")
        if model == "sqc_divider":
            node = dict(zip(div_ports, tok[1:-1]))
            out.append("* the divider's first stage alone: the I predriver's load")
            for k in div_body[:DRIFT_KEEP_DIV]:
                kt = k.split()
                nodes = [node.get(n, f"div_{n}") for n in kt[1:-1]]
                out.append(f"{name}_{kt[0]} {' '.join(nodes)} {kt[-1]}")
            for p in ("fb", "d16"):
                out.append(f"V{name}_{p} {node[p]} {node['vss']} 0 ; {p} held low: no divider past its first stage")
        elif model == "sqc_pfd":
            node = dict(zip(pfd_ports, tok[1:-1]))
            out.append("* the PFD's outputs held in its reset state (pump off, no reference and no fb edge)")
            for p, level in (("up", "vss"), ("upb", "vdd"), ("dn", "vss"), ("dnb", "vdd")):
                out.append(f"V{name}_{p} {node[p]} {node[level]} 0")
        elif model in TOP_CELLS:
            out.append(c)
        else:
            raise RuntimeError(f"sqc_top: instance {name} of {model}, not a cell of the loop benches")
        seen.add(model)
    if not {"sqc_divider", "sqc_pfd"} <= seen:
        raise RuntimeError("sqc_top: no divider or no PFD to take out of the drift run's top")
    return "\n".join(out + [".ends sqc_top_drift"]) + "\n"


def lock_deck(params, drift=False):
    """lock.sp's text with the parameters set (sqc_env.set_params); drift=True: its top's card
    takes sqc_top_drift (drift_top, added to the deck) in sqc_top's place."""
    text = E.set_params((E.BENCH_DIR / "lock.sp").read_text(), params)
    if drift:
        text, n = re.subn(r"(?m)^(\+[^;\n]*\s)sqc_top(\s*)$", r"\1sqc_top_drift\2", text)
        if n != 1:
            raise RuntimeError("lock.sp: the top's card (ending in sqc_top) not found once")
        text = re.sub(r"(?im)^\.end\s*$", drift_top().rstrip() + "\n.end", text, count=1)
    return text


def run_lock_deck(s, drift, extra, priority, **params):
    """lock.sp (lock_deck) in folder s with the top's cells and extra lines before .end, as
    sqc_env.run_deck runs a deck; returns its log."""
    E.write_includes(s, TOP_CELLS)
    text = re.sub(r"(?im)^\.end\s*$", extra.rstrip() + "\n.end", lock_deck(params, drift), count=1)
    return E.ngspice(s, "lock.sp", text, timeout=4200, priority=priority)


def open_loop(d, band, vc, tag, sense="lag"):
    """The whole top, pump off, vc starting at vc on the floating filter: frequency over the
    last half, feedback edges, sense."""
    w = top_run(d, tag, band, vc, sense, T_OPEN)
    t = w["time"]
    m = t > T_OPEN / 2
    vdd = E.vdd()
    f = sm.frequency(t[m], w["i"][m], w["ib"][m], min_cycles=24)
    tf = sm.crossings(t, w["fb"] - vdd / 2, "rise")
    vc_mean = float(np.trapezoid(w["vc"][m], t[m]) / (t[m][-1] - t[m][0]))
    return {"f": f, "fb_edges": tf, "sense": int(w["sense"][-1] > vdd / 2), "vc_mean": vc_mean}


def first_fb_edge(d, band, vc0, qflip):
    """The closed run's first feedback edge after 1 ns: its own deck and operating point (pump
    on), run to T_FIRST with the reference held back.  The divider's first state comes out of
    the operating point, and at ff the open-loop deck's (pump off) gave another one."""
    w = top_run(d, "first", band, vc0, "lag", T_FIRST, closed=True, qflip=qflip, td_ref=T_FIRST + 1e-9)
    tf = rising(w["time"], w["fb"], E.vdd() / 2)
    tf = tf[tf > 1e-9]
    if len(tf) == 0:
        raise RuntimeError(f"closed deck: no feedback edge between 1 ns and {T_FIRST * 1e9:.0f} ns")
    return float(tf[0])


def lock_point(d, band, lo, hi, tol_ppm=400.0, runs_max=OPEN_RUNS):
    """vc for 4.0 GHz in this band with the whole top's loads.  The oscillator's own tuning
    curve gives the shape; an open-loop top run scales it to the top's loads at the vc where
    it measured (vc moves a little from its start as the oscillator's swing builds up on the
    varactors: the run gives that shift too), and (more than tol_ppm off) a run from the
    corrected start checks it; after the second run the step is a secant in the start vc
    through the last two runs (the top's own slope), at most runs_max runs.  Returns the lock
    vc and the last open-loop run, with the top's curve (vcs, f_curve) and the start (vc_start)
    that lands on the lock vc; where the band's curve does not reach 4.0 GHz, a vc beyond its
    end and no run."""
    vcs = curve_points(lo, hi)
    f_osc = osc_curve(d, band, vcs)
    sp = spline(vcs, f_osc)
    if F_TARGET < f_osc[0]:
        return float(vcs[0] - 0.1), None
    if F_TARGET > f_osc[-1]:
        return float(vcs[-1] + 0.1), None
    v0 = _solve(sp, vcs, 1.0)
    runs = []
    for k in range(runs_max):
        if k == 0:                                   # the vc port's run beside the first open loop
            port, run = Q.run_parallel([lambda: vc_port(d, band, v0),
                                        lambda: open_loop(d, band, v0, f"open_b{band}_0")], workers=2)
        else:
            run = open_loop(d, band, v0, f"open_b{band}_{k}")
        vm = run["vc_mean"]
        r = run["f"] / float(sp(vm))
        runs.append((round(v0, 4), round(vm, 4), run["f"]))
        run.update(vc=vm, vc_start=v0, load_ratio=r, f_curve=r * f_osc, vcs=vcs, f_osc=f_osc, port=port)
        if abs(run["f"] / F_TARGET - 1) * 1e6 <= tol_ppm:
            run["runs"] = len(runs)
            return vm, run
        v = _solve(sp, vcs, r)
        if v is None:
            return float(vcs[0] - 0.1 if r * f_osc[0] > F_TARGET else vcs[-1] + 0.1), None
        k_top = r * float(sp(vm, 1))                 # the scaled curve's slope where it measured
        if k > 0:
            # the top's own slope against the start vc, from this run and the one before; the
            # curve's where the two differ by more than a factor of two (the runs' scatter)
            (va, _, fa), (vb, _, fb) = runs[-2], runs[-1]
            k_sec = (fb - fa) / (vb - va) if vb != va else 0.0
            if 0.5 * k_top <= k_sec <= 2.0 * k_top:
                k_top = k_sec
        v_sec = v0 + (F_TARGET - run["f"]) / k_top
        v0 = v_sec if k > 0 and vcs[0] <= v_sec <= vcs[-1] else v0 + (v - vm)
    raise RuntimeError(f"band {band}: no lock point within {tol_ppm} ppm in {runs_max} runs (runs {runs})")


def _solve(sp, vcs, r):
    """vc where r f(vc) = 4.0 GHz, or None outside the curve."""
    from scipy.optimize import brentq
    g = lambda v: r * float(sp(v)) - F_TARGET  # noqa: E731
    if g(vcs[0]) * g(vcs[-1]) > 0:
        return None
    return float(brentq(g, vcs[0], vcs[-1], xtol=1e-6))


# ---------------------------------------------------------------- behavioural loop (settle.sp)
def behav_run(d, tag, vcs, f, delay, **params):
    """settle.sp in sub-folder tag with the oscillator table f(vcs) (Hz) as node fosc.
    Returns time, ref, fb, vc and the PFD's up and dn."""
    s = sub(d, tag)
    ref_inverters(s)
    table = ", ".join(f"{a:.4f}, {b:.7e}" for a, b in zip(vcs, f))
    extra = ("* the oscillator's measured tuning curve, Hz against vc (driver's table)\n"
             f"Bfosc fosc 0 V = pwl(v(vc), {table})")
    E.run_deck(s, "settle", cells=LOOP_CELLS, extra=extra, VDDV=E.vdd(), DELAY=float(delay),
               **params)
    raw = np.loadtxt(Path(s) / "loop.txt")
    w = {"time": raw[:, 0]}
    for k, n in enumerate(LOOP_VECTORS):
        w[n] = raw[:, 2 * k + 1]
    return w


# ---------------------------------------------------------------- edges
def rising(t, x, level):
    return sm.crossings(t, x - level, "rise")


def offsets(tr, tf):
    """fb - ref (s) at each reference edge: the nearest feedback edge."""
    k = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[k] - tr) < np.abs(tf[k - 1] - tr), tf[k], tf[k - 1])
    return near - tr


def pulse_widths(t, x, level):
    """Widths (s) of the high pulses of x."""
    r = rising(t, x, level)
    f = sm.crossings(t, x - level, "fall")
    if len(r) == 0 or len(f) == 0:
        return np.array([])
    f = f[f > r[0]]
    n = min(len(r), len(f))
    return f[:n] - r[:n]


def plot_lock(png, t, vc, tr, off, t_rel, title, model=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    ax[0].plot(t * 1e6, vc, lw=0.8)
    ax[0].set_ylabel("vc (V)")
    ax[0].axvline(t_rel * 1e6, color="grey", ls=":", lw=0.8)
    ax[1].plot(tr * 1e6, off, ".", ms=2, label="transistor")
    if model is not None:
        ax[1].plot(model[0] * 1e6, model[1], "-", lw=0.8, label="model")
        ax[1].legend(fontsize=7)
    ax[1].set_ylabel("fb - ref edge (ps)")
    ax[1].set_xlabel("time (us)")
    ax[1].axhspan(-100, 100, color="green", alpha=0.15)
    ax[0].set_title(E.plot_title(title), fontsize=7)
    fig.tight_layout()
    E.save_plot(fig, png)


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


# ---------------------------------------------------------------- the oscillator's vc port
def read_ascii_raw(path):
    """Names and values (points x vectors) of an ngspice ASCII rawfile with one plot."""
    lines = Path(path).read_text().splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    k = lines.index("Variables:")
    names = [lines[k + 1 + i].split()[1] for i in range(nv)]
    vals = np.array([float(l.split()[-1]) for l in lines[lines.index("Values:") + 1:] if l.strip()])
    if vals.size != nv * npts:
        raise RuntimeError(f"{path}: {vals.size} values, {nv * npts} expected")
    return names, vals.reshape(npts, nv)


def qvco_with_bias(band):
    """qvco_lib's oscillator block with the project's own bias cells (sqc_bgr, sqc_bias) in place of its
    stand-in, as the top has it: the slow states depend on the bias current."""
    lines = Q.qvco_block(E.vdd(), band).splitlines()
    keep = [l for l in lines if not re.match(r"(?i)^\s*(ibias|xmbias)\b", l)]
    if len(keep) != len(lines) - 2:
        raise RuntimeError("qvco_lib's block: its bias stand-in (Ibias, XMbias) not found")
    return "\n".join(keep + ["Xbgr vbg vdd 0 sqc_bgr ; the bandgap, as in the top",
                             "Xbias vbg vbn vbp vdd 0 sqc_bias ; the bias cell, as in the top"]) + "\n"


def vc_port(d, band, vc, dv=0.02, t1=70e-9, tstop=98e-9):
    """The oscillator alone (with the bias cell, as in the top) at band and vc, vc stepped by
    dv at t1 (vc_port.sp): the capacitance its vc port takes (the charge over the step, its
    trend before the step taken out) and the running oscillator's gain: the oscillator still
    drifts as its bias settles after the start (about 0.045 MHz a ns at 60-90 ns at ff, a
    quarter of a 20 mV step's move over the windows' 13 ns), so the gain is the jump at t1
    between the line through two 40-cycle windows before the step and the line through two
    after it (2-12 and 13-23 ns after it)."""
    s = sub(d, f"port_b{band}")
    log = E.run_deck(s, "vc_port", cells=Q.CELLS + ["sqc_bgr", "sqc_bias"], extra=qvco_with_bias(band) + Q.ic_line("lag"),
                     VDDV=E.vdd(), VC0=round(vc, 5), DV=dv, T1=t1, TSTOP=tstop)
    v = E.values(log)
    need = {"f_before0", "f_before", "f_after", "f_after2", "t0a", "t0b", "ta", "tb", "tc", "td", "t2a", "t2b"} - set(v)
    if need:
        raise RuntimeError(f"vc port: frequency across the step not measured ({sorted(need)})")
    names, x = read_ascii_raw(Path(s) / "port.raw")
    t = x[:, 0]
    q = x[:, names.index("i(qvc)" if "i(qvc)" in names else "qvc")]
    # the source's current flows into its + node: the port takes -dQ
    pre = (t > t1 - 30e-9) & (t < t1)
    after = (t > t1 + 5e-9) & (t < tstop)
    a = np.polyfit(t[pre], q[pre], 1)
    c_port = -float(np.mean(q[after] - np.polyval(a, t[after]))) / dv
    # each side's line through its two windows (centres from the crossings' times), met at t1
    c = {k: 0.5 * (v[a0] + v[b0]) for k, a0, b0 in
         (("before0", "t0a", "t0b"), ("before", "ta", "tb"), ("after", "tc", "td"), ("after2", "t2a", "t2b"))}
    s_b = (v["f_before"] - v["f_before0"]) / (c["before"] - c["before0"])
    s_a = (v["f_after2"] - v["f_after"]) / (c["after2"] - c["after"])
    jump = (v["f_after"] + s_a * (t1 - c["after"])) - (v["f_before"] + s_b * (t1 - c["before"]))
    return {"c_port": c_port, "f_before": v["f_before"], "f_after": v["f_after"],
            "k_step": (v["f_after"] - v["f_before"]) / dv, "k_run": jump / dv,
            "drift_before_hz_s": s_b, "drift_after_hz_s": s_a}


def divider_delay(d):
    """The transistor divider's delay (s), input rising crossing to fb, at the corner."""
    import divider
    return divider.nominal_delay(sub(d, "divider"))
