#!/usr/bin/env python3
# ==========================================================================
# iq.py: I/Q error, duty and trim search of one sample
# ==========================================================================
import argparse
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sqc_env as E  # noqa: E402
import qvco_lib as Q  # noqa: E402
import sqc_measure as sm  # noqa: E402

CELLS = Q.LEAVES + ["sqc_buf", "sqc_div2_cml", "sqc_qsense", "sqc_iqdet", "sqc_qvco"]
BAND, VC = 8, 0.85          # mid band, mid of the pump's window
SIGMA_L = 0.003             # coil mismatch: 0.3 % sigma on each main coil's L (the plan)
T_SENSE = 4e-9              # the sense read and qflip (quadrature holds from ~2 ns)
T_SEARCH = 4.5e-9           # first trim step (trial 32, the untrimmed code), after the sense read
NWAIT = 2                   # reference cycles a trim step, the same at every corner (one
                            # decision a step): a compression of the logic's own wait of 8 cycles
                            # and 8 decisions (rtl/sqc_trim.sv). After a code change the tanks'
                            # phase rings and then creeps: one cycle (the decision edge 7.5 ns
                            # after the change) left up to 29 % of a 2.6 deg jump to come at ss
                            # and 10-18 % at tt and ff, two cycles 2-7 % at every corner, at
                            # most 0.13 deg (doc/benches.md, section iq)
RANGE_AT = ("ss",)          # corners where the trim's ends are visited (the plan's check)
T_RANGE = 6e-9              # at codes 0 and 63: 3.5 ns settling, then a window
W_RAW = 8e-9                # untrimmed window (32 cycles), the end of the first step (trial 32)
W_FIN = 5e-9                # window at the final code (20 cycles), ending where W_RAW ends
W_STEP = 2.5e-9             # window at the end of each trim step and range end (10 cycles)
NREAD = 1                   # reference cycles from the chop switch to chop 1's first reading,
                            # the code held: x is 90-95 % of the way there; what is left is on the
                            # side x came from, chop 0's threshold, so the decision is the settled
                            # one (doc/benches.md, section iq)
SLACK = 5                   # decisions chop 1's walk may take beyond the binary search's six
JUMP_SETTLED = 2            # codes: a reading is settled when its code and the one before each
                            # lie this near the code before them (the walk)
FAR = 4                     # codes: a settled reading that puts the crossing this far sends the
                            # walk there, nearer ones go one code on
STEPS_MAX = 7 + SLACK       # chop 1's decisions at most: its first reading, then the budget
RUNS = ("search", "fin")    # a sample's runs: the search (chop 0, then chop 1), the final code
                            # (fin; the search run stands for it where own_fin_run says so)
NAMES = ["i", "ib", "q", "qb", "ip", "in", "qp", "qn", "dec", "tcode", "vbn", "cp", "cn"]
X_TOL = 1e-3                # codes: the deck's predicted crossing against walk_next's, from the
                            # readings as the deck prints them (6 digits)


def coil_mismatch(seed):
    """Fractional errors of core I's and core Q's main coil L, drawn from the sample's seed."""
    if seed is None:
        return 0.0, 0.0
    d = np.random.default_rng(seed).normal(0.0, SIGMA_L, 2)
    return float(d[0]), float(d[1])


def mismatch_coils(cells_file):
    """The parent's two main coils (across ip-in and qp-qn) with L scaled by (1 + LMM_I) and
    (1 + LMM_Q), the deck's parameters."""
    text = Path(cells_file).read_text()
    n = 0
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*X\S+\s+(\S+)\s+(\S+)\s.*\bsqc_coil\b", line, re.I)
        if m and (m.group(1), m.group(2)) in (("ip", "in"), ("qp", "qn")):
            par = "LMM_I" if m.group(1) == "ip" else "LMM_Q"
            line, k = re.subn(r"\bl=(\S+)", lambda x: f"l={{{x.group(1)}*(1+{par})}}", line, count=1)
            n += k
        out.append(line)
    if n != 2:
        raise RuntimeError(f"found {n} main coils in the oscillator's netlist, 2 expected")
    Path(cells_file).write_text("\n".join(out) + "\n")


def final_code(flip0, flip1):
    """The logic's final code: the midpoint of the two chop phases' flip codes, rounded up at a
    half (rtl/sqc_trim.sv)."""
    return (flip0 + flip1 + 1) // 2


def own_fin_run(final, do_range):
    """Whether the final code needs a run of its own. The search run holds code 32 from t = 0 to
    its first decision edge, past the end of the final code's window (t_untrimmed), with chop 0,
    as the final code's run holds its code: where the final code is 32 the search run is that
    run up to the window's end (the same lag to 2e-4 deg in the sign-off run of e848496), unless
    the trim's ends are to be visited after the window (do_range), which the search run does not
    do."""
    return final != 32 or bool(do_range)


def rusage_counts(log):
    """The load-free work count of an ngspice run from its `rusage all` lines: the transient's
    accepted time points (one a line of its wrdata file) and its Newton iterations (ints)."""
    out = {}
    for key, name in (("Accepted timepoints", "points"), ("Transient iterations", "iters")):
        m = re.search(rf"^{key}\s*=\s*(\d+)\s*$", log, re.M)
        if not m:
            raise RuntimeError(f"'{key}' not printed by the deck (rusage all)")
        out[name] = int(m.group(1))
    return out


def nbits(w):
    """Decisions a bisection takes to close a bracket of w codes to two adjacent ones."""
    n, span = 0, 1
    while span < w:
        span, n = 2 * span, n + 1
    return n


def threshold(readings):
    """Chop 0's readings [(code, x, below)] in the order read (the binary search): its flip code,
    the least-squares slope s0 of x over the codes, and the comparator's threshold in x, the mean
    of the readings at the flip code and the next (the codes read below rise and those read
    above fall, so these are the last of each); at an end of the trim, the one reading that
    exists plus half a code of the slope."""
    c = np.array([r[0] for r in readings], float)
    x = np.array([r[1] for r in readings], float)
    n = len(c)
    s0 = (n * np.sum(c * x) - np.sum(c) * np.sum(x)) / (n * np.sum(c * c) - np.sum(c) ** 2)
    below = [r for r in readings if r[2]]
    above = [r for r in readings if not r[2]]
    flip = below[-1][0] if below else 0
    if below and above:
        vth = (below[-1][1] + above[-1][1]) / 2
    elif below:
        vth = below[-1][1] + s0 / 2
    else:
        vth = above[-1][1] - s0 / 2
    return flip, float(s0), float(vth)


def bracket(readings):
    """Chop 1's bracket from its readings [(code, x, below)] in the order read: lo, the highest
    code read below (0 before any: the binary search never reads code 0), hi, the lowest read
    above (64 before any), each with its reading (None before any) and the one it replaced."""
    b = dict(lo=0, hi=64, x_lo=None, x_hi=None, plo=0, phi=64, x_plo=None, x_phi=None)
    for c, x, below in readings:
        if below:
            b.update(plo=b["lo"], x_plo=b["x_lo"], lo=c, x_lo=x)
        else:
            b.update(phi=b["hi"], x_phi=b["x_hi"], hi=c, x_hi=x)
    return b


def walk_next(readings, vth, s1, slack=SLACK, r=None):
    """Chop 1's walk, as the deck's control block takes it: from the readings so far (the first
    at the code chop 0 ended on), None when a code c reads below and c + 1 above (the flip is
    then bracket(readings)["lo"]), else (the next code, the crossing r predicted from the latest
    reading, how: 1 a jump to the prediction, 2 bisection, 3 one code on). r: the crossing as
    the deck computed it (the replay), else computed here: r = c + (vth - x) / s1, s1 chop 0's
    slope with its sign turned. The first step jumps to the code nearest r. Later steps go one
    code on in the direction the last decision gives, unless the last reading is a settled one
    (its code and the one before each JUMP_SETTLED or fewer from the code before them) that puts
    the crossing FAR codes or more away that way: then to the code nearest r. A reading after a
    larger jump, and the next one, still hold part of that jump (the tanks' phase creeps for
    tens of ns): their x would pull the prediction back. The code stays inside the bracket. The guard: a code whose worse outcome
    would leave more to bisect than the budget (6 + slack decisions after the first reading, the
    binary search's six and slack) holds is replaced by the bracket's middle."""
    b = bracket(readings)
    lo, hi = b["lo"], b["hi"]
    if hi - lo <= 1:
        return None
    budget = 6 + slack
    nwalk = len(readings) - 1
    c, x, below = readings[-1]
    if r is None:
        r = c + (vth - x) / s1 if s1 != 0 else (lo + hi) / 2
        r = min(max(r, -1000.0), 1000.0)
    way = 1 if below else -1
    if nwalk == 0:
        code, how = int(np.floor(r + 0.5)), 1
    else:
        code, how = c + way, 3
        settled = nwalk >= 2 and all(abs(readings[-j][0] - readings[-j - 1][0]) <= JUMP_SETTLED for j in (1, 2))
        if settled and abs(r - c) >= FAR and (r - c) * way > 0:
            code, how = int(np.floor(r + 0.5)), 1
    code = min(max(code, lo + 1), hi - 1)
    if nwalk + 1 + nbits(max(code - lo, hi - code)) > budget:
        code, how = (lo + hi) // 2, 2
    return code, r, how


def binary_search(below):
    """The logic's search over the 6-bit code from code 0 (rtl/sqc_trim.sv): below(code) is the
    decision at a trial code; the result and the codes it read."""
    code, seen = 0, []
    for bit in (32, 16, 8, 4, 2, 1):
        seen.append(code + bit)
        if below(code + bit):
            code += bit
    return code, seen


def t_untrimmed(nwait):
    """End of the untrimmed window (s): the decision edge of step 0 (trial 32). The final code's
    run ends its window at the same time from its start."""
    return T_SEARCH + nwait * 8e-9 - 0.5e-9


def t_stop(run, nwait, do_range):
    """End of a run (s): the search's transient runs no further than chop 0's six steps, chop 1's
    first reading and its budget's decisions at most (the deck stops at its last decision
    edge); the final code's run at the end of its window, then T_RANGE at code 0 and T_RANGE at
    code 63 where the ends are visited."""
    if run == "search":
        return T_SEARCH + 6 * nwait * 8e-9 + NREAD * 8e-9 + (STEPS_MAX - 1) * nwait * 8e-9
    if run == "fin":
        return t_untrimmed(nwait) + 2 * T_RANGE * int(do_range)
    raise ValueError(f"no run {run}")


def window(w, t0, t1):
    m = (w["time"] >= t0) & (w["time"] <= t1)
    return {k: v[m] for k, v in w.items()}


def other_buf(cells_file, buf_file):
    """Replace the sqc_buf subcircuit in the cells file with the one in buf_file."""
    text = Path(cells_file).read_text()
    m = re.search(r"^\.subckt sqc_buf\b.*?^\.ends sqc_buf\s*$", text, re.M | re.S)
    n = re.search(r"^\.subckt sqc_buf\b.*?^\.ends sqc_buf\s*$", buf_file.read_text(), re.M | re.S)
    if not m or not n:
        raise RuntimeError("sqc_buf subcircuit not found")
    Path(cells_file).write_text(text[:m.start()] + n.group(0) + text[m.end():])


def out_lag(x):
    """Q behind I at the buffer outputs (deg), fundamentals of I - Ib and Q - Qb."""
    return sm.iq_phase(x["time"], x["i"], x["ib"], x["q"], x["qb"])[0]


def cycle_readings(folder, nwait=NWAIT):
    """A search run's readings of x = cp - cn at every clock edge (averaged over the nanosecond
    before it, as the deck's decisions read it): arrays of the edge time, the code in force and x,
    and the chop switch's time, from the run's folder (iq.txt and iq.sp.log)."""
    a = np.loadtxt(Path(folder) / "iq.txt", usecols=(0, 2 * NAMES.index("tcode") + 1,
                                                      2 * NAMES.index("cp") + 1, 2 * NAMES.index("cn") + 1))
    t, code, x = a[:, 0], a[:, 1], a[:, 2] - a[:, 3]
    rows = []
    tn = T_SEARCH
    while tn <= t[-1] + 1e-12:
        m = (t >= tn - 1.5e-9) & (t <= tn - 0.5e-9)
        rows.append((tn, code[np.searchsorted(t, tn - 1e-9)], np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0])))
        tn += 8e-9
    return np.array(rows), T_SEARCH + 6 * nwait * 8e-9


def creep_model(g, line, t, steps, t_chop):
    """x at times t under the creep model: the tanks' phase in codes, phi, follows each code step
    (time, size) by 1 - A exp(-t/t1) - B exp(-t/t2); x = a0 + s0 (phi - 32) in chop 0 and
    a1 - s1 (phi - 32) in chop 1, the detector's filter taking x from one line to the other at the
    chop switch as C exp(-t/tf). g = (A, t1, B, t2, C, tf), times in ns; line = (a0, s0, a1, s1)."""
    A, t1, B, t2, C, tf = g
    a0, s0, a1, s1 = line

    def phi(tt):
        out = np.full(tt.shape, 32.0)
        for tc, dc in steps:
            dt = (tt - tc) * 1e9
            k = dt > 0
            out[k] += dc * (1 - A * np.exp(-dt[k] / t1) - B * np.exp(-dt[k] / t2))
        return out
    p, ps = phi(t), phi(np.array([t_chop]))[0]
    jump = (a0 + s0 * (ps - 32)) - (a1 - s1 * (ps - 32))
    after = a1 - s1 * (p - 32) + jump * C * np.exp(-np.clip(t - t_chop, 0, None) * 1e9 / tf)
    return np.where(t <= t_chop + 1e-12, a0 + s0 * (p - 32), after)


def creep_study(folder):
    """By hand: the creep of the tanks' phase after a trim step, fitted for each corner to the
    search runs of a sign-off run's iq folder (CORNER_sample_N/sN/search), from the readings at
    the decision edges; then each sample's chop-1 flip on its settled line against the walk's."""
    from scipy.optimize import least_squares
    for corner in ("tt", "ss", "ff"):
        runs = []
        for d in sorted(Path(folder).glob(f"{corner}_sample_*/s*/search"), key=lambda q: int(q.parent.name[1:])):
            rows, t_chop = cycle_readings(d)
            t, code, x = rows.T
            steps = [(t[j - 1], code[j] - code[j - 1]) for j in range(1, len(t)) if code[j] != code[j - 1]]
            # the decision edges: chop 0's every NWAIT cycles from the first, chop 1's NREAD cycles
            # after the switch and every NWAIT cycles from there
            n, n_chop = np.round((t - T_SEARCH) / 8e-9).astype(int), 6 * NWAIT
            dec = ((n >= NWAIT) & (n <= n_chop) & (n % NWAIT == 0)) | \
                ((n > n_chop) & ((n - n_chop - NREAD) % NWAIT == 0))
            st = re.findall(r"^step (\d+) ph (\d+) trial (\d+) dec (\d+) amb (\d+) t (\S+) x (\S+)",
                            (d / "iq.sp.log").read_text(), re.M)
            rd0 = [(int(q[2]), float(q[6]), q[3] == "1") for q in st if q[1] == "0"]
            rd1 = [(int(q[2]), float(q[6]), q[3] == "0") for q in st if q[1] == "1"]
            runs.append((d.parent.parent.name, t[dec], x[dec], steps, t_chop, rd0, rd1))
        if not runs:
            continue

        def resid(q):
            return np.concatenate([1e3 * (creep_model(q[:6], q[6 + 4 * i:10 + 4 * i], t, steps, tc) - x)
                                   for i, (_, t, x, steps, tc, _, _) in enumerate(runs)])
        q0 = [0.3, 2.0, 0.3, 20.0, 0.9, 4.0] + [v for r in runs for v in (r[2][0], -1e-3, r[2][0], -1e-3)]
        lb = [0, 0.3, 0, 3, 0, 0.5] + [-np.inf] * (4 * len(runs))
        ub = [1, 10, 1, 200, 1, 20] + [np.inf] * (4 * len(runs))
        fit = least_squares(resid, q0, bounds=(lb, ub))
        A, t1, B, t2, C, tf = fit.x[:6]
        left = [A * np.exp(-u / t1) + B * np.exp(-u / t2) for u in (16, 32, 48)]
        print(f"creep {corner}: A = {A:.3f}, t1 = {t1:.2f} ns, B = {B:.3f}, t2 = {t2:.1f} ns, "
              f"filter C = {C:.3f}, tf = {tf:.2f} ns; rms {np.sqrt(np.mean(resid(fit.x) ** 2)):.3f} mV over "
              f"{len(runs)} runs; left after 16, 32, 48 ns: {left[0]:.3f} {left[1]:.3f} {left[2]:.3f}")
        for i, (name, _, _, _, _, rd0, rd1) in enumerate(runs):
            a1, s1 = fit.x[8 + 4 * i], fit.x[9 + 4 * i]
            vth = threshold(rd0)[2]
            below = [c for c in range(1, 64) if a1 - s1 * (c - 32) < vth]
            settled = f"{max(below) if below else 0} (the settled line)" if len(rd1) > 1 else \
                "none on a settled line (chop 1 read once)"
            print(f"  {name}: chop 1's flip {bracket(rd1)['lo']} (the walk), {settled}, "
                  f"chop 0's last code {rd0[-1][0]}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--seed", type=int, default=None, help="mismatch sample by hand (kit and coils)")
    ap.add_argument("--buf", default=None, help="a buffer netlist to use instead of spice/sqc_buf.spice "
                    "(by hand only: the qflip comparison of doc/benches.md)")
    ap.add_argument("--fine", action="store_true",
                    help="200 steps a cycle instead of 50 (by hand: the step's effect on the figures)")
    ap.add_argument("--nwait", type=int, default=None,
                    help="reference cycles a trim step (by hand: the settling's effect on the search)")
    ap.add_argument("--start", choices=("lag", "lead"), default=None,
                    help="rotation sense of the start (default: lag for even and nominal seeds, lead for odd)")
    ap.add_argument("--creep", default=None, metavar="FOLDER",
                    help="by hand: fit the creep after a trim step to a sign-off run's iq folder, and print "
                         "each sample's chop-1 flip on its settled line (design note: the iq bench's CPU)")
    a = ap.parse_args()
    if a.creep:
        creep_study(a.creep)
        return
    if a.nwait is None:
        a.nwait = NWAIT
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else a.seed
    tag = "nominal" if seed is None else f"s{seed}"
    tag += "" if a.start is None else f"_{a.start}"
    tag += "_fine" if a.fine else ""
    tag += "" if a.nwait == NWAIT else f"_w{a.nwait}"
    d = E.subdir(E.run_dir("iq"), tag if a.buf is None else f"{tag}_{Path(a.buf).stem}")
    vdd = E.vdd()
    lmi, lmq = coil_mismatch(seed)
    start = a.start or ("lag" if seed is None or seed % 2 == 0 else "lead")
    do_range = E.corner() in RANGE_AT
    out = {}
    wall0 = time.time()
    try:
        # one netlist and header for the sample's two runs (each in a sub-folder of its own):
        # the same files give the same mismatch draw
        E.write_includes(d, CELLS, None if os.environ.get("SIGNOFF_HEADER") else seed)
        mismatch_coils(d / "bench_cells.spice")
        if a.buf:
            if os.environ.get("SIGNOFF_DIR"):
                raise RuntimeError("--buf is a by-hand comparison, never a sign-off run")
            other_buf(d / "bench_cells.spice", Path(a.buf))
        sub = {}

        def prep(r):
            sub[r] = E.subdir(d, r)
            for f in ("bench_header.spice", "bench_cells.spice"):
                shutil.copy(d / f, sub[r] / f)
        common = dict(VDD=vdd, IBIAS=E.unit_bias(d), BAND=BAND, TBAND=Q.tail_map()[BAND], AMP=Q.amp_code(),
                      VC=VC, KQ=("10m" if start == "lag" else "-10m"), LMM_I=lmi, LMM_Q=lmq,
                      T_SENSE=T_SENSE, T_SEARCH=T_SEARCH, NWAIT=a.nwait, NREAD=NREAD, SLACK=SLACK,
                      T_RANGE=T_RANGE, RANGE=int(do_range), TSTEP=("1.25p" if a.fine else "5p"))

        def run(r, search, trim0):
            prep(r)
            return E.run_deck(sub[r], "iq", SEARCH=search, TRIM0=trim0, TSTOP=t_stop(r, a.nwait, do_range),
                              timeout=1800, **common)
        # the search (chop 0, then chop 1 in the same transient), then the final code in a short run
        # of its own, or the search run's start where that is the final code's run (own_fin_run)
        log = {"search": run("search", 1, 32)}
        v = {"search": E.values(log["search"])}
        for k in ("sense_rd", "flip", "flip1", "s0", "vth", "t_end"):
            if k not in v["search"]:
                raise RuntimeError(f"{k} not printed by the deck (run search)")
        flip0, flip1 = int(v["search"]["flip"]), int(v["search"]["flip1"])
        final = final_code(flip0, flip1)
        fin_own = own_fin_run(final, do_range)
        runs = RUNS if fin_own else ("search",)
        if fin_own:
            log["fin"] = run("fin", 0, final)
            v["fin"] = E.values(log["fin"])
            for k in ("sense_rd", "t_c0", "t_c63", "t_end"):
                if k not in v["fin"]:
                    raise RuntimeError(f"{k} not printed by the deck (run fin)")
        else:
            # the search run up to its untrimmed window's end: code 32 since t = 0, chop 0
            v["fin"] = {"sense_rd": v["search"]["sense_rd"], "t_c0": t_untrimmed(a.nwait)}
        if len({int(v[r]["sense_rd"]) for r in runs}) != 1:
            raise RuntimeError("the sample's runs read different rotation senses")
        work = {r: rusage_counts(log[r]) for r in runs}
        sim_ns = 1e9 * sum(v[r]["t_end"] for r in runs)
        st = re.findall(r"^step (\d+) ph (\d+) trial (\d+) dec (\d+) amb (\d+) t (\S+) x (\S+) r (\S+) how (\d+)",
                        log["search"], re.M)
        steps = [("search",) + x for x in st]
        st0 = [s for s in steps if s[2] == "0"]
        st1 = [s for s in steps if s[2] == "1"]
        if len(st0) != 6 or steps[:6] != st0:
            raise RuntimeError(f"{len(st0)} trim steps of chop phase 0 logged first, 6 expected")
        if not 1 <= len(st1) <= STEPS_MAX or len(steps) != 6 + len(st1):
            raise RuntimeError(f"{len(st1)} decisions of chop phase 1 logged, 1 to {STEPS_MAX} expected")
        # chop 0's readings give the deck's threshold and slope; chop 1's walk, replayed by
        # walk_next on the readings as the deck printed them, takes the same codes and ends on
        # the deck's flip: the code c read below with c + 1 read above (ends as the logic's
        # search reads them); a decision is the logic's (dec, chop 1 below for dec = 0)
        rd0 = [(int(s[3]), float(s[7]), s[4] == "1") for s in st0]
        rd1 = [(int(s[3]), float(s[7]), s[4] == "0") for s in st1]
        f0, s0, vth = threshold(rd0)
        if f0 != flip0:
            raise RuntimeError(f"chop 0's readings give flip {f0}, the deck {flip0}")
        for name, mine, deck in (("s0", s0, v["search"]["s0"]), ("vth", vth, v["search"]["vth"])):
            if abs(mine - deck) > 1e-4 * abs(deck) + 1e-7:
                raise RuntimeError(f"chop 0's {name}: {mine:.6g} from the readings, {deck:.6g} in the deck")
        if rd1[0][0] != int(st0[-1][3]):
            raise RuntimeError("chop 1's first reading is not at chop 0's last code")
        for i in range(1, len(rd1)):
            r_deck = float(st1[i][8])
            nxt = walk_next(rd1[:i], vth, -s0)
            nxt_deck = walk_next(rd1[:i], vth, -s0, r=r_deck)
            if nxt is None or abs(nxt[1] - r_deck) > X_TOL * max(1.0, abs(r_deck)) \
                    or nxt_deck[0] != rd1[i][0] or nxt_deck[2] != int(st1[i][9]):
                raise RuntimeError(f"chop 1's step {i}: the deck took code {rd1[i][0]} (crossing {r_deck:.4f}), "
                                   f"walk_next {nxt}")
        if walk_next(rd1, vth, -s0) is not None or bracket(rd1)["lo"] != flip1:
            raise RuntimeError(f"chop 1's walk did not end on an adjacent pair at the deck's flip {flip1}")
        # A decision read mid-rail (0.2-0.8 vdd, 0.5 ns after its clk edge): the comparator's input
        # was within its resolution of the null and it is still regenerating. The logic reads dec
        # through a two-flop synchroniser (rtl/sqc_trim.sv, u_dec), which resolves such a level to
        # either value; the stand-in takes it at vdd/2. Each chop phase's search comes that near
        # the null at one code at most (a code moved the phase 1-3 deg on the first cut, where
        # this bound was set; 0.06-0.34 deg on the second, where no decision of the 30 samples in
        # the CI rehearsal of 886b90f read mid-rail): more than one a phase is a detector that
        # does not decide (design note: a decision read mid-rail).
        n_amb = [sum(1 for s in steps if s[2] == ph and s[5] != "0") for ph in ("0", "1")]
        if max(n_amb) > 1:
            raise RuntimeError(f"{n_amb[0]} and {n_amb[1]} detector decisions mid-rail in the two chop phases: "
                               "the detector does not decide")
        w = {r: sm.read_wrdata(sub[r] / "iq.txt", NAMES) for r in runs}
        if not fin_own:
            w["fin"] = w["search"]
        pre = window(w["search"], T_SENSE - 2e-9, T_SENSE)
        tank_pre = sm.iq_phase(pre["time"], pre["ip"], pre["in"], pre["qp"], pre["qn"])[0]
        # step 0 tries code 32, the mid code the oscillator started at: its end is untrimmed
        t_raw = t_untrimmed(a.nwait)
        if int(steps[0][3]) != 32:
            raise RuntimeError("the first trial code is not the mid code")
        raw = window(w["search"], t_raw - W_RAW, t_raw)
        half = [window(w["search"], t_raw - W_RAW, t_raw - W_RAW / 2), window(w["search"], t_raw - W_RAW / 2, t_raw)]
        t_c0 = v["fin"]["t_c0"]
        if abs(t_c0 - t_raw) > 1e-12:
            raise RuntimeError("the final code's window does not end where the untrimmed one does")
        fin = window(w["fin"], t_c0 - W_FIN, t_c0)
        lag_r = out_lag(raw)
        drift = out_lag(half[1]) - out_lag(half[0])
        lag_f = out_lag(fin)
        fin_drift = out_lag(window(w["fin"], t_c0 - W_FIN / 2, t_c0)) - out_lag(window(w["fin"], t_c0 - W_FIN, t_c0 - W_FIN / 2))
        # the trim's reach: the error at each code visited (end of each step) and at the ends
        codes = [int(s[3]) for s in steps]
        ends = [(s[0], float(s[6])) for s in steps]
        if do_range:
            codes += [0, 63]
            ends += [("fin", v["fin"]["t_c63"]), ("fin", v["fin"]["t_end"])]
        lags = [out_lag(window(w[r], t1 - 0.5e-9 - W_STEP, t1 - 0.5e-9)) for r, t1 in ends]
        for c, (r, t1) in zip(codes, ends):
            got = np.median(window(w[r], t1 - 0.5e-9 - W_STEP, t1 - 0.5e-9)["tcode"])
            if abs(got - c) > 0.01:
                raise RuntimeError(f"trim code {got:.2f} in the window where {c} was set")
        got = np.median(fin["tcode"])
        if abs(got - final) > 0.01:
            raise RuntimeError(f"trim code {got:.2f} in the final code's window, {final} set")
        c = np.array(codes[:len(steps)])
        e = np.array(lags[:len(steps)])
        # the local step: the slope over the codes the search visited (both chop phases) within 8
        # of the final code; where the two chop phases' flips lie far apart (their midpoint, the
        # final code, far from both), over
        # the two visited codes nearest it, and the span it took is printed with it
        dist = np.abs(c - final)
        span = 8
        if np.unique(c[dist <= span]).size < 2:
            span = int(np.sort(np.unique(dist))[1]) if np.unique(c).size >= 2 else -1
            if span < 0:
                raise RuntimeError("the search visited one code only: no local step")
        near = dist <= span
        step_local = -np.polyfit(c[near], e[near], 1)[0]
        tank_r, _, _ = sm.iq_phase(raw["time"], raw["ip"], raw["in"], raw["qp"], raw["qn"])
        duty_i = 100 * sm.duty(raw["time"], raw["i"], raw["ib"])
        duty_q = 100 * sm.duty(raw["time"], raw["q"], raw["qb"])
        f0 = sm.frequency(raw["time"], raw["ip"], raw["in"])
    except (RuntimeError, sm.MeasureError, OSError, KeyError, ValueError) as e:
        E.fail(f"iq: {e}")
    out["seed"] = -1 if seed is None else seed
    out["lmm_i_pct"] = 100 * lmi
    out["lmm_q_pct"] = 100 * lmq
    out["start_lag"] = int(start == "lag")
    out["sense"] = int(v["search"]["sense_rd"])
    out["f_ghz"] = f0 / 1e9
    out["tank_lag_pre_deg"] = tank_pre
    out["tank_lag_deg"] = tank_r
    out["raw_lag_deg"] = lag_r
    out["raw_err_signed_deg"] = lag_r - 90.0
    out["raw_err_deg"] = abs(lag_r - 90.0)
    out["raw_drift_deg"] = drift
    out["duty_i_pct"] = duty_i
    out["duty_q_pct"] = duty_q
    out["flip_c0"] = flip0
    out["flip_c1"] = flip1
    out["code"] = final
    out["trim_end"] = int(any(c in (0, 63) for c in (out["flip_c0"], out["flip_c1"])))
    out["lag_deg"] = lag_f
    out["err_signed_deg"] = lag_f - 90.0
    out["err_deg"] = abs(lag_f - 90.0)
    out["drift_deg"] = fin_drift
    out["dec_midrail"] = sum(n_amb)
    out["nwait"] = a.nwait
    out["fin_run"] = int(fin_own)
    out["sim_ns"] = sim_ns
    out["tran_points"] = sum(x["points"] for x in work.values())
    out["tran_iters"] = sum(x["iters"] for x in work.values())
    out["walk_steps"] = len(st1)
    out["walk_bisect"] = sum(1 for s in st1 if s[9] == "2")
    out["walk_first_code"] = rd1[1][0] if len(rd1) > 1 else -1
    out["thr_mv"] = 1e3 * vth
    out["slope_c0_mv"] = 1e3 * s0
    out["x_c1_read_mv"] = 1e3 * rd1[0][1]
    out["trim_step_local_deg"] = step_local
    out["trim_step_local_span"] = span
    if do_range:
        out["trim_step_deg"] = (lags[-2] - lags[-1]) / 63
        out["trim_range_pos_deg"] = lags[-2] - lag_r
        out["trim_range_neg_deg"] = lags[-1] - lag_r
    for k, x in out.items():
        print(f"{k} = {x:.4f}" if isinstance(x, float) else f"{k} = {x}")
    print(f"duty_pct = {duty_i:.4f}")
    print(f"duty_pct = {duty_q:.4f}")
    print(f"cpu_s = {E.cpu_s():.1f}")
    print(f"wall_s = {time.time() - wall0:.1f}")


if __name__ == "__main__":
    main()
