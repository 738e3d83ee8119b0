#!/usr/bin/env python3
# ==========================================================================
# crossings.py: each block's shortest bench at the specification's crossings
# ==========================================================================
import argparse
import datetime
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as E  # noqa: E402

ROOT = E.ROOT
STORE = ROOT / "build" / "crossings" / "results.json"
DOC = ROOT / "doc" / "crossings.md"
PY = sys.executable or "python3"

# Each block: the command of its shortest bench (run with $SQC_CORNER set to the crossing and
# $SQC_WORKERS=1) and its checks: (figure, min, max, what the limit is). A check with min and max
# None only reports the figure.
BLOCKS = {
    "bgr": {
        "cells": "sqc_bgr",
        "cmd": ["benches/bgr.py"],
        "checks": [
            ("vbg_v", None, None, "vbg after the start-up run"),
            ("vbg_rel", 0.98, 1.02, "plan: +-2 % over corners and crossings (against tt)"),
            ("start_ns", None, 8000, "starts from 0 V within the 10 us run (plan: starts at every corner)"),
            ("vdd_min_v", None, 1.71, "vbg within 0.5 % down to 1.71 V (the amplifier's input range)"),
            ("power_mw", None, 0.3, "plan: <= 0.3 mW"),
            ("en10k_nv", None, None, "spot noise at 10 kHz (nV/rtHz)"),
            ("en100k_nv", None, None, "spot noise at 100 kHz (nV/rtHz)"),
            ("en1m_nv", None, None, "spot noise at 1 MHz (nV/rtHz)"),
        ]},
    "bias": {
        "cells": "sqc_bgr, sqc_bias",
        "cmd": ["benches/bias.py"],
        "checks": [
            ("ibias_ua", None, None, "unit nfet current (50 uA at tt by design; moves as 1/R)"),
            ("ibias_p_ua", None, None, "unit pfet current"),
            ("ir_div_rel", 0.9, 1.1, "plan: I*R_load within +-10 % of tt, sqc_div2_cml's load"),
            ("ir_buf1_rel", 0.9, 1.1, "plan: the same, sqc_buf's first stage"),
            ("ir_buf2_rel", 0.9, 1.1, "plan: the same, sqc_buf's second stage"),
            ("ir_iqdet_rel", 0.9, 1.1, "plan: the same, sqc_iqdet's load"),
            ("ir_qsense_rel", 0.9, 1.1, "plan: the same, sqc_qsense's load"),
            ("start_ns", None, 10000, "starts from 0 V (with sqc_bgr) within the 12 us run"),
            ("power_mw", None, 0.5, "plan: <= 0.5 mW (sqc_bias alone)"),
        ]},
    "vref": {
        "cells": "sqc_bgr, sqc_bias, sqc_vref",
        "cmd": ["benches/vref.py"],
        "checks": [
            ("vg0_rel", 0.97, 1.03, "plan: taps within +-3 % over corners and crossings (against tt)"),
            ("vg1_rel", 0.97, 1.03, "plan: the same, vg1"),
            ("vg2_rel", 0.97, 1.03, "plan: the same, vg2"),
            ("vg3_rel", 0.97, 1.03, "plan: the same, vg3"),
            ("vg0_171_mv", -36, 36, "vg0 at 1.71 V against the corner's VDD: within 3 % (the mirror's headroom)"),
        ]},
    "pkdet": {
        "cells": "sqc_bgr, sqc_bias, sqc_pkdet",
        "cmd": ["benches/pkdet.py"],
        "checks": [
            ("thr_v", None, None, "differential peak at which pk turns (mean of the rising and falling ramps)"),
            ("lag_mv", None, None, "rising less falling ramp's turn (the ramp's lag and any hysteresis)"),
            ("load_ip_ff", None, None, "capacitance on each tank node at 4 GHz (qp, qn, in the same)"),
            ("power_mw", None, None, "with the tanks at rest"),
        ]},
    "pump": {
        "cells": "sqc_cp, sqc_pfd, sqc_lpf",
        "cmd": ["benches/crossings.py", "--job", "pump"],
        "checks": [
            ("window_lo_v", None, None, "2 %-match window at code 4, low end"),
            ("window_hi_v", None, None, "2 %-match window at code 4, high end"),
            ("window_all_w_v", 0.3, None, "codes 0, 4, 7 intersected: width >= 0.3 V (the osc bench's least)"),
            ("icp_ua", 100, 200, "plan: I_cp 100-200 uA (code 4, mid-window)"),
            ("mismatch_mid_pct", -2, 2, "plan: up/dn match within 2 % (mid-window)"),
            ("cp_power_mw", None, 1.0, "plan: pump <= 1 mW"),
            ("reset_ps", 100, 200, "plan: PFD reset pulse 100-200 ps"),
            ("force_in_window", 1, None, "filter's force lands inside the code-4 window (1: yes)"),
            ("near_lo_v", None, None, "window comparator, low trip"),
            ("near_hi_v", None, None, "window comparator, high trip"),
        ]},
    "divider": {
        "standin": True,
        "cells": "sqc_div2_cml, sqc_cml2cmos, sqc_div8_tspc",
        "cmd": ["benches/divider.py"],
        "checks": [
            ("divides_nom", 1, None, "divides by 32 at 4 GHz (1: yes)"),
            ("divides_half_swing", 1, None, "plan: 2x input margin (half swing)"),
            ("divides_5ghz", 1, None, "1.25x input frequency"),
            ("divides_cm_range", 1, None, "input common mode vdd-0.10..0.55 V"),
            ("divides_3ghz", 1, None, "below the oscillator's range"),
            ("f_max_ghz", None, None, "highest input frequency that divides"),
            ("ck1_duty_pct", 45, 55, "plan: CML to CMOS duty 50 +- 5 %"),
            ("power_div2_first_mw", None, 4.0, "plan: CML /2 <= 4 mW"),
            ("power_tspc_mw", None, 1.0, "plan: TSPC /8 <= 1 mW"),
            ("delay_ps", None, None, "input edge to fb"),
        ]},
    "buf": {
        "standin": True,
        "cells": "sqc_buf",
        "cmd": ["benches/buf.py", "--nominal"],
        "checks": [
            ("swap_ok", 1, None, "outputs run I, Q, Ib, Qb in every case (1: yes)"),
            ("duty_err_pct", None, 1.0, "plan: duty 50 +- 1 % (nominal devices here)"),
            ("delay_match_ps", None, 0.3, "plan: delay match I vs Q <= 0.3 ps"),
            ("iq_err_deg", None, None, "I/Q error through the buffers"),
            ("swing_mv", None, None, "smallest output swing"),
            ("power_mw", None, 13, "plan: <= 13 mW (both buffers)"),
        ]},
    "iqdet": {
        "standin": True,
        "cells": "sqc_iqdet",
        "cmd": ["benches/iqdet.py"],
        "checks": [
            ("null_err_deg", -0.5, 0.5, "plan: null within +-0.5 deg of 90 deg, ideal sources"),
            ("offset_deg", None, None, "offset after the multiplier (chop cancels it)"),
            ("gain_mv_deg", None, None, "average's gain about 90 deg"),
            ("power_mw", None, 1.5, "plan: <= 1.5 mW"),
        ]},
    "qsense": {
        "standin": True,
        "cells": "sqc_qsense",
        "cmd": ["benches/qsense.py"],
        "checks": [
            ("sense_lag", 1, 1, "reads 1 with Q lagging"),
            ("sense_lead", 0, 0, "reads 0 with Q leading"),
            ("settle_cycles", None, None, "cycles to a settled read"),
            ("power_uw", None, 500, "plan: <= 0.5 mW"),
        ]},
    "ron": {
        "cells": "sqc_qvco_core (+ sqc_varactor, sqc_vref, sqc_tail_bank, sqc_coil)",
        "cmd": ["benches/ron.py"],
        "core": True,
        "checks": [
            ("f_ghz", 8, None, "row tail_drive: >= 8 GHz (plan 8.5 at ss)"),
            ("fn_ghz", None, None, "n pair"),
            ("fp_ghz", None, None, "p pair"),
            ("startup_gain", 2, None, "plan: start-up loop gain >= 2"),
        ]},
    "osc": {
        "cells": "sqc_qvco_core (+ sqc_varactor, sqc_vref, sqc_tail_bank, sqc_coil), sqc_bgr, sqc_bias",
        "cmd": ["benches/crossings.py", "--job", "osc"],
        "core": True,
        "checks": [
            ("window_lo_v", None, None, "control window, every pump code intersected: low end"),
            ("window_hi_v", None, None, "control window: high end"),
            ("fmax_ghz", 4.1, None, "row range_high: band 0 at the window's ends >= 4.1 GHz"),
            ("fmin_ghz", None, 3.9, "row range_low: band 15 at the window's ends <= 3.9 GHz"),
            ("kick_quad_err_deg", None, 20, "quadrature at those four points from the kick (osc bench: 20 deg)"),
            ("err_b00_deg", None, 5, "row quadrature_from_inphase: band 0, balanced start"),
            ("err_b15_deg", None, 5, "row quadrature_from_inphase: band 15, balanced start"),
            ("stress_v", None, 1.95, "row device_stress: bands 0, 15 at the window's ends"),
            ("cs_margin_v", 0, None, "row core_source_saturated"),
            ("amp_code", None, None, "the amplitude code (benches/qvco_lib.py, from osc.py --pk-search)"),
            ("amp_is_largest", 1, None, "row amplitude_code_largest: sqc_pkdet reads 0 at the code, 1 above"),
            ("iq_deg_per_pct", None, 3, "row iq_per_pct_tank_c: band 8, +-0.5 % of main-tank C"),
            ("trim_step_flip_deg", None, 0.5, "row trim_step_flip: codes 31 to 33"),
            ("tail_pts_err_deg", None, 5, "row tail_window: tail coils' L x 1/1.13^2 (band 0), 1/0.87^2 (band 15)"),
            ("amp_lo_err_deg", None, 5, "row current_window: bands 0, 15 at 0.9 of the code's current"),
        ]},
}


# ---------------------------------------------------------------- jobs (one crossing each)

def job_pump():
    """The pump's window at codes 0, 4, 7 and its match, the filter's force and comparators, and
    the PFD's reset pulse (pfdcp bench without the oscillator's gain, lock and spur)."""
    import numpy as np
    import pfdcp
    import pfdcp_lib as PL
    d = E.run_dir("pfdcp")
    try:
        v, cur = PL.sweep(E.subdir(d, "cp_codes"), [0, PL.NOMINAL_CODE, 7], pfdcp.WINDOW_VSTEP)
        win = {c: PL.window_of(v, *cur[c]) for c in cur}
        lo, hi = win[PL.NOMINAL_CODE]
        vmid = 0.5 * (lo + hi)
        iu, idn = cur[PL.NOMINAL_CODE]
        out = {"window_lo_v": lo, "window_hi_v": hi}
        for c in (0, 7):
            out[f"window{c}_lo_v"], out[f"window{c}_hi_v"] = win[c]
        a, b = max(w[0] for w in win.values()), min(w[1] for w in win.values())
        out["window_all_lo_v"], out["window_all_hi_v"], out["window_all_w_v"] = a, b, b - a
        out["icp_ua"] = 1e6 * float(np.interp(vmid, v, 0.5 * (iu + idn)))
        out["mismatch_mid_pct"] = 100 * float(np.interp(vmid, v, (iu - idn) / (0.5 * (iu + idn))))
        out["r1_kohm"] = pfdcp._r1(d) / 1e3
        lp = pfdcp._lpf_check(d)
        tr = pfdcp._transient(d, vmid)
    except (RuntimeError, ValueError, OSError) as e:
        E.fail(str(e))
    out.update(lp)
    out.update(tr)
    out["cp_power_mw"] = tr["power_mw"] - tr["pfd_power_mw"]
    out["force_in_window"] = int(lo <= lp["force_v"] <= hi)
    return out


def job_osc():
    """Control window (every pump code), bands 0 and 15 at its two ends from the kick, the
    balanced start at bands 0 and 15 mid-window (quad bench), device stress and the core
    source's headroom at bands 0 and 15, window ends (osc bench)."""
    import osc
    import qvco_lib as Q
    import quad

    class A:
        window = None
    d = E.run_dir("cross_osc")
    (lo, hi), _, _ = osc.window(d, A)
    if not (0 < lo < hi < E.vdd()):
        E.fail(f"window {lo}-{hi} V is not usable")
    mid = 0.5 * (lo + hi)
    jobs = [lambda b=b: osc.osc_freqs(d, b, [lo, hi]) for b in (0, 15)]
    jobs += [lambda b=b: quad.run(d, f"quad_b{b:02d}", b, mid) for b in (0, 15)]
    jobs += [lambda b=b, x=x: osc.stress(d, b, x) for b in osc.STRESS_BANDS for x in (lo, hi)]
    # the second cut's rows (osc and quad benches' figures): the detector at the code and the
    # next, the I/Q coupling, the trim step near the flip, the tail points, the current window
    amp = Q.amp_code()
    nst = len(jobs)
    jobs += [lambda c=c: osc.pk_read(d, c, mid) for c in ([amp, amp + 1] if amp < 31 else [amp])]
    npk = len(jobs)
    jobs += [lambda: osc.bare(d, mid)]
    jobs += [lambda: osc.phase(d, mid, "ph_mid")]
    jobs += [lambda t=t: osc.phase(d, mid, f"ph_t{t:02d}", trim=t) for t in osc.TRIM_FLIP]
    jobs += [lambda n=n, b=b, sc=sc: quad.run(d, f"tail_{n}", b, mid, scale=sc) for n, (b, sc) in quad.TAIL_PTS.items()]
    alo = quad.amp_below(amp)
    jobs += [lambda b=b: quad.run(d, f"amp_lo_b{b:02d}", b, mid, amp=alo) for b in (0, 15)]
    try:
        r = Q.run_parallel(jobs, workers=4)
        bar = r[npk]
        phmm = osc.phase(d, mid, "ph_mm", mm=2 * osc.MM_PCT / 100, cm=bar["cm_diff"])
    except (RuntimeError, OSError, ValueError, KeyError) as e:
        E.fail(str(e))
    (f0, ph0), (f15, ph15), q0, q15 = r[:4]
    st = r[4:nst]
    pk = r[nst:npk]
    ph_mid, pt0, pt1 = r[npk + 1:npk + 4]
    tl, ah = r[npk + 4:npk + 6], r[npk + 6:npk + 8]
    out = {"window_lo_v": lo, "window_hi_v": hi, "vc_mid_v": mid}
    for b, f in ((0, f0), (15, f15)):
        out[f"f_b{b:02d}_lo_ghz"], out[f"f_b{b:02d}_hi_ghz"] = f[0] / 1e9, f[1] / 1e9
    out["fmax_ghz"] = max(f0) / 1e9
    out["fmin_ghz"] = min(f15) / 1e9
    phs = ph0 + ph15
    if any(p is None for p in phs):
        E.fail("kick runs: no phase of Q against I")
    out["kick_quad_err_deg"] = max(abs((p % 180) - 90) for p in phs)
    for b, q in ((0, q0), (15, q15)):
        out[f"err_b{b:02d}_deg"] = q["err"]
        out[f"ph_b{b:02d}_deg"] = q["ph"]
        out[f"moving_b{b:02d}_deg"] = q["moving"]
    out["near_quad_err_deg"] = max(q0["err"], q15["err"])
    for (b, x), s in zip([(b, x) for b in osc.STRESS_BANDS for x in ("lo", "hi")], st):
        out[f"stress_b{b:02d}_{x}_v"] = s[0][0]
        out[f"cs_margin_b{b:02d}_{x}_v"] = s[1]
    worst = max(st, key=lambda s: s[0][0])
    print(f"# stress_v: {worst[0][1]} between {worst[0][2]}", file=sys.stderr)
    out["stress_v"] = worst[0][0]
    out["cs_margin_v"] = min(s[1] for s in st)
    out["amp_code"] = amp
    out["amp_pk_margin_mv"] = pk[0][1] * 1e3
    out["amp_pk_swing_v"] = pk[0][2]
    out["amp_is_largest"] = int(pk[0][0] == 0 and (len(pk) == 1 or pk[1][0] == 1))
    out["iq_deg_per_pct"] = abs(phmm - ph_mid) / (2 * osc.MM_PCT)
    out["trim_step_flip_deg"] = abs(pt1 - pt0) / (osc.TRIM_FLIP[1] - osc.TRIM_FLIP[0])
    out["tail_pts_err_deg"] = max(q["err"] for q in tl)
    out["amp_lo_code"] = alo
    out["amp_lo_err_deg"] = max(q["err"] for q in ah)
    return out


def run_job(name):
    t0 = time.time()
    out = {"pump": job_pump, "osc": job_osc}[name]()
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_s"] = ru.ru_utime + ru.ru_stime + time.process_time()
    out["wall_s"] = time.time() - t0
    for k, x in out.items():
        print(f"{k} = {x:.6g}")


# ---------------------------------------------------------------- the driver

def git(*a):
    return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def core_netlist():
    """Which netlist of sqc_qvco_core the benches take by hand (sqc_env.cell_source): its
    extraction where one is built and fresh, else the schematic."""
    return "extracted" if E.cell_source("sqc_qvco_core")[1] == "extraction" else "schematic"


def run_one(crossing, block, log_dir, ibias=None):
    spec = BLOCKS[block]
    env = dict(os.environ, SQC_CORNER=crossing, SQC_WORKERS="1")
    env.pop("SQC_IBIAS_UA", None)
    if ibias is not None:
        env["SQC_IBIAS_UA"] = f"{ibias:.4g}"
    env.pop("SIGNOFF_CORNER", None)
    cmd = [PY] + [str(ROOT / spec["cmd"][0])] + spec["cmd"][1:]
    log_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    with open(log_dir / f"{block}.out", "w") as fo, open(log_dir / f"{block}.err", "w") as fe:
        p = subprocess.Popen(cmd, cwd=ROOT / "benches", env=env, stdout=fo, stderr=fe)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    vals = E.values((log_dir / f"{block}.out").read_text())
    err = [l for l in (log_dir / f"{block}.err").read_text().splitlines() if l.strip()]
    return {"values": vals, "rc": p.returncode, "err": err[-3:] if p.returncode else [],
            "cpu_s": ru.ru_utime + ru.ru_stime, "wall_s": time.time() - t0,
            "cmd": f"SQC_CORNER={crossing}" + (f" SQC_IBIAS_UA={ibias:.4g}" if ibias is not None else "")
                   + f" python3 {' '.join(spec['cmd'])}",
            "commit": git("rev-parse", "--short", "HEAD"),
            # local changes to what a run reads (not the docs, not this table)
            "dirty": bool(git("status", "--porcelain", "--untracked-files=no", "--",
                              "benches", "spice", "model", "signoff", "layout", "Makefile")),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "core": core_netlist() if spec.get("core") else "-",
            "variant": "biascell" if ibias is not None else (core_netlist() if spec.get("core") else "schematic"),
            "ibias_ua": ibias}


def load():
    return json.loads(STORE.read_text()) if STORE.exists() else {}


def save(key, r):
    """Add one run to the stored runs (read again first: another driver may have added its own)."""
    import fcntl
    STORE.parent.mkdir(parents=True, exist_ok=True)
    with open(STORE.with_suffix(".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        store = load()
        store[key] = r
        tmp = STORE.with_suffix(".tmp")
        tmp.write_text(json.dumps(store, indent=1))
        tmp.replace(STORE)
    return store


def verdict(block, res):
    if res["rc"] != 0:
        e = res["err"][-1] if res["err"] else f"exit {res['rc']}"
        e = e.removeprefix("error: ")
        return False, "bench error: " + (e if len(e) <= 90 else e[:87] + "...")
    bad = []
    for fig, lo, hi, _ in BLOCKS[block]["checks"]:
        if lo is None and hi is None:
            continue
        x = res["values"].get(fig)
        if x is None:
            bad.append(f"{fig} missing")
        elif (lo is not None and x < lo) or (hi is not None and x > hi):
            bad.append(f"{fig} {x:.4g}")
        continue
    return (not bad), ", ".join(bad)


def fmt(x):
    if x is None:
        return "-"
    if float(x).is_integer() and abs(x) < 1e6:
        return str(int(x))
    return f"{x:.4g}"


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"= {fmt(lo)}" if lo == hi else f"{fmt(lo)} to {fmt(hi)}"
    if lo is not None:
        return f">= {fmt(lo)}"
    if hi is not None:
        return f"<= {fmt(hi)}"
    return "reported"


def report(store):
    cols = [c for c in E.CROSSINGS] + [c for c in E.CORNERS if any(k.split("/")[1] == c for k in store)]
    L = ["# Crossings: each block's shortest bench at the crossings of the specification's ranges", "",
         "Generated by benches/crossings.py (`python3 benches/crossings.py`, or `--report` to rewrite it "
         "from the stored runs); do not edit by hand.", "",
         "The specification allows 1.8 V +-5 % and -40 to 125 C, with the kit's resistor and capacitor "
         "sets. Its three corners (tt; ss at 1.71 V, 125 C, res and cap high; ff at 1.89 V, -40 C, res and "
         "cap low) are the sign-off run's. The crossings below are run by hand only, once, outside CI "
         "(benches/sqc_env.py, CROSSINGS; `SQC_CORNER=<name>` selects one as it selects a corner):", "",
         "| crossing | process | supply | temperature | res | cap | what it crosses |", "|---|---|---|---|---|---|---|"]
    why = {"ss_cold": "slow devices at the cold end", "ff_hot": "fast devices hot, at the low supply",
           "ff_rchigh": "passives high against fast devices", "ss_rclow": "passives low against slow devices"}
    for c, (p, v, t, r, cp) in E.CROSSINGS.items():
        L.append(f"| {c} | {p} | {v:.2f} V | {t} C | {r} | {cp} | {why.get(c, '')} |")
    if any(c in E.CORNERS for c in cols):
        L += ["", "Columns tt, ss and ff, where present, are the same short benches at the sign-off corners, "
              "for comparison (and the rerun of a mended block)."]
    L += ["", "Each block's bench runs with `SQC_WORKERS=1`, at most three ngspice processes at once over the "
          "whole run. Works: every limit in the block's table holds and the bench ran to its end; a limit "
          "is a specification row (row ...) or the block's target in the plan (plan: ...).", "",
          "## Summary", ""]
    keys = lambda b: [k for k in store if k.split("/")[2] == b]
    def pick(b, c):
        # the oscillator's blocks: the extraction's run where there is one
        ks = [k for k in keys(b) if k.split("/")[1] == c]
        ks.sort(key=lambda k: (k.split("/")[0] != "extracted"))
        return ks
    L += ["| block | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    for b in BLOCKS:
        for tg in sorted({k.split("/")[0] for k in keys(b)}, key=lambda t: ["extracted", "schematic", "biascell"].index(t)):
            row = []
            for c in cols:
                k = f"{tg}/{c}/{b}"
                if k not in store:
                    row.append("not run")
                    continue
                ok, why_ = verdict(b, store[k])
                row.append("works" if ok else f"**fails** ({why_})")
            name = {"extracted": f"{b} (extracted core)", "schematic": f"{b} (schematic core)" if BLOCKS[b].get("core") else b,
                    "biascell": f"{b} at sqc_bias's current"}[tg]
            L.append(f"| {name} | " + " | ".join(row) + " |")
    L += ["", "*not run*: that short form was not run there (the tt, ss and ff columns hold a mended block's "
          "check or a reference run only). *at sqc_bias's current*: the block's bias stand-in carries the unit "
          "current that sqc_bias gives at that crossing instead of the benches' 50 uA. *extracted core* / "
          "*schematic core*: the netlist of sqc_qvco_core (sqc_env.cell_source); each run names its commit.", ""]
    cpu = sum(r["cpu_s"] for r in store.values())
    L += [f"CPU time of all stored runs: {cpu / 60:.1f} CPU-minutes (each bench's own and its ngspice runs').", ""]
    for b, spec in BLOCKS.items():
        tags = sorted({k.split("/")[0] for k in keys(b)}, key=lambda t: ["extracted", "schematic", "biascell"].index(t))
        for tg in tags:
            title = f"## {b}" + (f" ({tg} core)" if spec.get("core") else "")
            what = f"Cells: {spec['cells']}. Bench: `SQC_CORNER=<crossing> python3 {' '.join(spec['cmd'])}`."
            if tg == "biascell":
                title = f"## {b} at the unit current of sqc_bias"
                what += (" Its bias stand-in carries the unit current that sqc_bias gives at the crossing "
                         "(bias table above) instead of the benches' 50 uA (`SQC_IBIAS_UA`).")
            elif spec.get("standin"):
                what += " Its bias stand-in carries the benches' ideal 50 uA."
            L += [title, "", what, ""]
            have = [c for c in cols if f"{tg}/{c}/{b}" in store]
            if not have:
                continue
            L += ["| figure | limit | source | " + " | ".join(have) + " |", "|---|---|---|" + "---|" * len(have)]
            if tg == "biascell":
                L.append("| unit current (uA) | | sqc_bias at the crossing (bias bench) | "
                         + " | ".join(fmt(store[f"{tg}/{c}/{b}"]["ibias_ua"]) for c in have) + " |")
            for fig, lo, hi, src in spec["checks"]:
                cells = []
                for c in have:
                    r = store[f"{tg}/{c}/{b}"]
                    x = r["values"].get(fig)
                    s = fmt(x)
                    if x is not None and ((lo is not None and x < lo) or (hi is not None and x > hi)):
                        s = f"**{s}**"
                    cells.append(s)
                L.append(f"| {fig} | {limit_text(lo, hi)} | {src} | " + " | ".join(cells) + " |")
            vs = []
            for c in have:
                ok, w = verdict(b, store[f"{tg}/{c}/{b}"])
                vs.append("works" if ok else f"**fails** ({w})")
            L.append("| result | | | " + " | ".join(vs) + " |")
            L += ["", "Runs:"]
            for c in have:
                r = store[f"{tg}/{c}/{b}"]
                L.append(f"- {c}: `{r['cmd']}`, commit {r['commit']}{' with local changes' if r['dirty'] else ''}, "
                         f"{r['date']}, {r['cpu_s']:.0f} CPU-s" + (f", exit {r['rc']}" if r["rc"] else ""))
            L.append("")
    DOC.write_text("\n".join(L).rstrip() + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--job", choices=["pump", "osc"], help="one job at $SQC_CORNER (the driver's children)")
    ap.add_argument("--crossings", default=",".join(E.CROSSINGS),
                    help="comma list of crossings (tt, ss, ff also accepted)")
    ap.add_argument("--blocks", default=",".join(BLOCKS), help="comma list of " + ", ".join(BLOCKS))
    ap.add_argument("--workers", type=int, default=3, help="benches at once (one ngspice each)")
    ap.add_argument("--report", action="store_true", help="only rewrite doc/crossings.md from the stored runs")
    ap.add_argument("--bias-cell", action="store_true",
                    help="the blocks fed by a bias stand-in, at the unit current sqc_bias gives at each crossing")
    a = ap.parse_args()
    if a.job:
        run_job(a.job)
        return
    store = load()
    if not a.report:
        cs, bs = a.crossings.split(","), a.blocks.split(",")
        for c in cs:
            E.corner_set(c)
        for b in bs:
            if b not in BLOCKS:
                E.fail(f"no block {b}")
        # the longest first, so that the three slots stay busy to the end
        order = ["osc", "iqdet", "ron", "buf", "divider", "pump", "qsense", "pkdet", "bias", "bgr", "vref"]
        ib = {c: None for c in cs}
        if a.bias_cell:
            bs = [b for b in bs if BLOCKS[b].get("standin")]
            for c in cs:
                r = store.get(f"schematic/{c}/bias") or run_one(c, "bias", ROOT / "build" / "crossings" / "schematic" / c)
                if r["rc"] or "ibias_ua" not in r["values"]:
                    E.fail(f"{c}: no unit current from sqc_bias")
                ib[c] = r["values"]["ibias_ua"]
        todo = [(c, b) for b in sorted(bs, key=order.index) for c in cs]
        STORE.parent.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=max(1, min(3, a.workers))) as ex:
            futs = {}
            for c, b in todo:
                var = "biascell" if a.bias_cell else (core_netlist() if BLOCKS[b].get("core") else "schematic")
                futs[ex.submit(run_one, c, b, ROOT / "build" / "crossings" / var / c, ib[c])] = (c, b)
            for f in as_completed(futs):
                (c, b), r = futs[f], f.result()
                ok, why = verdict(b, r)
                print(f"{c:10s} {b:8s} {r['variant']:10s} {'works' if ok else 'FAILS ' + why}  ({r['cpu_s']:.0f} CPU-s)",
                      flush=True)
                store = save(f"{r['variant']}/{c}/{b}", r)   # kept as each bench ends
    report(load())


if __name__ == "__main__":
    main()
