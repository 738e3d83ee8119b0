#!/usr/bin/env python3
"""idac: sqc_idac's current per code, its units' headroom and its own noise, on sqc_bias and
sqc_bgr (as in the top), at one corner ($SIGNOFF_CORNER or $SQC_CORNER, or a crossing by hand).

The DAC's output is held by a source at each of VOUT (the n centre tap's range over the corners'
amplitude codes); I_unit is the bias cell's unit current, a unit nfet (w=4 l=0.5) on vbn with its
drain at vbn (as sqc_env.measure_unit_bias). Codes 0, 1, 2, 4, 8, 16 (each bit alone on the base)
and 31. With --code N, the DAC's output noise current (.noise through a 1 V/A transresistor, vbn
held at its operating point by a noiseless source, as benches/model_bias_noise.sp) at code N and
VOUT_NOISE. Prints
  iunit_ua                    the bias cell's unit current
  ratio_cCC_vVVV              I_dac / ((24 + 2 CC) I_unit) at code CC and output VVV (V)
  ratio_min, ratio_max        their extremes over the codes and VOUT
  vdsat_v                     the base units' saturation voltage at code 31, out at the lowest VOUT
  sat_worst_mv                the smallest drain voltage less vdsat over all the DAC's units
                              (each bit's under its switch) at code 31, out at the lowest VOUT
  power_ref_mw                the local reference's supply power (the DAC's own, not the units')
  settle_us                   code 31, out at VOUT_NOISE: vbn stepped from 0 to its operating point
                              in 100 ns; the time until the DAC's current stays within 1 % of its
                              final value
  in_1khz_pa .. in_10mhz_pa   with --code: output noise current density (pA/sqrt(Hz))
  itot_1khz_pa .. itot_10mhz_pa
                              with --code: the same DAC on the bias cell's own vbn (sqc_bgr into
                              sqc_bias, their noise included): the core current's noise from the
                              whole bias chain and the DAC together
  gvbn_dc_ms, gvbn_1khz_rel .. gvbn_10mhz_rel
                              with --code: the DAC's current against vbn (an AC volt on vbn's
                              held source): its DC transconductance and its magnitude at each
                              spot over the DC value (how much of vbn's noise reaches the core)
  cpu_s                       CPU seconds of the ngspice runs
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as E  # noqa: E402

CELLS = ["sqc_bgr", "sqc_bias", "sqc_idac"]
VOUT = (0.10, 0.15, 0.20, 0.30, 0.45)
CODES = (0, 1, 2, 4, 8, 16, 31)
VOUT_NOISE = 0.20
SPOTS = ((1e3, "1khz"), (1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz"))


def ports():
    for line in (E.ROOT / "spice" / "sqc_idac.spice").read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1] == "sqc_idac":
            return tok[2:]
    E.fail("no .subckt sqc_idac in spice/sqc_idac.spice")


def head(d, title):
    """A deck's first lines: its title, the kit and the cells, the supply, sqc_bgr and sqc_bias."""
    return [f"* {title}", f".include {E.header(d)}", f".include {E.netlist(d, CELLS)}",
            f"Vdd vdd 0 {E.vdd()}", "Xg vbg vdd 0 sqc_bgr", "Xb vbg vbn vbp vdd 0 sqc_bias"]


def inst(name, out, code, gate):
    """The DAC instance with its bits as sources (named after the instance) and its ports by name."""
    pin = {"out": out, "vbn": gate, "vdd": "vdd", "vss": "0"}
    src = []
    for p in ports():
        if p not in pin:
            k = int(p[1:])
            pin[p] = f"{name}_{p}"
            src.append(f"V{name}_{p} {name}_{p} 0 {E.vdd() if (code >> k) & 1 else 0}")
    return src + [f"X{name} " + " ".join(pin[p] for p in ports()) + " sqc_idac"]


def devices():
    """(name, drain node inside the cell) of every nfet_01v8 in sqc_idac that is no diode and no
    switch (its gate not a code bit): the current units."""
    out = []
    for line in (E.ROOT / "spice" / "sqc_idac.spice").read_text().splitlines():
        tok = line.split(";", 1)[0].split()
        if (len(tok) > 5 and tok[0][0] in "Xx" and tok[5] == "sky130_fd_pr__nfet_01v8"
                and not tok[2].startswith("a") and tok[1] != tok[2]):
            out.append((tok[0].lower(), tok[1].lower()))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--code", type=int, help="also the output noise current at this code")
    args = ap.parse_args()
    d = E.run_dir("idac")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    lines = head(d, f"sqc_idac on sqc_bias and sqc_bgr, corner {E.corner()}") + [
             "Etn tn 0 vbn 0 1", "Vtn tn tnd 0", "XTn tnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
             "Vref vdd vddr 0 ; the local reference's supply (the DAC's units sink from out only)"]
    names = []
    for c in CODES:
        for k, vo in enumerate(VOUT):
            n = f"d{c:02d}_{k}"
            lines += [f"Vo_{n} o_{n} 0 {vo}"] + [x.replace(" vdd ", " vddr ") if x.startswith("X") else x
                                                  for x in inst(n, f"o_{n}", c, "vbn")]
            names.append((c, vo, n))
    ctl = [".control", "op", "let iunit = i(vtn)", "let iref = i(vref)", "print iunit iref"]
    ctl += [f"let i_{n} = -i(vo_{n})" for _, _, n in names] + ["print " + " ".join(f"i_{n}" for _, _, n in names)]
    # headroom of every unit at code 31, out at the lowest VOUT
    nlow = "d31_0"
    sat = []
    for dev, drain in devices():
        vd = f"v(o_{nlow})" if drain == "out" else f"v(x{nlow}.{drain})"
        ctl += [f"let sat_{dev} = {vd} - @m.x{nlow}.{dev}.msky130_fd_pr__nfet_01v8[vdsat]", f"print sat_{dev}"]
        sat.append(dev)
    ctl += [f"let vdsat_b = @m.x{nlow}.xmb0.msky130_fd_pr__nfet_01v8[vdsat]", "print vdsat_b", ".endc", ".end"]
    try:
        v = E.values(E.ngspice(d, "idac.sp", "\n".join(lines + ctl) + "\n"))
    except RuntimeError as e:
        E.fail(str(e))
    need = ["iunit", "vdsat_b"] + [f"i_{n}" for _, _, n in names] + [f"sat_{s}" for s in sat]
    miss = [k for k in need if k not in v]
    if miss:
        E.fail(f"not in the log: {', '.join(miss)}")
    iu = v["iunit"]
    if iu < 5e-6:
        E.fail(f"the bias did not start (unit current {iu * 1e6:.3g} uA)")
    out = {"iunit_ua": iu * 1e6}
    r = []
    for c, vo, n in names:
        x = v[f"i_{n}"] / ((24 + 2 * c) * iu)
        out[f"ratio_c{c:02d}_v{vo:.2f}"] = x
        r.append(x)
    out["ratio_min"], out["ratio_max"] = min(r), max(r)
    out["vdsat_v"] = v["vdsat_b"]
    out["sat_worst_mv"] = 1e3 * min(v[f"sat_{s}"] for s in sat)
    out["power_ref_mw"] = 1e3 * E.vdd() * v.get("iref", 0.0) / len(names)
    out["settle_us"] = settle(E.subdir(d, "settle"))
    if args.code is not None:
        out.update(noise(E.subdir(d, "noise"), args.code))
    out["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    for k, x in out.items():
        print(f"{k} = {x:.6g}")


def settle(d):
    """Start-up: the DAC's current after vbn steps from 0 to its operating point (us to 1 %)."""
    lines = head(d, f"sqc_idac's start-up, corner {E.corner()}") + [
             "Vg gcs 0 dc 0 pwl(0 0 100n 0.7)", f"Vd dcs 0 dc {VOUT_NOISE}"] + inst("dac", "dcs", 31, "gcs")
    ctl = [".control", "op", "let vbn0 = v(vbn)", "print vbn0",
           "alter @vg[pwl] = [ 0 0 100n $&vbn0 ]", "tran 10n 40u 0 10n uic", "let idac = -i(vd)",
           "wrdata settle.txt idac", ".endc", ".end"]
    try:
        E.ngspice(d, "idac_settle.sp", "\n".join(lines + ctl) + "\n")
    except RuntimeError as e:
        E.fail(str(e))
    raw = np.loadtxt(d / "settle.txt")
    t, i = raw[:, 0], raw[:, 1]
    bad = np.nonzero(np.abs(i - i[-1]) > 0.01 * abs(i[-1]))[0]
    if abs(i[-1]) < 1e-4 or not len(bad) or t[bad[-1]] > 0.8 * t[-1]:
        E.fail("settle: the DAC's current did not settle within the run")
    return 1e6 * t[bad[-1]]


def noise(d, code):
    """The DAC's own output noise current at code, out at VOUT_NOISE, vbn noiseless at its point."""
    lines = head(d, f"sqc_idac's own output noise, code {code}, corner {E.corner()}") + [
             "Vg gcs 0 dc 0.7 ; the DAC's vbn, held at the bias's operating point (alter below)",
             f"Vd dcs 0 dc {VOUT_NOISE}", "Hcs ncs 0 Vd 1", "Rcs ncs 0 1e12",
             "Vnin xin 0 dc 0 ac 1", "Rin xin 0 1k"] + inst("dac", "dcs", code, "gcs") + [
             f"Vd2 dcs2 0 dc {VOUT_NOISE}", "Hcs2 ncs2 0 Vd2 1", "Rcs2 ncs2 0 1e12"] + inst("tot", "dcs2", code, "vbn")
    ctl = [".control", "op", "let vbn0 = v(vbn)", "print vbn0", "alter vg dc = vbn0", "op",
           "noise v(ncs) vnin dec 10 100 100meg", "setplot previous", "wrdata n_cs.txt onoise_spectrum",
           "noise v(ncs2) vnin dec 10 100 100meg", "setplot previous", "wrdata n_tot.txt onoise_spectrum",
           "alter vg ac = 1", "ac dec 10 100 100meg", "let gm = mag(v(ncs))", "wrdata g_cs.txt gm",
           ".endc", ".end"]
    try:
        E.ngspice(d, "idac_noise.sp", "\n".join(lines + ctl) + "\n")
    except RuntimeError as e:
        E.fail(str(e))
    raw = np.loadtxt(d / "n_cs.txt")
    f, s = raw[:, 0], raw[:, 1]
    out = {f"in_{tag}_pa": 1e12 * float(np.exp(np.interp(np.log(x), np.log(f), np.log(s)))) for x, tag in SPOTS}
    raw = np.loadtxt(d / "n_tot.txt")
    f, s = raw[:, 0], raw[:, 1]
    out.update({f"itot_{tag}_pa": 1e12 * float(np.exp(np.interp(np.log(x), np.log(f), np.log(s)))) for x, tag in SPOTS})
    raw = np.loadtxt(d / "g_cs.txt")
    f, g = raw[:, 0], raw[:, 1]
    out["gvbn_dc_ms"] = 1e3 * g[0]
    out.update({f"gvbn_{tag}_rel": float(np.interp(np.log(x), np.log(f), g)) / g[0] for x, tag in SPOTS})
    return out


if __name__ == "__main__":
    main()
