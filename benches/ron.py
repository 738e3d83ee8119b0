#!/usr/bin/env python3
# ==========================================================================
# ron.py: tail drive of the switching pairs, and start-up gain
# ==========================================================================
import argparse
import math
import time

import numpy as np

import qvco_lib as Q
import sqc_env as E
from osc import _child_cpu

# the oscillator with its bias, less the osc bench's peak detector, which no ron deck reads (the
# bench's cell list in signoff/sanquadclock.toml)
CELLS = Q.CELLS + ["sqc_bgr", "sqc_bias"]

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
VC = 0.85
AMP_RESET = 16      # the amplitude code from reset until the step (rtl/sqc_amp_cal.sv, RESET_CODE): the core starts on it


def ron(d):
    s = E.subdir(d, "ron")
    v = E.vdd()
    extra = f""".control
op
let ron_n = 0.05/(-i(vip))
print ron_n
alter vin dc=0
alter vip dc={v - 0.05}
op
let ron_p = 0.05/i(vip)
print ron_p
.endc"""
    return E.values(E.run_deck(s, "ron", cells=["sqc_qvco_core"], extra=extra, VSUP=v))


def ctail(d, band, tail):
    """Tail node capacitance at the op, coils opened at RF: C_tail = 2 Im(Y_d)/w at 8 GHz."""
    s = E.subdir(d, "ctail")
    E.write_includes(s, CELLS)
    p = s / "bench_cells.spice"
    p.write_text(Q.open_coils(p.read_text()))
    extra = """Itn xq.cm2 xq.cm1 dc 0 ac 1
Itp xq.cm4 xq.cm3 dc 0 ac 0
.control
op
ac lin 1 8g 8g
let ctail_n = 2*imag(1/(v(xq.cm1)-v(xq.cm2)))/(2*pi*8e9)
print ctail_n
alter itn acmag=0
alter itp acmag=1
ac lin 1 8g 8g
let ctail_p = 2*imag(1/(v(xq.cm3)-v(xq.cm4)))/(2*pi*8e9)
print ctail_p
.endc"""
    return E.values(E.run_deck(s, "osc", extra=extra, VSUP=E.vdd(), BAND=band, TAIL=tail, VC=VC, IKICK=0,
                               AMP=Q.amp_code()))


# --- the drawn cells alone (--drive: the core configuration's row tail_drive_drawn) ----------
# The bench holds the drawn cells only; the rest of sqc_qvco is the coils' pi model (an included
# model file, opened at RF as in ctail above) and ideal stand-ins, each at the value it has at the
# operating point of the schematic run at the same corner (ctail above: osc.sp, band 15, tail 15,
# vc 0.85 V, sqc_bias's output, the corner's amplitude code; commit 94d0657; `SQC_CORNER=c python3 benches/ron.py --standins`
# measures them again). Under signoff the drawn cells are their extractions.
DRAWN = ["sqc_qvco_core", "sqc_tail_bank", "sqc_trim_coarse"]
COIL_MODEL = E.ROOT / "spice" / "sqc_coil.spice"
QVCO = E.ROOT / "spice" / "sqc_qvco.spice"
#            sqc_vref's taps vg0..vg3 (V)      varactor  core current  (per corner)
STANDIN = {"tt": ((1.207, 0.839, 0.670, 0.501), "131.8f", "2.249m"),
           "ss": ((1.410, 0.980, 0.783, 0.587), "143.2f", "2.769m"),
           "ff": ((1.048, 0.728, 0.581, 0.434), "122.9f", "1.743m")}
# varactor: each sqc_varactor end's capacitance to AC ground (its vc and tap biases) at 8 GHz, at
# the tank's DC; core current: what sqc_idac sinks from the n centre tap at the corner's amplitude
# code (qvco_lib.amp_code) on sqc_bias's vbn; its bypass XCbyp, cap_mim_m3_1 32 x 32 um, is
# 2.07 pF (the kit's model: 2 fF/um^2 over 32.15 x 32.15 um).
BYPASS_C = "2.07p"


def ports_of(cell):
    """The port list of spice/CELL.spice's .subckt line (a stand-in reads its cell's pins by name)."""
    for line in (E.ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            return tok[2:]
    raise RuntimeError(f"no .subckt {cell} in spice/{cell}.spice")


def qvco_drive():
    """sqc_qvco's netlist as the subcircuit sqc_qvco_drive at the corner (tt, ss or ff, where the
    stand-ins' values are known): its drawn cells and coils kept, every other instance replaced by
    its stand-in. An instance with no stand-in is an error: the bench never holds a cell unseen."""
    if E.corner() not in STANDIN:
        raise RuntimeError(f"no stand-in values at {E.corner()} (ron.py --drive: tt, ss, ff)")
    lines, body, ports = [], [], None
    for raw in QVCO.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        code = line.split(";", 1)[0].strip()
        tok = code.split()
        if not tok or code.startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            ports = tok[2:]
            continue
        if tok[0].lower() == ".ends":
            break
        nodes = [x for x in tok[1:] if "=" not in x]
        model = nodes.pop()
        vss = ports[-1]
        taps, cvar, icore = STANDIN[E.corner()]
        if model in DRAWN or model == "sqc_coil":
            body.append(code)
        elif model == "sqc_vref":
            pin = dict(zip(ports_of(model), nodes))
            body += [f"V{tok[0]}_{k} {pin[k]} {vss} {v}   ; stands in for sqc_vref's tap {k}"
                     for k, v in zip(("vg0", "vg1", "vg2", "vg3"), taps)]
        elif model == "sqc_varactor":
            pin = dict(zip(ports_of(model), nodes))
            body += [f"C{tok[0]}_{k} {pin[k]} {vss} {cvar}   ; stands in for sqc_varactor's {k} end"
                     for k in ("p", "n")]
        elif model == "sqc_idac":
            pin = dict(zip(ports_of(model), nodes))
            body.append(f"I{tok[0]} {pin['out']} {pin['vss']} {icore}   ; stands in for the core-current DAC {tok[0]}")
        elif tok[0] == "XCbyp":
            body.append(f"C{tok[0]} {nodes[0]} {nodes[1]} {BYPASS_C}   ; stands in for its bypass {tok[0]} ({model})")
        else:
            raise RuntimeError(f"sqc_qvco holds {tok[0]} ({model}), which has no stand-in in ron.py --drive")
    if ports is None:
        raise RuntimeError(f"no .subckt in {QVCO}")
    return Q.open_coils("\n".join([f".subckt sqc_qvco_drive {' '.join(ports)}"] + body + [".ends sqc_qvco_drive"]))


def standins(d, band, tail):
    """By hand (`ron.py --standins`, SQC_CORNER=c): the stand-ins' values at the corner, from the
    schematic run's operating point (osc.sp at the top tail code, as ctail): sqc_vref's taps, the
    core source's drain current, and one sqc_varactor end's capacitance at 8 GHz, the varactor
    alone at the tank's DC and those taps. Prints the line of STANDIN to put in this file."""
    qvco = {}
    for line in QVCO.read_text().splitlines():
        tok = line.split(";", 1)[0].split()
        if tok and tok[0][0] in "Xx":
            nodes = [x for x in tok[1:] if "=" not in x]
            qvco[tok[0]] = (nodes[:-1], nodes[-1])
    vref = next(n for n, m in qvco.values() if m == "sqc_vref")
    taps = dict(zip(ports_of("sqc_vref"), vref))
    dac = next(name for name, (n, m) in qvco.items() if m == "sqc_idac").lower()
    out = ports_of("sqc_idac")[0]
    drains = []
    for line in (E.ROOT / "spice" / "sqc_idac.spice").read_text().splitlines():
        tok = line.split(";", 1)[0].split()
        if tok and tok[0][0] in "Xx" and tok[1] == out:
            m = [x for x in tok[1:] if "=" not in x][-1]
            drains.append(f"@m.xq.{dac}.{tok[0].lower()}.m{m}[id]")
    s = E.subdir(d, "standins")
    E.write_includes(s, CELLS)
    names = ["op_vg0", "op_vg1", "op_vg2", "op_vg3", "op_tank", "op_icore"]
    exprs = [f"v(xq.{taps[k]})" for k in ("vg0", "vg1", "vg2", "vg3")] + ["v(ip)", " + ".join(drains)]
    extra = "\n".join([".control", "op"] + [f"let {n} = {x}" for n, x in zip(names, exprs)]
                      + [f"print {n}" for n in names] + [".endc"])
    got = E.values(E.run_deck(s, "osc", extra=extra, VSUP=E.vdd(), BAND=band, TAIL=tail, VC=VC, IKICK=0,
                              AMP=Q.amp_code()))
    if any(n not in got for n in names):
        raise RuntimeError(f"standins: operating point without {[n for n in names if n not in got]}")
    g, tank, icore = [got[n] for n in names[:4]], got["op_tank"], got["op_icore"]
    deck = "\n".join(["* one sqc_varactor end at the schematic run's operating point",
                      ".include bench_header.spice", ".include bench_cells.spice",
                      f"Vp p 0 dc {tank} ac 1", f"Vn n 0 dc {tank}", f"Vvc vc 0 {VC}"]
                     + [f"V{k} {k} 0 {x}" for k, x in zip(("vg0", "vg1", "vg2", "vg3"), g)]
                     + ["X1 p n vc vg0 vg1 vg2 vg3 0 sqc_varactor", ".control", "op",
                        "ac lin 1 8g 8g", "let cvar = -imag(i(vp))/(2*pi*8e9)", "print cvar",
                        ".endc", ".end"])
    cvar = E.values(E.ngspice(s, "varactor.sp", deck)).get("cvar")
    if cvar is None:
        raise RuntimeError("standins: no varactor capacitance printed")
    print(f'    "{E.corner()}": (({", ".join(f"{x:.3f}" for x in g)}), "{cvar * 1e15:.1f}f", '
          f'"{icore * 1e3:.3f}m"),')


def ctail_drawn(d, band, tail):
    """Tail node capacitance as ctail, on the drawn cells and the stand-ins (ron_drive.sp)."""
    s = E.subdir(d, "ctail_drawn")
    E.write_includes(s, DRAWN)
    (s / "sqc_coil.spice").write_text(COIL_MODEL.read_text())
    (s / "qvco_drive.spice").write_text(qvco_drive())
    return E.values(E.run_deck(s, "ron_drive", VSUP=E.vdd(), BAND=band, TAIL=tail, VC=VC, AMP=Q.amp_code()))


def gain(d, band, tag, amp=None):
    """Core I's tank admittance about its resonance and the pairs' gm at the op, at amplitude
    code `amp` (default the corner's). The pair
    devices are found in the netlist the run holds by their terminals and model (drain ip,
    gate in, source cm1 or cm3), so that an extraction's split and renamed fingers count too."""
    s = E.subdir(d, f"gain_{tag}")
    E.write_includes(s, CELLS)
    pmap = {p: p for p in Q.PORTS.split()}
    pmap.update({"vdd": "vddq", "vss": "0"})
    devs = Q.stress_devices((s / "bench_cells.spice").read_text(), port_map=pmap)
    gn = Q.gm_expr(Q.pair_devices(devs, "in", ("ip", "xq.cm1"), NFET), NFET)
    gp = Q.gm_expr(Q.pair_devices(devs, "in", ("ip", "xq.cm3"), PFET), PFET)
    extra = f"""Ia in ip dc 0 ac 1
.control
op
let g_{tag} = ({gn} + {gp})/2
print g_{tag}
ac lin 401 2g 7g
let y = 1/(v(ip)-v(in))
wrdata y_{tag}.txt real(y) imag(y)
.endc"""
    g = E.values(E.run_deck(s, "osc", extra=extra, VSUP=E.vdd(), BAND=band, TAIL=Q.tail_map()[band],
                            AMP=Q.amp_code() if amp is None else amp, VC=VC, IKICK=0))
    y = np.loadtxt(s / f"y_{tag}.txt")
    f, re_y, im_y = y[:, 0], y[:, 1], y[:, 3] if y.shape[1] > 3 else y[:, 2]
    k = np.where(np.diff(np.sign(im_y)) != 0)[0]
    if len(k) == 0 or f"g_{tag}" not in g:
        raise RuntimeError(f"gain at band {band}: no resonance in 2-7 GHz or no gm")
    i = k[0]
    a = im_y[i] / (im_y[i] - im_y[i + 1])
    gm = g[f"g_{tag}"]
    return gm / (re_y[i] + a * (re_y[i + 1] - re_y[i]) + gm), (f[i] + a * (f[i + 1] - f[i]))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--drive", action="store_true",
                    help="tail drive only (Ron and C_tail at the top tail code) on the drawn cells alone, "
                         "with ideal stand-ins for the rest: the core configuration's row")
    ap.add_argument("--standins", action="store_true",
                    help="by hand: measure the --drive path's stand-ins at the corner on the schematic")
    args = ap.parse_args()
    t0 = time.time()
    d = E.run_dir("ron")
    tmap = Q.tail_map()
    top_tail = max(tmap)
    if args.standins:
        try:
            standins(d, tmap.index(top_tail), top_tail)
        except (RuntimeError, OSError, ValueError, KeyError, StopIteration) as e:
            E.fail(str(e))
        return
    if args.drive:
        jobs = [lambda: ron(d), lambda: ctail_drawn(d, tmap.index(top_tail), top_tail)]
    else:
        # start-up gain at the corner's code and at the code the core starts on (sqc_amp_cal's
        # RESET_CODE: the amplitude step's first trial), the lower of the two judged
        jobs = [lambda: ron(d), lambda: ctail(d, tmap.index(top_tail), top_tail),
                lambda: gain(d, 15, "lo"), lambda: gain(d, 0, "hi"),
                lambda: gain(d, 15, "lo_reset", AMP_RESET), lambda: gain(d, 0, "hi_reset", AMP_RESET)]
    try:
        res = Q.run_parallel(jobs, workers=4)
    except (RuntimeError, OSError, ValueError) as e:
        E.fail(str(e))
    r, c = res[0], res[1]
    for k, src in (("ron_n", r), ("ron_p", r), ("ctail_n", c), ("ctail_p", c)):
        if k not in src:
            E.fail(f"missing measurement {k}")
    fn = 1 / (2 * math.pi * r["ron_n"] * c["ctail_n"])
    fp = 1 / (2 * math.pi * r["ron_p"] * c["ctail_p"])
    out = {"ron_n_ohm": r["ron_n"], "ron_p_ohm": r["ron_p"],
           "ctail_n_ff": c["ctail_n"] * 1e15, "ctail_p_ff": c["ctail_p"] * 1e15,
           "tail_code": top_tail, "fn_ghz": fn / 1e9, "fp_ghz": fp / 1e9, "f_ghz": min(fn, fp) / 1e9}
    if not args.drive:
        (glo, flo), (ghi, fhi), (glr, _), (ghr, _) = res[2:6]
        out.update({"startup_gain_loband": glo, "f_res_loband_ghz": flo / 1e9,
                    "startup_gain_hiband": ghi, "f_res_hiband_ghz": fhi / 1e9,
                    "startup_gain_reset_loband": glr, "startup_gain_reset_hiband": ghr,
                    "startup_gain": min(glo, ghi, glr, ghr)})
    out.update({"cpu_s": time.process_time() + _child_cpu(), "wall_s": time.time() - t0})
    for k, x in out.items():
        print(f"{k} = {x:.6g}")


if __name__ == "__main__":
    main()
