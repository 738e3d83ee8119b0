#!/usr/bin/env python3
"""osc: the QVCO's tuning range, band overlap and K_VCO over the charge pump's window.

Rows: range_low (osc.fmin_ghz <= 3.9), range_high (osc.fmax_ghz >= 4.1),
band_overlap (osc.overlap_mhz >= 1), at the bench's corner.

The control window (v_lo, v_hi) is where the pump's up and down currents match within 2 %:
pfdcp.cp_window(d) measures it at this corner. For development runs without the pump,
`--window LO HI` gives it by hand (the bench prints window_source = 0 then); with neither,
the bench fails rather than invent a window.

Each band (main code 0..15, tail code from the fixed map, trim 32) is one ngspice run: a
transient per vc point (lo, lo+d, mid-d/2, mid+d/2, hi-d, hi; d = 0.1 V), started from the
"lag" start (qvco_lib.ic_line), 8 ns of start-up, then the frequency of v(ip)-v(in) from its rising
zero crossings over 32 whole cycles; 5 ps step bound (50 steps a 4 GHz cycle), trap.
At band 8 (mid window) the bench also reports f_o, the tail nodes' frequency (2 f_o), the
bare resonances of the main and tail tanks (coil L and the operating point's capacitance,
coils opened), the tank common mode and swing, the qvco's power, and the rotation sense from
starts at bands 0, 8 and 15 in each sense (lag, lead: qvco_lib.ic_line's kick) and a start near
in-phase at band 8: Q's phase behind I after 24 ns (54 ns from near in-phase), 90 = Q lags, 270 = Q leads.
Trim: Q's phase behind I at trim codes 0, 16, 32, 48, 63 (band 8, mid window, 'lag' start,
mean of four 8-cycle windows at 12-24 ns): trim_step_deg (mean step a code), trim_range_lo/hi_deg
(codes 0 and 63 against 32).
fine_over_step_min: the smallest ratio of a band's fine range over the window to its larger
neighbouring band step (>= 2 wanted); kvco_spread_max: the largest (max-min)/(max+min) of the
three local K_VCO figures of a band (<= 0.25 wanted).
"""
import argparse
import math
import re
import sys
import time

import qvco_lib as Q
import sqc_env as E

T_START = 8e-9
NCYC = 32
STEP = 5e-12
DV = 0.1


def vc_points(lo, hi):
    mid = 0.5 * (lo + hi)
    return [lo, lo + DV, mid - DV / 2, mid + DV / 2, hi - DV, hi]


def band_deck(h, net, v, band, pts):
    tstop = T_START + (NCYC + 3) / 3.3e9
    ctl = []
    for i, vc in enumerate(pts):
        # reset first: a second tran after alter alone inherits state from the first run
        # (doc/notes/osc-alter-carryover.md)
        ctl += ["reset", f"alter vvc dc={vc:.4f}", f"tran {STEP:.3g} {tstop:.4g} 0 {STEP:.3g}", Q.freq_meas(f"p{i}", T_START, NCYC)]
    return f"""* osc: band {band}, vc points {' '.join(f'{p:.3f}' for p in pts)}
.include {h}
.include {net}
Vdd vdd 0 {v}
{Q.qvco_block(v, band, vc=pts[0])}
{Q.ic_line('lag')}
.options method=trap
.control
{chr(10).join(ctl)}
.endc
.end
"""


def detail_deck(h, net, v, band, vc):
    """Band `band` at vc: f_o, 2 f_o at the tails, common mode, swing, supply current."""
    tstop = T_START + (NCYC + 3) / 3.3e9
    t1 = T_START
    return f"""* osc: detail at band {band}, vc {vc}
.include {h}
.include {net}
Vdd vdd 0 {v}
{Q.qvco_block(v, band, vc=vc)}
{Q.ic_line('lag')}
.options method=trap
.control
tran {STEP:.3g} {tstop:.4g} 0 {STEP:.3g}
{Q.freq_meas('d', T_START, NCYC)}
let vt = v(xq.cm1)-v(xq.cm2)
meas tran tt1 when vt=0 rise=1 td={t1:.4g}
meas tran tt2 when vt=0 rise={2 * NCYC + 1} td={t1:.4g}
let f_tail = {2 * NCYC}/(tt2-tt1)
print f_tail
let vcm = (v(ip)+v(in))/2
meas tran cm_avg avg vcm from=$&ta_d to=$&tb_d
meas tran vd_max max vi_d from=$&ta_d to=$&tb_d
meas tran vd_min min vi_d from=$&ta_d to=$&tb_d
meas tran idd avg i(vdd) from=$&ta_d to=$&tb_d
let tank_cm = cm_avg
let swing_pk = (vd_max-vd_min)/2
let p_mw = -idd*{v}*1000
print tank_cm
print swing_pk
print p_mw
.endc
.end
"""


def sense_deck(h, net, v, band, vc, sense):
    # the kick starts settle within 5 ns; from near in-phase the tails need 15-30 ns (tt)
    tstop = 60e-9 if sense == "near" else 30e-9
    return f"""* osc: rotation sense from the '{sense}' start, band {band}, vc {vc}
.include {h}
.include {net}
Vdd vdd 0 {v}
{Q.qvco_block(v, band, vc=vc)}
{Q.ic_line(sense)}
.options method=trap
.control
tran {STEP:.3g} {tstop:.4g} 0 {STEP:.3g}
{Q.freq_meas('s', tstop - 6e-9, 16)}
.endc
.end
"""


TRIM_CODES = (0, 16, 32, 48, 63)


def trim_deck(h, net, v, band, vc, trim):
    """Q's phase behind I at trim code `trim`, averaged over four windows of 8 cycles (12-24 ns)."""
    m = "\n".join(Q.freq_meas(f"w{k}", t, 8) for k, t in enumerate((12e-9, 15e-9, 18e-9, 21e-9)))
    return f"""* osc: I/Q phase at trim {trim}, band {band}, vc {vc}
.include {h}
.include {net}
Vdd vdd 0 {v}
{Q.qvco_block(v, band, trim=trim, vc=vc)}
{Q.ic_line('lag')}
.options method=trap
.control
tran {STEP:.3g} 24.5n 0 {STEP:.3g}
{m}
let ph_trim = (ph_w0+ph_w1+ph_w2+ph_w3)/4
print ph_trim
.endc
.end
"""


def bare_deck(h, neto, v, band, vc):
    """Tank capacitances at the operating point (coils opened): main (core I) at 4 GHz,
    n and p tails at 8 GHz; differential values."""
    return f"""* osc: bare resonances, band {band}
.include {h}
.include {neto}
Vdd vdd 0 {v}
{Q.qvco_block(v, band, vc=vc)}
Ia in ip dc 0 ac 1
Itn xq.cm2 xq.cm1 dc 0 ac 0
Itp xq.cm4 xq.cm3 dc 0 ac 0
.control
op
ac lin 1 4g 4g
let cm_diff = imag(1/(v(ip)-v(in)))/(2*pi*4e9)
print cm_diff
alter ia acmag=0
alter itn acmag=1
ac lin 1 8g 8g
let ctn_diff = imag(1/(v(xq.cm1)-v(xq.cm2)))/(2*pi*8e9)
print ctn_diff
alter itn acmag=0
alter itp acmag=1
ac lin 1 8g 8g
let ctp_diff = imag(1/(v(xq.cm3)-v(xq.cm4)))/(2*pi*8e9)
print ctp_diff
.endc
.end
"""


def coil_l(inst):
    """Inductance of a coil instance of the parent (spice/sqc_qvco.spice), in H."""
    txt = (Q.ROOT / "spice" / "sqc_qvco.spice").read_text()
    m = re.search(rf"^{inst}\s.*\bl=([0-9.]+)n", txt, re.M)
    if not m:
        E.fail(f"coil {inst} not found in sqc_qvco")
    return float(m.group(1)) * 1e-9


def window(d, args):
    if args.window:
        return tuple(args.window), 0
    try:
        import pfdcp
        lo, hi = pfdcp.cp_window(d)
        return (float(lo), float(hi)), 1
    except Exception as e:  # the pump's window cannot be measured: no figure
        E.fail(f"no control window: pfdcp.cp_window failed ({e}) and no --window given")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--window", nargs=2, type=float, metavar=("LO", "HI"))
    ap.add_argument("--bands", default="0-15", help="development: a subset, e.g. 0,8,15")
    args = ap.parse_args()
    t0 = time.time()
    d = E.run_dir("osc")
    h = E.header(d)
    v = E.vdd()
    net = E.netlist(d, Q.CELLS)
    (lo, hi), src = window(d, args)
    if not (0 < lo < hi < v) or hi - lo < 3 * DV:
        E.fail(f"window {lo}-{hi} V is not usable")
    pts = vc_points(lo, hi)
    if "-" in args.bands:
        a, b = args.bands.split("-")
        bands = list(range(int(a), int(b) + 1))
    else:
        bands = [int(x) for x in args.bands.split(",")]

    def run_band(b):
        log = E.ngspice(d, f"band{b:02d}.sp", band_deck(h, net, v, b, pts))
        val = E.values(log)
        f = []
        for i in range(len(pts)):
            if f"f_p{i}" not in val or not (1e9 < val[f"f_p{i}"] < 10e9):
                raise RuntimeError(f"band {b}, vc {pts[i]:.3f}: no frequency")
            ph = val.get(f"ph_p{i}")
            if ph is None or abs(((ph % 180) - 90)) > 20:
                raise RuntimeError(f"band {b}, vc {pts[i]:.3f}: not in quadrature (Q at {ph} deg)")
            f.append(val[f"f_p{i}"])
        return f

    mid = 0.5 * (lo + hi)
    jobs = [lambda b=b: run_band(b) for b in bands]
    jobs.append(lambda: E.values(E.ngspice(d, "detail.sp", detail_deck(h, net, v, 8, mid))))
    jobs.append(lambda: E.values(E.ngspice(d, "bare.sp", bare_deck(h, Q.netlist_open_coils(d), v, 8, mid))))
    starts = [(b, s) for b in (0, 8, 15) for s in ("lag", "lead")] + [(8, "near")]
    for b, s in starts:
        jobs.append(lambda b=b, s=s: E.values(E.ngspice(d, f"sense_b{b:02d}_{s}.sp", sense_deck(h, net, v, b, mid, s))))
    for t in TRIM_CODES:
        jobs.append(lambda t=t: E.values(E.ngspice(d, f"trim{t:02d}.sp", trim_deck(h, net, v, 8, mid, t))))
    try:
        res = Q.run_parallel(jobs)
    except RuntimeError as e:
        E.fail(str(e))
    fb = dict(zip(bands, res[:len(bands)]))
    det, bare = res[len(bands):len(bands) + 2]
    sens = dict(zip(starts, res[len(bands) + 2:len(bands) + 2 + len(starts)]))
    trims = dict(zip(TRIM_CODES, res[len(bands) + 2 + len(starts):]))

    out = {"window_lo_v": lo, "window_hi_v": hi, "window_source": src}
    allf = [x for b in bands for x in fb[b]]
    out["fmin_ghz"] = min(allf) / 1e9
    out["fmax_ghz"] = max(allf) / 1e9
    ov = []
    for b in bands:
        if b + 1 in fb:
            a, c = fb[b], fb[b + 1]
            ov.append(min(max(a), max(c)) - max(min(a), min(c)))
            out[f"overlap_b{b:02d}_mhz"] = ov[-1] / 1e6
    if len(bands) == 16:
        out["overlap_mhz"] = min(ov) / 1e6
    for b in bands:
        f = fb[b]
        out[f"f_b{b:02d}_lo_ghz"] = f[0] / 1e9
        out[f"f_b{b:02d}_hi_ghz"] = f[5] / 1e9
        k = [(f[1] - f[0]) / DV, (f[3] - f[2]) / DV, (f[5] - f[4]) / DV]
        out[f"kvco_b{b:02d}_lo_mhz_v"] = k[0] / 1e6
        out[f"kvco_b{b:02d}_mid_mhz_v"] = k[1] / 1e6
        out[f"kvco_b{b:02d}_hi_mhz_v"] = k[2] / 1e6
        out[f"kvco_b{b:02d}_spread"] = (max(k) - min(k)) / (max(k) + min(k))
        out[f"fine_b{b:02d}_mhz"] = (f[5] - f[0]) / 1e6
    for b in bands:
        if b + 1 in fb:
            step = 0.5 * (fb[b][2] + fb[b][3]) - 0.5 * (fb[b + 1][2] + fb[b + 1][3])
            out[f"step_b{b:02d}_mhz"] = step / 1e6
    # detail at band 8
    for k in ("f_d", "f_tail", "tank_cm", "swing_pk", "p_mw", "ph_d"):
        if k not in det:
            E.fail(f"detail run: missing {k}")
    out["fo_ghz"] = det["f_d"] / 1e9
    out["ftail_ghz"] = det["f_tail"] / 1e9
    out["tank_cm_v"] = det["tank_cm"]
    out["swing_diff_pk_v"] = det["swing_pk"]
    out["p_qvco_mw"] = det["p_mw"]
    for k in ("cm_diff", "ctn_diff", "ctp_diff"):
        if k not in bare:
            E.fail(f"bare resonance run: missing {k}")
    lm, lt = coil_l("Xli"), coil_l("Xltn")
    out["cm_diff_ff"] = bare["cm_diff"] * 1e15
    out["ctn_diff_ff"] = bare["ctn_diff"] * 1e15
    out["ctp_diff_ff"] = bare["ctp_diff"] * 1e15
    out["fbare_main_ghz"] = 1 / (2 * math.pi * math.sqrt(lm * bare["cm_diff"])) / 1e9
    out["fbare_tailn_ghz"] = 1 / (2 * math.pi * math.sqrt(lt * bare["ctn_diff"])) / 1e9
    out["fbare_tailp_ghz"] = 1 / (2 * math.pi * math.sqrt(lt * bare["ctp_diff"])) / 1e9
    out["fo_over_fbare"] = out["fo_ghz"] / out["fbare_main_ghz"]
    for (b, name), s in sens.items():
        if "ph_s" not in s:
            E.fail(f"sense run {name}, band {b}: no phase")
        out[f"sense_b{b:02d}_{name}_deg"] = s["ph_s"] % 360
    # from a start near in-phase the tails must pull the cores into quadrature (either sense)
    ph = out["sense_b08_near_deg"]
    out["near_quad_err_deg"] = min(abs(ph - 90), abs(ph - 270))
    # trim: Q's phase behind I (lag start) against the trim code, band 8, mid window
    for t, val in trims.items():
        if "ph_trim" not in val:
            E.fail(f"trim run {t}: no phase")
        out[f"trim_ph_t{t:02d}_deg"] = val["ph_trim"]
    out["trim_step_deg"] = (trims[63]["ph_trim"] - trims[0]["ph_trim"]) / 63
    out["trim_range_lo_deg"] = trims[0]["ph_trim"] - trims[32]["ph_trim"]
    out["trim_range_hi_deg"] = trims[63]["ph_trim"] - trims[32]["ph_trim"]
    # fine range against the band steps: the smallest ratio of a band's fine range to the larger
    # of its two neighbouring steps (>= 2 wanted), and K_VCO's spread at the worst band
    ratios = []
    for b in bands:
        st = [abs(out[k]) for k in (f"step_b{b - 1:02d}_mhz", f"step_b{b:02d}_mhz") if k in out]
        if st:
            ratios.append(out[f"fine_b{b:02d}_mhz"] / max(st))
    if ratios:
        out["fine_over_step_min"] = min(ratios)
    out["kvco_spread_max"] = max(out[f"kvco_b{b:02d}_spread"] for b in bands)
    out["cpu_s"] = time.time() - t0
    for k, x in out.items():
        print(f"{k} = {x:.6g}")


if __name__ == "__main__":
    main()
