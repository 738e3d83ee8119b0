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
H = 0                       # the coarse trials' fine code is 32 + H, as the logic's parameter H
                            # (rtl/sqc_trim.sv; the logic's design note: the coarse trials' dead
                            # zone lifts the fine window): a trial counts as below the null only
                            # below both flips, so k places the lower flip in (32 + H - S, 32 + H]
DIR = 1                     # the deck's DIR: chop 0 decides 1 below its flip (both segments add
                            # C to core I's tank as their code rises)
V_BOTTOM = 2 * DIR - 1      # v = D0 - D1 below both flips: the coarse reference v_ref, the
                            # design's sign as the logic's V_BELOW (nothing read at {0, 0})
UNTRIMMED = (8, 32)         # the reset and untrimmed code {coarse, fine}, where TRIM_RANGE leaves it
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
COARSE_BITS = 4             # the coarse code c3..c0: I's tank carries c units, Q's 15 - c
END_MAX = 12                # reference cycles from a jump at most before a fine end's reading (the
                            # deck waits past NWAIT only where the jump crossed the phase's flip
                            # and the creep's envelope says it could still carry the reading back)
RUNS = ("search", "fin")    # a sample's runs: the search (chop 0, then chop 1), the final code
                            # (fin; the search run stands for it where own_fin_run says so)
NAMES = ["i", "ib", "q", "qb", "ip", "in", "qp", "qn", "dec", "tcode", "ccode", "vbn", "cp", "cn"]
TSTEP = "8p"                # largest time step, 31 a 4 GHz cycle: 0.68 of 5 ps's CPU, the figures within
                            # a trim code of 1.25 ps's (doc/benches.md, section iq, time step)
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
    """The logic's final fine code: the midpoint of the two chop phases' flip codes, rounded up at
    a half (rtl/sqc_trim.sv)."""
    return (flip0 + flip1 + 1) // 2


def v_of(d0, d1):
    """A reading of both chop phases at one code, as the logic forms it: v = D0 - D1, the phase
    term's sign (+1 or -1), 0 in the dead zone (D0 = D1)."""
    return int(d0) - int(d1)


def coarse_search(read, vref):
    """The logic's coarse search (rtl/sqc_trim.sv, step 1): read(c) gives (D0, D1) at the trial
    {c, 32 + H}; for bit = 3..0 the trial is c = t + 2^bit - 1, and v = v_ref there adds 2^bit to
    t. Returns the coarse code k = t and the trial codes in order."""
    t, seen = 0, []
    for b in reversed(range(COARSE_BITS)):
        c = t + (1 << b) - 1
        seen.append(c)
        if v_of(*read(c)) == vref:
            t += 1 << b
    return t, seen


def coarse_replay(trials, vref):
    """The coarse search again from the deck's readings: trials, one a trial in order, each the
    list of (chop phase, coarse code, decision) it read. A trial read in one phase only must be
    decided by it: v_ref = +1 or -1 and that decision not v_ref's in its phase. Returns k, or
    raises where the deck's trial codes or readings do not follow the rule."""
    ref = {1: (1, 0), -1: (0, 1)}.get(vref)
    codes = [tr[0][1] for tr in trials]

    def read(c):
        i = len(read.seen)
        read.seen.append(c)
        if i >= len(trials) or codes[i] != c:
            raise RuntimeError(f"coarse trial {i}: the deck read code {codes[i] if i < len(trials) else None}, "
                               f"the rule gives {c}")
        d = {ph: dec for ph, cc, dec in trials[i]}
        if any(cc != c for _, cc, _ in trials[i]):
            raise RuntimeError(f"coarse trial {i}: readings at more than one code")
        if len(d) == 2:
            return d[0], d[1]
        (ph, dec), = d.items()
        if ref is None or dec == ref[ph]:
            raise RuntimeError(f"coarse trial {i}: one chop phase read, which does not decide v")
        # v cannot equal v_ref whatever the unread decision is: take it equal (v = 0)
        return dec, dec
    read.seen = []
    k, seen = coarse_search(read, vref)
    if len(seen) != len(trials):
        raise RuntimeError(f"{len(trials)} coarse trials read, the rule takes {len(seen)}")
    return k


def fine_outcome(flip, end0, end63, below):
    """One chop phase's outcome as the logic takes it (rtl/sqc_trim.sv, step 2): its decisions
    at f = 0 and f = 63 (end0, end63), equal: TRIM_RANGE (returns None); else the highest code
    whose decision equals f = 0's, which the bench's search found as flip (the code read below
    with the next read above; 63 read below gives 63, 1 read above gives 0). below(dec) tells a
    decision below this phase's flip. Raises where the ends contradict the search."""
    if end0 == end63:
        return None
    if not below(end0):
        raise RuntimeError(f"f = 0 reads above and f = 63 below: the decision turns the other way "
                           f"(the search's flip {flip})")
    if flip == 63:
        raise RuntimeError("the search read f = 63 below and the end reading above")
    return flip


def own_fin_run(final):
    """Whether the final code needs a run of its own. The search run holds {8, 32} from t = 0 to
    its first decision edge, past the end of the final code's window (t_untrimmed), with chop 0,
    as the final code's run holds its code: where the final code is {8, 32} the search run is
    that run up to the window's end (the same lag to 2e-4 deg in the sign-off run of e848496)."""
    return tuple(final) != UNTRIMMED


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


def t_stop(run, nwait, nread=NREAD):
    """End of a run (s), an upper bound 1 ns past its last decision edge at most (the deck stops
    there): the search's untrimmed stretch, four coarse trials of both chop phases, chop 0's six
    steps, chop 1's first reading and its budget's decisions, the four fine ends and the reference
    reading of both phases; the final code's run at the end of its window."""
    if run == "search":
        cyc = nwait + COARSE_BITS * (nwait + nread) + 6 * nwait + nread + (STEPS_MAX - 1) * nwait \
            + 2 * (max(END_MAX, nwait) + nread) + (nwait + nread)
        return T_SEARCH + cyc * 8e-9 + 1e-9
    if run == "fin":
        return t_untrimmed(nwait)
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


def parse_steps(log):
    """The search run's readings as the deck logs them: the coarse trials (a list a trial of
    (chop phase, coarse code, decision, mid-rail)), the fine steps (tuples of strings as the walk's
    replay reads them), the fine ends and the reference reading (lists of (chop phase, fine code,
    decision, mid-rail, time)); the logic reads nothing at the trim's bottom end, so neither does
    the deck (a reference line in its log is an error)."""
    trials = {}
    for m in re.finditer(r"^cstep (\d+) ph (\d+) cc (\d+) fc (\d+) dec (\d+) amb (\d+) t (\S+) x (\S+)", log, re.M):
        trials.setdefault(int(m.group(1)), []).append((int(m.group(2)), int(m.group(3)), int(m.group(5)),
                                                       int(m.group(6)), float(m.group(7))))
    steps = re.findall(r"^step (\d+) ph (\d+) trial (\d+) dec (\d+) amb (\d+) t (\S+) x (\S+) r (\S+) how (\d+)",
                       log, re.M)
    ends = [(int(m.group(2)), int(m.group(4)), int(m.group(5)), int(m.group(6)), float(m.group(7)),
             int(m.group(9)), float(m.group(10)))
            for m in re.finditer(r"^estep (\d+) ph (\d+) cc (\d+) fc (\d+) dec (\d+) amb (\d+) t (\S+) x (\S+) "
                                 r"extra (\d+) left (\S+)", log, re.M)]
    if re.search(r"^rstep ", log, re.M):
        raise RuntimeError("the deck read a coarse reference at the trim's bottom end; the logic takes it from the design")
    return [trials[j] for j in sorted(trials)], steps, ends


def below_in(ph):
    """A decision below the flip in chop phase ph: chop 0 decides DIR below, chop 1 the other."""
    return (lambda dec: dec == DIR) if ph == 0 else (lambda dec: dec != DIR)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--seed", type=int, default=None, help="mismatch sample by hand (kit and coils)")
    ap.add_argument("--buf", default=None, help="a buffer netlist to use instead of spice/sqc_buf.spice "
                    "(by hand only: the qflip comparison of doc/benches.md)")
    ap.add_argument("--fine", action="store_true",
                    help="200 steps a cycle instead of 31 (by hand: the step's effect on the figures)")
    ap.add_argument("--tstep", type=float, default=None,
                    help="largest time step in ps (by hand: the step's effect on the figures and the CPU)")
    ap.add_argument("--nwait", type=int, default=None,
                    help="reference cycles a trim step (by hand: the settling's effect on the search)")
    ap.add_argument("--nread", type=int, default=None,
                    help="reference cycles after a chop change at a held code (by hand; --nwait 8 --nread 8 is "
                         "the logic's own wait, SETTLE in rtl/sqc_trim.sv)")
    ap.add_argument("--start", choices=("lag", "lead"), default=None,
                    help="rotation sense of the start (default: lag for even and nominal seeds, lead for odd)")
    a = ap.parse_args()
    if a.nwait is None:
        a.nwait = NWAIT
    if a.nread is None:
        a.nread = NREAD
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else a.seed
    tag = "nominal" if seed is None else f"s{seed}"
    tag += "" if a.start is None else f"_{a.start}"
    tag += "_fine" if a.fine else ""
    tag += "" if a.tstep is None else f"_t{a.tstep:g}"
    tag += "" if a.nwait == NWAIT else f"_w{a.nwait}"
    tag += "" if a.nread == NREAD else f"_r{a.nread}"
    d = E.subdir(E.run_dir("iq"), tag if a.buf is None else f"{tag}_{Path(a.buf).stem}")
    vdd = E.vdd()
    lmi, lmq = coil_mismatch(seed)
    start = a.start or ("lag" if seed is None or seed % 2 == 0 else "lead")
    out = {}
    wall0 = time.time()
    try:
        # one netlist and header for the sample's runs (each in a sub-folder of its own): the same
        # files give the same mismatch draw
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
                      T_SENSE=T_SENSE, T_SEARCH=T_SEARCH, NWAIT=a.nwait, NREAD=a.nread, SLACK=SLACK, H=H,
                      DIR=DIR, END_MAX=END_MAX, TSTEP=(f"{a.tstep:g}p" if a.tstep else "1.25p" if a.fine else TSTEP))

        def run(r, folder, **par):
            prep(folder)
            return E.run_deck(sub[folder], "iq", TSTOP=t_stop(r, a.nwait, a.nread),
                              timeout=1800 if (a.nwait, a.nread) == (NWAIT, NREAD) else 7200, **common, **par)
        # the search run, its coarse trials on the design's v_ref (the logic's V_BELOW: nothing
        # is read at the trim's bottom end), then the final code in a short run of its own, or the
        # search run's start where that is the final code's run (own_fin_run)
        vref = V_BOTTOM
        lg = run("search", "search", SEARCH=1, CC0=UNTRIMMED[0], TRIM0=UNTRIMMED[1], VREF_A=vref)
        log = {"search": lg}
        v = {"search": E.values(log["search"])}
        for k in ("sense_rd", "kc", "flip", "flip1", "s0", "vth", "t_end"):
            if k not in v["search"]:
                raise RuntimeError(f"{k} not printed by the deck (run search)")
        trials, st, ends = parse_steps(log["search"])
        kc, flip0, flip1 = int(v["search"]["kc"]), int(v["search"]["flip"]), int(v["search"]["flip1"])
        # the coarse search replayed on the deck's readings by the logic's rule
        k_rule = coarse_replay([[(ph, cc, dec) for ph, cc, dec, _, _ in tr] for tr in trials], vref)
        if k_rule != kc:
            raise RuntimeError(f"the coarse rule gives {k_rule} on the deck's readings, the deck {kc}")
        # the fine ends of both chop phases and the logic's outcome in each
        if sorted((e[0], e[1]) for e in ends) != [(0, 0), (0, 63), (1, 0), (1, 63)]:
            raise RuntimeError(f"the fine ends read: {[(e[0], e[1]) for e in ends]}")
        dend = {(e[0], e[1]): e[2] for e in ends}
        got = [fine_outcome(f, dend[(ph, 0)], dend[(ph, 63)], below_in(ph)) for ph, f in ((0, flip0), (1, flip1))]
        trim_range = any(g is None for g in got)
        final = UNTRIMMED if trim_range else (kc, final_code(flip0, flip1))
        fin_own = own_fin_run(final)
        runs = RUNS if fin_own else ("search",)
        if fin_own:
            log["fin"] = run("fin", "fin", SEARCH=0, CC0=final[0], TRIM0=final[1], VREF_A=vref)
            v["fin"] = E.values(log["fin"])
            for k in ("sense_rd", "t_c0", "t_end"):
                if k not in v["fin"]:
                    raise RuntimeError(f"{k} not printed by the deck (run fin)")
        else:
            # the search run up to its untrimmed window's end: {8, 32} since t = 0, chop 0
            v["fin"] = {"sense_rd": v["search"]["sense_rd"], "t_c0": t_untrimmed(a.nwait)}
        if len({int(v[r]["sense_rd"]) for r in runs}) != 1:
            raise RuntimeError("the sample's runs read different rotation senses")
        work = {r: rusage_counts(log[r]) for r in runs}
        sim_ns = 1e9 * sum(v[r]["t_end"] for r in runs)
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
        # either value; the stand-in takes it at vdd/2. Each chop phase's fine search (its ends
        # with it) and each phase's coarse readings come that near the null at one code at most:
        # more than one in either is a detector that does not decide (design note: a decision
        # read mid-rail).
        n_amb = [sum(1 for s in steps if s[2] == ph and s[5] != "0")
                 + sum(1 for e in ends if e[0] == int(ph) and e[3]) for ph in ("0", "1")]
        n_amb_c = [sum(1 for tr in trials for r in tr if r[0] == ph and r[3]) for ph in (0, 1)]
        if max(n_amb + n_amb_c) > 1:
            raise RuntimeError(f"{n_amb} (fine) and {n_amb_c} (coarse) detector decisions mid-rail in the two "
                               "chop phases: the detector does not decide")
        w = {r: sm.read_wrdata(sub[r] / "iq.txt", NAMES) for r in runs}
        if not fin_own:
            w["fin"] = w["search"]
        pre = window(w["search"], T_SENSE - 2e-9, T_SENSE)
        tank_pre = sm.iq_phase(pre["time"], pre["ip"], pre["in"], pre["qp"], pre["qn"])[0]
        # the search holds {8, 32} from the start to the end of the untrimmed window
        t_raw = t_untrimmed(a.nwait)
        raw = window(w["search"], t_raw - W_RAW, t_raw)
        if np.any(np.abs(raw["ccode"] - UNTRIMMED[0]) > 0.01) or np.any(np.abs(raw["tcode"] - UNTRIMMED[1]) > 0.01):
            raise RuntimeError("the untrimmed window does not hold the code {8, 32}")
        half = [window(w["search"], t_raw - W_RAW, t_raw - W_RAW / 2), window(w["search"], t_raw - W_RAW / 2, t_raw)]
        t_c0 = v["fin"]["t_c0"]
        if abs(t_c0 - t_raw) > 1e-12:
            raise RuntimeError("the final code's window does not end where the untrimmed one does")
        fin = window(w["fin"], t_c0 - W_FIN, t_c0)
        lag_r = out_lag(raw)
        drift = out_lag(half[1]) - out_lag(half[0])
        lag_f = out_lag(fin)
        fin_drift = out_lag(window(w["fin"], t_c0 - W_FIN / 2, t_c0)) - out_lag(window(w["fin"], t_c0 - W_FIN, t_c0 - W_FIN / 2))
        if np.any(np.abs(fin["ccode"] - final[0]) > 0.01) or np.any(np.abs(fin["tcode"] - final[1]) > 0.01):
            raise RuntimeError(f"the final code's window does not hold the code {{{final[0]}, {final[1]}}}")
        # the lag at the end of each fine step (both chop phases, all at coarse code kc)
        codes = [int(s[3]) for s in steps]
        lags = [out_lag(window(w["search"], float(s[6]) - 0.5e-9 - W_STEP, float(s[6]) - 0.5e-9)) for s in steps]
        for c, s in zip(codes, steps):
            x = window(w["search"], float(s[6]) - 0.5e-9 - W_STEP, float(s[6]) - 0.5e-9)
            if abs(np.median(x["tcode"]) - c) > 0.01 or abs(np.median(x["ccode"]) - kc) > 0.01:
                raise RuntimeError(f"trim code {{{np.median(x['ccode']):.2f}, {np.median(x['tcode']):.2f}}} in the "
                                   f"window where {{{kc}, {c}}} was set")
        c = np.array(codes)
        e = np.array(lags)
        # the local step: the slope over the codes the search visited (both chop phases) within 8
        # of the midpoint of the flips; where the two chop phases' flips lie far apart (their
        # midpoint far from both), over the two visited codes nearest it, and the span it took is
        # printed with it
        mid = final_code(flip0, flip1)
        dist = np.abs(c - mid)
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
    out["vref"] = vref
    out["coarse_trials"] = " ".join(str(tr[0][1]) for tr in trials)
    out["coarse_code"] = kc
    out["flip_c0"] = flip0
    out["flip_c1"] = flip1
    out["flip_spread"] = abs(flip0 - flip1)
    out["flip_halfspread_deg"] = 0.5 * abs(flip0 - flip1) * abs(step_local)
    for (ph, fc), dec in sorted(dend.items()):
        out[f"end_c{ph}_f{fc}_below"] = int(below_in(ph)(dec))
    out["end_extra_cycles"] = sum(e[5] for e in ends)
    out["end_creep_left_codes"] = max(e[6] for e in ends)
    out["trim_range"] = int(trim_range)
    out["coarse_final"] = final[0]
    out["code"] = final[1]
    out["code_full"] = 64 * final[0] + final[1]
    out["trim_end"] = int(any(f in (0, 63) for f in (flip0, flip1)))
    out["lag_deg"] = lag_f
    if not trim_range:
        # the trimmed figures: where the logic stops in TRIM_RANGE the IP never reaches READY and
        # there is no trimmed code; the rows on err_deg get no value from such a sample (a failed
        # sample, counted by trim_in_range), never the untrimmed error read as a trimmed one
        out["err_signed_deg"] = lag_f - 90.0
        out["err_deg"] = abs(lag_f - 90.0)
        out["drift_deg"] = fin_drift
    out["dec_midrail"] = sum(n_amb) + sum(n_amb_c)
    out["nwait"] = a.nwait
    out["nread"] = a.nread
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
    for k, x in out.items():
        if isinstance(x, str):
            print(f"# {k}: {x}")
        else:
            print(f"{k} = {x:.4f}" if isinstance(x, float) else f"{k} = {x}")
    if trim_range:
        print("# TRIM_RANGE: a chop phase reads the same decision at both fine ends; the logic stops there "
              "with the code {8, 32} and the IP never reaches READY: no err_deg")
    print(f"duty_pct = {duty_i:.4f}")
    print(f"duty_pct = {duty_q:.4f}")
    print(f"cpu_s = {E.cpu_s():.1f}")
    print(f"wall_s = {time.time() - wall0:.1f}")


if __name__ == "__main__":
    main()
