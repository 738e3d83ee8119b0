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
PRE_TOL = 0.01              # deg: the two search runs' tank lag before the search (2-4 ns,
                            # the same deck up to 4.5 ns) agrees within this, or they drew
                            # different mismatch
RUNS = ("c0", "c1", "fin")  # a sample's runs: chop phase 0's search, chop phase 1's, final code
NAMES = ["i", "ib", "q", "qb", "ip", "in", "qp", "qn", "dec", "tcode", "vbn"]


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


def t_untrimmed(nwait):
    """End of the untrimmed window (s): the decision edge of step 0 (trial 32). The final code's
    run ends its window at the same time from its start."""
    return T_SEARCH + nwait * 8e-9 - 0.5e-9


def t_stop(run, nwait, do_range):
    """End of a run (s): a chop phase's search after its six steps; the final code's run at the
    end of its window, then T_RANGE at code 0 and T_RANGE at code 63 where the ends are visited."""
    if run in ("c0", "c1"):
        return T_SEARCH + 6 * nwait * 8e-9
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
    a = ap.parse_args()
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
        # one netlist and header for the sample's three runs (each in a sub-folder of its own):
        # the same files give the same mismatch draw
        E.write_includes(d, CELLS, None if os.environ.get("SIGNOFF_HEADER") else seed)
        mismatch_coils(d / "bench_cells.spice")
        if a.buf:
            if os.environ.get("SIGNOFF_DIR"):
                raise RuntimeError("--buf is a by-hand comparison, never a sign-off run")
            other_buf(d / "bench_cells.spice", Path(a.buf))
        sub = {}
        for r in RUNS:
            sub[r] = E.subdir(d, r)
            for f in ("bench_header.spice", "bench_cells.spice"):
                shutil.copy(d / f, sub[r] / f)
        common = dict(VDD=vdd, IBIAS=E.unit_bias(d), BAND=BAND, TBAND=Q.tail_map()[BAND], AMP=Q.amp_code(),
                      VC=VC, KQ=("10m" if start == "lag" else "-10m"), LMM_I=lmi, LMM_Q=lmq,
                      T_SENSE=T_SENSE, T_SEARCH=T_SEARCH, NWAIT=a.nwait, T_RANGE=T_RANGE,
                      RANGE=int(do_range), TSTEP=("1.25p" if a.fine else "5p"))

        def run(r, phase, trim0):
            return E.run_deck(sub[r], "iq", PHASE=phase, TRIM0=trim0, TSTOP=t_stop(r, a.nwait, do_range),
                              timeout=1800, **common)
        # the two chop phases' searches side by side, then the final code in a short run
        log = dict(zip(("c0", "c1"), Q.run_parallel([lambda: run("c0", 0, 32), lambda: run("c1", 1, 32)],
                                                    workers=2)))
        v = {r: E.values(log[r]) for r in ("c0", "c1")}
        for r in ("c0", "c1"):
            for k in ("sense_rd", "flip", "t_end"):
                if k not in v[r]:
                    raise RuntimeError(f"{k} not printed by the deck (run {r})")
        flip0, flip1 = int(v["c0"]["flip"]), int(v["c1"]["flip"])
        final = final_code(flip0, flip1)
        log["fin"] = run("fin", -1, final)
        v["fin"] = E.values(log["fin"])
        for k in ("sense_rd", "t_c0", "t_c63", "t_end"):
            if k not in v["fin"]:
                raise RuntimeError(f"{k} not printed by the deck (run fin)")
        if len({int(v[r]["sense_rd"]) for r in RUNS}) != 1:
            raise RuntimeError("the sample's runs read different rotation senses")
        steps = []
        for r, ph in (("c0", "0"), ("c1", "1")):
            st = re.findall(r"^step (\d+) ph (\d+) trial (\d+) dec (\d+) amb (\d+) t (\S+)", log[r], re.M)
            if len(st) != 6 or any(x[1] != ph for x in st):
                raise RuntimeError(f"{len(st)} trim steps of chop phase {ph} logged, 6 expected")
            steps += [(r,) + x for x in st]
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
        w = {r: sm.read_wrdata(sub[r] / "iq.txt", NAMES) for r in RUNS}
        # the two searches ran the same deck up to T_SEARCH: their tanks' lag before it agrees
        pre = {r: window(w[r], T_SENSE - 2e-9, T_SENSE) for r in ("c0", "c1")}
        tank_pre, pre1 = (sm.iq_phase(x["time"], x["ip"], x["in"], x["qp"], x["qn"])[0] for x in pre.values())
        if abs(tank_pre - pre1) > PRE_TOL:
            raise RuntimeError(f"the two search runs' tank lag before the search differs by {abs(tank_pre - pre1):.4f} deg: "
                               "not the same mismatch")
        # step 0 tries code 32, the mid code the oscillator started at: its end is untrimmed
        t_raw = t_untrimmed(a.nwait)
        if int(steps[0][3]) != 32 or int(steps[6][3]) != 32:
            raise RuntimeError("the first trial code is not the mid code")
        raw = window(w["c0"], t_raw - W_RAW, t_raw)
        half = [window(w["c0"], t_raw - W_RAW, t_raw - W_RAW / 2), window(w["c0"], t_raw - W_RAW / 2, t_raw)]
        raw1 = window(w["c1"], t_raw - W_RAW, t_raw)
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
        c = np.array(codes[:12])
        e = np.array(lags[:12])
        # the local step: the slope over the codes visited within 8 of the final code; where the
        # two chop phases' flips lie far apart (their midpoint, the final code, far from both), over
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
        lag_r1 = out_lag(raw1)
        duty_i = 100 * sm.duty(raw["time"], raw["i"], raw["ib"])
        duty_q = 100 * sm.duty(raw["time"], raw["q"], raw["qb"])
        f0 = sm.frequency(raw["time"], raw["ip"], raw["in"])
    except (RuntimeError, sm.MeasureError, OSError, KeyError, ValueError) as e:
        E.fail(f"iq: {e}")
    out["seed"] = -1 if seed is None else seed
    out["lmm_i_pct"] = 100 * lmi
    out["lmm_q_pct"] = 100 * lmq
    out["start_lag"] = int(start == "lag")
    out["sense"] = int(v["c0"]["sense_rd"])
    out["f_ghz"] = f0 / 1e9
    out["tank_lag_pre_deg"] = tank_pre
    out["tank_lag_deg"] = tank_r
    out["raw_lag_deg"] = lag_r
    out["raw_err_signed_deg"] = lag_r - 90.0
    out["raw_err_deg"] = abs(lag_r - 90.0)
    out["raw_drift_deg"] = drift
    out["raw_lag_c1_deg"] = lag_r1
    out["runs_pre_diff_deg"] = abs(tank_pre - pre1)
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
