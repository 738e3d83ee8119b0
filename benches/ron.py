#!/usr/bin/env python3
"""ron: tail drive of the QVCO's switching pairs, and the start-up loop gain, at one corner.

tail_drive row: f = [2 pi Ron(Vgs = VDD) C_tail]^-1 for the n pairs (tail nodes cm1, cm2) and
the p pairs (cm3, cm4); the figure f_ghz is the smaller.
- Ron: one pair device of core I in the core cell, gate at VDD (n) or 0 (p), source on its
  rail, drain 50 mV from it; Ron = 50 mV / drain current (DC, forced nodes).
- C_tail: the whole sqc_qvco at its operating point, at the largest tail code of the map,
  coils opened at RF (their shunt capacitance stays). An AC current drives the two tail nodes
  of one tail tank in anti-phase, as they swing in operation, at 8 GHz; the node's
  capacitance is twice the differential one (C_tail = 2 Im(Y_d)/w): bank, pair junctions
  and overlaps, coil shunt C, wiring.
Start-up loop gain: the qvco (real coils) at its operating point; the differential admittance
Y of core I's tank, swept about the resonance; at Im Y = 0, gain = g / (Re Y + g), with
g = (gm_n + gm_p)/2 of the pairs (their negative conductance) from the operating point.
Reported at the lowest and the highest band; startup_gain is the smaller.
Prints name = number lines; exits non-zero if a run or a measurement fails.
"""
import math
import sys
import time

import numpy as np

import qvco_lib as Q
import sqc_env as E

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def ron_deck(h, net, v):
    core_codes = Q.code_sources("b", 0, 4, v, "b") + "\n" + Q.code_sources("t", Q.TRIM_MID, 6, v, "t")
    return f"""* ron: Ron(Vgs=VDD) of core I's pair devices
.include {h}
.include {net}
Vdd vdd 0 {v}
{core_codes}
Xcore ip in qp qn cm1 cm2 cm3 cm4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 vpl vdd 0 sqc_qvco_core
Vpl vpl 0 0.9
Vqp qp 0 {v / 2}
Vqn qn 0 {v / 2}
Vcm2 cm2 0 0
Vcm4 cm4 0 {v}
Vcm1 cm1 0 0
Vcm3 cm3 0 {v}
Vin in 0 {v}
Vip ip 0 0.05
.control
op
let ron_n = 0.05/(-i(vip))
print ron_n
alter vin dc=0
alter vip dc={v - 0.05}
op
let ron_p = 0.05/i(vip)
print ron_p
.endc
.end
"""


def ctail_deck(h, net, v, band, tail):
    blk = Q.qvco_block(v, band, tail=tail, vc=0.85)
    return f"""* ron: tail node capacitance at the largest tail code, coils opened at RF
.include {h}
.include {net}
Vdd vdd 0 {v}
{blk}
Itn xq.cm2 xq.cm1 dc 0 ac 1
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
.endc
.end
"""


def gain_deck(h, net, v, band, tag):
    blk = Q.qvco_block(v, band, vc=0.85)
    dev = "@m.xq.xcore.{}.m{}[{}]"
    gms = [dev.format(x, NFET if x.startswith("xmn") else PFET, "gm") for x in ("xmn1", "xmp1")]
    return f"""* ron: small-signal start-up gain of core I at band {band}
.include {h}
.include {net}
Vdd vdd 0 {v}
{blk}
Ia in ip dc 0 ac 1
.control
op
let g_{tag} = ({gms[0]} + {gms[1]})/2
print g_{tag}
ac lin 401 2g 7g
let y = 1/(v(ip)-v(in))
wrdata y_{tag}.txt real(y) imag(y)
.endc
.end
"""


def main():
    t0 = time.time()
    d = E.run_dir("ron")
    h = E.header(d)
    v = E.vdd()
    net = E.netlist(d, Q.CELLS)
    neto = Q.netlist_open_coils(d)
    tmap = Q.tail_map()
    top_tail = max(tmap)
    band_top = tmap.index(top_tail)
    out = {}
    try:
        r = E.values(E.ngspice(d, "ron.sp", ron_deck(h, net, v)))
        c = E.values(E.ngspice(d, "ctail.sp", ctail_deck(h, neto, v, band_top, top_tail)))
        gains = {}
        for band, tag in ((15, "lo"), (0, "hi")):
            g = E.values(E.ngspice(d, f"gain_{tag}.sp", gain_deck(h, net, v, band, tag)))
            y = np.loadtxt(d / f"y_{tag}.txt")
            f, re_y, im_y = y[:, 0], y[:, 1], y[:, 3] if y.shape[1] > 3 else y[:, 2]
            k = np.where(np.diff(np.sign(im_y)) != 0)[0]
            if len(k) == 0 or f"g_{tag}" not in g:
                E.fail(f"gain at band {band}: no resonance in 2-7 GHz or no gm")
            i = k[0]
            a = im_y[i] / (im_y[i] - im_y[i + 1])
            fr = f[i] + a * (f[i + 1] - f[i])
            rey = re_y[i] + a * (re_y[i + 1] - re_y[i])
            gm = g[f"g_{tag}"]
            gains[tag] = gm / (rey + gm)
            out[f"startup_gain_{tag}band"] = gains[tag]
            out[f"f_res_{tag}band_ghz"] = fr / 1e9
    except RuntimeError as e:
        E.fail(str(e))
    for k in ("ron_n", "ron_p", "ctail_n", "ctail_p"):
        if k not in r and k not in c:
            E.fail(f"missing measurement {k}")
    fn = 1 / (2 * math.pi * r["ron_n"] * c["ctail_n"])
    fp = 1 / (2 * math.pi * r["ron_p"] * c["ctail_p"])
    out.update({"ron_n_ohm": r["ron_n"], "ron_p_ohm": r["ron_p"],
                "ctail_n_ff": c["ctail_n"] * 1e15, "ctail_p_ff": c["ctail_p"] * 1e15,
                "tail_code": top_tail, "fn_ghz": fn / 1e9, "fp_ghz": fp / 1e9,
                "f_ghz": min(fn, fp) / 1e9, "startup_gain": min(gains.values()),
                "cpu_s": time.time() - t0})
    for k, x in out.items():
        print(f"{k} = {x:.6g}")


if __name__ == "__main__":
    main()
