#!/usr/bin/env python3
# ==========================================================================
# qvco_study.py: the oscillator's second-cut study (design note: The oscillator's second cut,
# a study of two regimes). By hand only, one corner a call (SQC_CORNER), never in sign-off.
# ==========================================================================
# Each candidate is a variant of the parent sqc_qvco written over the bench's cells file; the
# drawn core (its extraction where built and fresh), the varactors, the tail banks and the
# coils stay as they are. Candidates:
#   first  the first cut as built (sqc_bias's unit current, 36 units, 4.4 nH main coils)
#   a      rail-limited: the core on an ideal core supply vddc (a stand-in for a regulator),
#          no current source; both centre taps to their rails through the small coils
#   b      the core on VDD, its current from a DAC of N unit nfets on vbn (the unit current an
#          ideal 50 uA: the new bias' stand-in); the amplitude code is N
# Both candidates can take lower-impedance main tanks: L_m times k, an ideal differential
# capacitor making up the tank's C so that f_o stays put (--k).
import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

import qvco_lib as Q
import sqc_env as E
import quad
import ron
from osc import CELLS, STEP, _run, _tran

ARGS = None
CM_BARE = 1.0e-12 / 2.58   # placeholder, replaced by the bare run's C_m when it runs first


def parent(text):
    """The cells text with sqc_qvco (and, for the candidates, sqc_bias) replaced."""
    a = ARGS
    m = re.search(r"(?ms)^\.subckt sqc_qvco\b.*?^\.ends sqc_qvco\s*$", text)
    body = m.group(0)
    lm = 4.4 * a.k
    body = re.sub(r"(Xl[iq] \S+ \S+ \S+ \S+ sqc_coil l=)4\.4n", rf"\g<1>{lm:.4g}n", body)
    extra = []
    if a.k != 1.0:
        c = CM_FIRST * (1 / a.k - 1)
        extra += [f"Cxi ip in {c:.4g}  ; study: tank C made up for L_m x {a.k}",
                  f"Cxq qp qn {c:.4g}"]
    if a.mm:
        extra += [f"Cmmi ip in {+0.005 * CM_FIRST / a.k:.4g}  ; study: +0.5 % on I's tank C",
                  f"Cmmq qp qn {-0.005 * CM_FIRST / a.k:.4g}  ; study: -0.5 % on Q's"]
    if a.ts != 1.0:
        body = Q.scale_tail_coils(body, a.ts)
    if a.cand == "a":
        body = re.sub(r"(?m)^(Xcore .*?) vdd vss sqc_qvco_core", r"\1 vddc vss sqc_qvco_core", body)
        body = re.sub(r"(?m)^Xchn ctn nbot ", "Xchn ctn vss ", body)
        body = re.sub(r"(?m)^Xchp ctp vdd ", "Xchp ctp vddc ", body)
        body = re.sub(r"(?m)^XMcs .*$", "", body)
        body = re.sub(r"(?m)^XCbyp .*$", "", body)
        extra += [f"Vcore vddc vss {a.vddc}  ; study: ideal core supply"]
    elif a.cand == "b":
        body = re.sub(r"(?m)^XMcs (.*) mult=36 m=36", rf"XMcs \1 mult={a.units} m={a.units}", body)
    body = body.replace(".ends sqc_qvco", "\n".join(extra) + "\n.ends sqc_qvco")
    text = text.replace(m.group(0), body)
    if a.cand == "first":
        return text
    b = re.search(r"(?ms)^\.subckt sqc_bias\b.*?^\.ends sqc_bias\s*$", text)
    text = text.replace(b.group(0), """.subckt sqc_bias vbn vbp vdd vss
* study: an ideal 50 uA unit into the unit nfet and pfet diodes
Iun vdd vbn 50u
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
Iup vbp vss 50u
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XCd vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends sqc_bias""")
    return text


CM_FIRST = 366e-15   # the first cut's main-tank C at band 8 (osc bench's cm_diff, tt), set by --cm

_orig_netlist = E.netlist


def _netlist(d, cells, schematic=False):
    p = _orig_netlist(d, cells, schematic)
    if "sqc_qvco" in cells:
        p.write_text(parent(p.read_text()))
    return p


E.netlist = _netlist


def vc_default():
    return ARGS.vc


def run_quad(d, band):
    r = quad.run(d, f"q_b{band:02d}", band, vc_default())
    return {f"quad_b{band:02d}_err_deg": r["err"], f"quad_b{band:02d}_ph_deg": r["ph"],
            f"quad_b{band:02d}_f_ghz": r["f"] / 1e9}


def run_phase(d, tag, band):
    """Q's phase behind I from the 'lag' kick: mean of four 8-cycle windows at 12-24 ns."""
    m = "\n".join(Q.freq_meas(f"w{k}", t, 8) for k, t in enumerate((12e-9, 15e-9, 18e-9, 21e-9)))
    ctl = f".control\n{_tran(24.5e-9)}\n{m}\nlet ph_avg = (ph_w0+ph_w1+ph_w2+ph_w3)/4\nprint ph_avg\n.endc"
    val, _ = _run(d, tag, ctl, BAND=band, VC=vc_default(), TRIM=ARGS.trim)
    if "ph_avg" not in val:
        raise RuntimeError(f"{tag}: no phase")
    return val["ph_avg"], val["f_w3"]


def run_detail(d, band):
    """f_o, swing, core and supply power at band, with the bare main-tank C."""
    tstop = 14e-9
    core_i = "i(v.xq.vcore)" if ARGS.cand == "a" else "0"
    ctl = f""".control
{_tran(tstop)}
{Q.freq_meas('d', 8e-9, 16)}
let vcm = (v(ip)+v(in))/2
meas tran vd_max max vi_d from=$&ta_d to=$&tb_d
meas tran vd_min min vi_d from=$&ta_d to=$&tb_d
meas tran ipk_max max v(ip) from=$&ta_d to=$&tb_d
meas tran ipk_min min v(ip) from=$&ta_d to=$&tb_d
meas tran idd avg i(vddq) from=$&ta_d to=$&tb_d
let icore_v = {core_i}
meas tran icore avg icore_v from=$&ta_d to=$&tb_d
let swing_pk = (vd_max-vd_min)/2
let p_mw = -(idd+icore)*{E.vdd()}*1000
print swing_pk p_mw ipk_max ipk_min icore idd
.endc"""
    val, _ = _run(d, f"detail_b{band:02d}", ctl, BAND=band, VC=vc_default())
    return val


def run_bare(d, band):
    s = E.subdir(d, f"bare_b{band:02d}")
    E.write_includes(s, CELLS)
    (s / "bench_cells.spice").write_text(Q.open_coils((s / "bench_cells.spice").read_text()))
    ctl = """Ia in ip dc 0 ac 1
.control
op
ac lin 1 4g 4g
let cm_diff = imag(1/(v(ip)-v(in)))/(2*pi*4e9)
print cm_diff
.endc"""
    return E.values(E.run_deck(s, "osc", extra=ctl, VSUP=E.vdd(), BAND=band, TAIL=Q.tail_map()[band], AMP=Q.amp_code(),
                               VC=vc_default(), IKICK=0))["cm_diff"]


def run_stress(d, band, vc):
    """Worst terminal-pair voltage of every 1.8 V kit device, the rated ones apart, and the worst
    forward bias of a MOS body against its source or drain, over the last 2 ns of a 12 ns run."""
    tstop = 12e-9
    net_text = Path(E.netlist(E.subdir(d, f"stress_cells_b{band:02d}"), CELLS)).read_text()
    pmap = {p: p for p in Q.PORTS.split()}
    pmap.update({"vdd": "vddq", "vss": "0"})
    devs = Q.stress_devices(net_text, port_map=pmap)
    nodes = sorted({n for _, ns, _ in devs for n in ns} - {"0"})
    ctl = [".control", "save " + " ".join(f"v({n})" for n in nodes), _tran(tstop, tstop - 2e-9),
           "wrdata stress.txt " + " ".join(f"v({n})" for n in nodes), ".endc"]
    val, s = _run(d, f"stress_b{band:02d}_v{vc:.2f}", "\n".join(ctl), BAND=band, VC=vc)
    raw = np.loadtxt(s / "stress.txt")
    t = raw[:, 0]
    wave = {n: raw[:, 2 * k + 1] for k, n in enumerate(nodes)}
    low, rated = Q.stress_split(devs)
    w = Q.stress_worst(low, t, wave)
    fwd = (0.0, "")
    for dev, ns, model in devs:
        if len(ns) != 4 or "fet" not in model:
            continue
        v = lambda n: np.zeros_like(t) if n in ("0", "gnd") else wave[n]
        sgn = 1 if "nfet" in model else -1
        for term in (0, 2):
            f = float(np.max(sgn * (v(ns[3]) - v(ns[term]))))
            if f > fwd[0]:
                fwd = (f, f"{dev} {ns[3]}-{ns[term]}")
    hv = Q.stress_worst(rated, t, wave) if rated else (0, "", "")
    return {f"stress_b{band:02d}_v": w[0], f"stress_b{band:02d}_dev": f"{w[1]} {w[2]}",
            f"fwd_b{band:02d}_v": fwd[0], f"fwd_b{band:02d}_dev": fwd[1], f"stress_hv_b{band:02d}_v": hv[0]}


def run_gain(d, band):
    g, f = ron.gain(d, band, f"b{band:02d}")
    return {f"gain_b{band:02d}": g, f"gain_fres_b{band:02d}_ghz": f / 1e9}


def main():
    global ARGS, CM_FIRST
    ap = argparse.ArgumentParser()
    ap.add_argument("--cand", choices=("first", "a", "b"), required=True)
    ap.add_argument("--vddc", type=float, default=1.5)
    ap.add_argument("--units", type=int, default=36)
    ap.add_argument("--k", type=float, default=1.0, help="L_m times k, tank C over k")
    ap.add_argument("--ts", type=float, default=1.0, help="tail coils times ts")
    ap.add_argument("--cm", type=float, default=366e-15, help="the first cut's main-tank C (bare run, band 8)")
    ap.add_argument("--vc", type=float, default=0.85)
    ap.add_argument("--trim", type=int, default=32)
    ap.add_argument("--mm", action="store_true", help="+0.5 %% on I's tank C, -0.5 %% on Q's")
    ap.add_argument("--what", default="quad", help="comma list: quad, phase, detail, bare, stress, gain")
    ap.add_argument("--bands", default="0,15")
    ap.add_argument("--tag", default="")
    ARGS = ap.parse_args()
    CM_FIRST = ARGS.cm
    bands = [int(x) for x in ARGS.bands.split(",")]
    name = ARGS.tag or (f"{ARGS.cand}_" + (f"v{ARGS.vddc:.2f}" if ARGS.cand == "a" else f"n{ARGS.units}")
                        + f"_k{ARGS.k:g}_ts{ARGS.ts:g}" + ("_mm" if ARGS.mm else "") + (f"_t{ARGS.trim}" if ARGS.trim != 32 else ""))
    d = E.run_dir(f"study/{name}")
    t0 = time.time()
    jobs = []
    for w in ARGS.what.split(","):
        for b in bands:
            if w == "quad":
                jobs.append(lambda b=b: run_quad(d, b))
            elif w == "phase":
                jobs.append(lambda b=b: dict(zip((f"phase_b{b:02d}_deg", f"phase_b{b:02d}_f"),
                                                  run_phase(d, f"ph_b{b:02d}", b))))
            elif w == "detail":
                jobs.append(lambda b=b: {f"{k}_b{b:02d}": v for k, v in run_detail(d, b).items()
                                         if k in ("swing_pk", "p_mw", "ipk_max", "ipk_min", "icore", "idd", "f_d")})
            elif w == "bare":
                jobs.append(lambda b=b: {f"cm_b{b:02d}_ff": run_bare(d, b) * 1e15})
            elif w == "stress":
                jobs.append(lambda b=b: run_stress(d, b, ARGS.vc))
            elif w == "gain":
                jobs.append(lambda b=b: run_gain(d, b))
    res = Q.run_parallel(jobs, workers=3)
    out = {}
    for r in res:
        out.update(r)
    print(f"# {name} corner {E.corner()}  wall {time.time() - t0:.0f} s")
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"# {k}: {v}")


if __name__ == "__main__":
    main()
