#!/usr/bin/env python3
# ==========================================================================
# osc.py: tuning, stress, pushing and drift of the QVCO
# ==========================================================================
import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pfdcp_lib as PL
import qvco_lib as Q
import sqc_env as E

CELLS = Q.CELLS + ["sqc_bgr", "sqc_bias"]
PK_CELLS = CELLS + ["sqc_pkdet"]   # the peak detector's reads only (other benches reuse CELLS)
T_START = 6e-9          # start-up before the frequency window (osc_freqs' default: the loop benches' curves)
# The band table's and the drift runs' window: NCYC_TABLE cycles from T_TABLE after the kick.
# The kick's swing transient has decayed by 3 ns (the tank's peak within 1.4 % of its 12 ns
# value, Q's phase within 0.2 deg); what moves f after it is the varactor gates' slow drift
# through their 200 kOhm bias resistors, 0.05-0.25 MHz a ns, in every read alike. A 12-cycle
# window from 3 ns reads each point 0.2-1.5 MHz (0.04 %) from the 24 cycles from 6 ns, 6 ns less
# a point; every row within the bench's tolerance (doc/benches.md, osc). The frequency over whole
# cycles of a noiseless run needs no longer window. Pushing keeps T_START and NCYC: its figure
# is a difference of 0.04-0.7 MHz between two supplies, which the drift moves past its tolerance
# (design note: pushing read 3 ns after the kick).
T_TABLE = 3e-9
NCYC_TABLE = 12
NCYC = 24               # cycles in the frequency window
STEP = 5e-12            # 50 steps a 4 GHz cycle
F_FLOOR = 3.3e9         # below every band at every corner: the end of a run whose frequency is not known yet
DV = 0.1                # vc step of the local K_VCO figures
PUMP_CODES = range(8)   # the pump current codes the loop may use (L7)
F_TARGET = 4.0e9
COUNT_HZ = F_TARGET / 256  # one count of the band search (128 reference cycles of the /16 tap)
DT_DRIFT = 40.0         # temperature change after calibration (review R2)
T_MIN, T_MAX = -40.0, 125.0   # the specification's temperature range
RIPPLE_V = 10e-3        # stated supply ripple at the reference frequency (datasheet assumption)
F_RIPPLE = 125e6
DVDD = 20e-3            # supply step of the pushing figure (+-)
TRIM_CODES = (0, 32, 63)
TRIM_FLIP = (31, 33)    # the trim step near the flip: codes either side of the nominal balance
STRESS_BANDS = (0, 15)  # largest and smallest swing
T_PK = 80e-9          # the peak detector's read: 8 reference cycles of the logic's default wait (64 ns) and more
PK_AVG = 4e-9         # pk and the rectifier's margin averaged over the run's last 4 ns
MM_PCT = 0.5            # the I/Q figure's deterministic tank difference: +0.5 % of C on I, -0.5 % on Q


def vc_points(lo, hi):
    mid = 0.5 * (lo + hi)
    return [lo, lo + DV, mid - DV / 2, mid + DV / 2, hi - DV, hi]


def profiled(ctl):
    """Control lines with ngspice's profile (`rusage all`: time points, Newton iterations, circuit
    equations, load, factor and solve times) in the log after each analysis's circuit: before
    every `reset` but a first one (a reset starts the counts again) and before `.endc`."""
    out, seen = [], False
    for line in ctl.splitlines():
        word = line.strip().lower()
        if (word == "reset" and seen) or word == ".endc":
            out.append("rusage all")
        seen = seen or word in ("op", "reset") or word.startswith(("tran ", "ac ", "op "))
        out.append(line)
    return "\n".join(out)


def _run(d, tag, extra, cells=None, **params):
    """benches/osc.sp in its own sub-folder of d, with the corner's supply and the fixed map; its
    log holds each circuit's profile (profiled)."""
    s = E.subdir(d, tag)
    params.setdefault("VSUP", E.vdd())
    params.setdefault("AMP", Q.amp_code())
    if "BAND" in params and "TAIL" not in params:
        params["TAIL"] = Q.tail_map()[params["BAND"]]
    return E.values(E.run_deck(s, "osc", cells=cells or CELLS, extra=profiled(extra), **params)), s


def _tran(tstop, tstart=0.0):
    return f"tran {STEP:.3g} {tstop:.4g} {tstart:.4g} {STEP:.3g}"


SPARE = 0.25            # periods a run goes on after the last crossing its windows read
# A run's end, as a deck writes it (6 significant digits: a 10 fs lattice), must not fall on one
# of its own time points: the kick's breakpoints leave them at 0.446 ps past a multiple of 5 ps,
# and an end at such a point left a last step of 6e-24 s and "timestep too small" (band 9 at ss,
# end 6.54946 ns; design note: a run's end on its own time grid). An end is taken down to a
# whole ps and END_PS later: 0.7 ps past a whole ps is no such point.
END_PS = 0.7


def off_grid(t):
    """The end t (s) moved to the whole ps below it plus END_PS: off the runs' time grid."""
    return (math.floor(t * 1e12) + END_PS) * 1e-12


def t_stop(f_lo, t0=T_START, ncyc=NCYC):
    """End of a run whose frequency window starts at t0 (Q.freq_meas over ncyc cycles): the first
    rising crossing after t0 comes within a period, the window's last one ncyc periods later and
    Q's first crossing within a period of I's first; ncyc + 1 + SPARE periods at f_lo, the lowest
    frequency the run can have, hold them all with a quarter period (a dozen time steps at 4 GHz)
    to spare. The time steps before the end do not depend on it (the same figures to every
    printed digit: doc/benches.md, osc)."""
    return t0 + (ncyc + 1 + SPARE) / f_lo


# The tank voltages: all that a frequency or phase window reads (Q.freq_meas); a run keeps no
# other vector.
SAVE_TANKS = "save v(ip) v(in) v(qp) v(qn)"
def t_end_floor(t0=T_START, ncyc=NCYC):
    """End of a run whose window starts at t0 and whose frequency is not known yet: t_stop at
    F_FLOOR."""
    return t_stop(F_FLOOR, t0, ncyc)

T_SAVE = 0.1e-9         # vectors kept from this long before the first window: no crossing lost at its start


def osc_freqs(d, band, vcs, tag=None, f_lo=None, t0=T_START, ncyc=NCYC, **params):
    """Frequencies (Hz) of band `band` (tail code from the map) at the vc points `vcs`: one run,
    a transient per point from the 'lag' kick, t0 of start-up (T_START unless given), then ncyc
    cycles (NCYC unless given). Each run ends at t_stop of the lowest frequency it can have: f_lo (Hz, below the
    band's at the first point) for the first point where it is given, else t_end_floor; the point
    before's frequency for a point at a higher vc than it (the curve rises with vc); t_end_floor
    for a point at a lower vc. Only the tank voltages are kept, from just before the window
    (T_SAVE)."""
    return _freqs_run(d, band, vcs, tag, f_lo, t0, ncyc, **params)[:2]


def _freqs_run(d, band, vcs, tag=None, f_lo=None, t0=T_START, ncyc=NCYC, stress_at=(), **params):
    """osc_freqs' run; stress_at: indices of points whose device stress and core-source margin
    are read in the same transient, as stress() reads them in a run of its own (an `op` first
    for the source's vdsat, then the transient to T_STRESS at least, its last 2 ns). Returns
    (f, ph, {index: stress tuple as stress() returns it})."""
    nodes, devs = ([], []) if not stress_at else _stress_nodes(d, f"stress_cells_b{band:02d}")
    ctl = [".control"]
    for i, vc in enumerate(vcs):
        # reset first: a second tran after alter alone inherits the first one's state
        # (design note: Tuning points after the first one inherited the previous run's state)
        if i == 0 or vcs[i] < vcs[i - 1]:
            ctl += [f"set t_end = {off_grid(t_stop(f_lo, t0, ncyc) if f_lo else t_end_floor(t0, ncyc)):.6g}"]
        ctl += ["reset", f"alter vvc dc={vc:.4f}"]
        if i in stress_at:
            # the stress run's own sequence: op (the source's vdsat), then the transient to T_STRESS
            # (later than t_end_floor at T_TABLE: the window's crossings are in it too)
            vs = " ".join(f"v({n})" for n in nodes)
            ctl += ["save " + " ".join(dict.fromkeys(SAVE_TANKS[5:].split() + vs.split())), "op",
                    f"let cs_vdsat_p{i} = {CS_VDSAT}", f"print cs_vdsat_p{i}",
                    f"tran {STEP:.3g} {max(T_STRESS, t_end_floor(t0, ncyc)):.6g} {t0 - T_SAVE:.4g} {STEP:.3g}",
                    f"meas tran cs_vds_min_p{i} min v(xq.nbot) from={T_STRESS - 2e-9:.4g} to={T_STRESS:.4g}",
                    f"print cs_vds_min_p{i}", f"wrdata stress_p{i}.txt {vs}"]
        else:
            ctl += [SAVE_TANKS, f"tran {STEP:.3g} $t_end {t0 - T_SAVE:.4g} {STEP:.3g}"]
        ctl += [Q.freq_meas(f"p{i}", t0, ncyc),
                f"let t_end_{i} = (floor(({t0:.4g} + {ncyc + 1 + SPARE}/f_p{i})*1e12) + {END_PS})*1e-12",
                f'set t_end = "$&t_end_{i}"']
    ctl.append(".endc")
    val, s = _run(d, tag or f"band{band:02d}", "\n".join(ctl), BAND=band, VC=vcs[0], **params)
    f, ph = [], []
    for i, vc in enumerate(vcs):
        if not 1e9 < val.get(f"f_p{i}", 0) < 10e9:
            raise RuntimeError(f"band {band}, vc {vc:.3f}: no frequency")
        f.append(val[f"f_p{i}"])
        ph.append(val.get(f"ph_p{i}"))
    st = {}
    for i in stress_at:
        raw = np.loadtxt(s / f"stress_p{i}.txt")
        keep = (raw[:, 0] >= T_STRESS - 2e-9) & (raw[:, 0] <= T_STRESS + 1e-15)
        v = {"cs_vdsat": val.get(f"cs_vdsat_p{i}"), "cs_vds_min": val.get(f"cs_vds_min_p{i}")}
        if None in v.values():
            raise RuntimeError(f"band {band}, vc {vcs[i]:.3f}: the stress read's source margin not measured")
        st[i] = _stress_figures(devs, nodes, raw[keep], v)
    return np.array(f), ph, st


# The points osc_curve has run in this process, by what makes their deck: corner, supply,
# amplitude code, band, tail code and vc as the deck writes it (a bench's band search reads
# band b at vc, and its tuning curve of b has a point at the same vc: that point is read once).
_CURVE_SEEN = {}
_CURVE_LOCK = threading.Lock()


def osc_curve(d, band, vcs):
    """Frequencies (Hz) of the oscillator (its tank loads, as osc_freqs has them) at band, vcs:
    the points split over up to three runs at once, sub-folders osc_b<band>_p<i> of d (each point
    starts from its own operating point, so the split changes no figure). A point this process
    has run already (_CURVE_SEEN) is not run again."""
    def key(vc):
        return (E.corner(), E.vdd(), Q.amp_code(), band, Q.tail_map()[band], f"{vc:.4f}")

    def run(pts):
        parts = [list(p) for p in np.array_split(np.asarray(pts), 3) if len(p)]
        got = np.concatenate(Q.run_parallel(
            [lambda i=i, p=p: osc_freqs(E.subdir(d, f"osc_b{band}_p{i}"), band, p)[0]
             for i, p in enumerate(parts)], workers=3))
        return {x: float(f) for x, f in zip(np.concatenate(parts), got)}

    vcs = np.asarray(vcs, dtype=float)
    with _CURVE_LOCK:
        new = list({key(x): float(x) for x in vcs if key(x) not in _CURVE_SEEN}.values())
    if new:
        got = run(new)
        with _CURVE_LOCK:
            _CURVE_SEEN.update({key(x): got[x] for x in new})
    with _CURVE_LOCK:
        return np.array([_CURVE_SEEN[key(x)] for x in vcs])


def band_search(d, vc):
    """The logic's band search (rtl/sqc_band_search.sv) with vc forced to vc: a binary search
    over the 16 bands, each bit from the top kept while the frequency is still at or above
    4.0 GHz (it falls with the code), then the nearer of the result and the band above it (band
    1 where no bit was kept and band 0 is below; ties: the result). Returns the band, the other
    band of that last compare and the frequencies (Hz) of the bands it ran, by band."""
    seen = {}

    def f_of(b):
        if b not in seen:
            seen[b] = float(osc_curve(d, b, [vc])[0])
        return seen[b]
    code = 0
    for bit in (8, 4, 2, 1):
        if f_of(code | bit) >= F_TARGET:      # still at or above target: more capacitance
            code |= bit
    other = code + 1 if f_of(code) >= F_TARGET else code - 1
    other = min(max(other, 0), 15)
    if other == code:
        other = code - 1 if code == 15 else code + 1
    fa, fb = f_of(code), f_of(other)
    if not (min(fa, fb) <= F_TARGET <= max(fa, fb)) and abs(fa - F_TARGET) > abs(fa - fb):
        raise RuntimeError(f"band search: 4.0 GHz not between bands {code} and {other} at vc {vc:.3f} V")
    if (other - code) * (fb - fa) > 0:
        raise RuntimeError("band search: frequency does not fall with the band code")
    band = code if abs(fa - F_TARGET) <= abs(fb - F_TARGET) else other
    return band, (other if band == code else code), seen


def tuning(d, band, lo, hi, n):
    """The band's curve at n points across the window lo..hi (osc_curve): vc points, f, local
    slopes between them, the lock point's vc (4.0 GHz) and the slope there."""
    vcs = np.linspace(lo, hi, n)
    f = osc_curve(d, band, vcs)
    if np.any(np.diff(f) <= 0):
        raise RuntimeError(f"band {band}: tuning curve not monotonic over the window")
    k = np.diff(f) / np.diff(vcs)
    if not f[0] <= F_TARGET <= f[-1]:
        raise RuntimeError(f"band {band}: 4.0 GHz outside {f[0] / 1e9:.4f}-{f[-1] / 1e9:.4f} GHz over the window")
    vc_lock = float(np.interp(F_TARGET, f, vcs))
    k_lock = float(np.interp(vc_lock, 0.5 * (vcs[1:] + vcs[:-1]), k))
    return vcs, f, k, vc_lock, k_lock


def window(d, args):
    """The control window: the pump's 2 %-match window at every current code the loop may use,
    intersected (design review L7)."""
    if args.window:
        return tuple(args.window), {}, 0
    try:
        w = {c: tuple(float(x) for x in PL.cp_window(E.subdir(d, f"pump_c{c}"), c)) for c in PUMP_CODES}
    except Exception as e:  # the pump's window cannot be measured: no figure
        E.fail(f"no control window: pfdcp_lib.cp_window failed ({e}) and no --window given")
    return (max(a for a, _ in w.values()), min(b for _, b in w.values())), w, 1


# Band 8 at mid-window in detail: f_o, 2 f_o at the tails, tank common mode and swing, qvco
# power. The same circuit and start as the I/Q phase run at trim 32 (phase, ph_mid), whose
# first nanoseconds these are: read in that run (DETAIL), no run of their own.
DETAIL = f"""{Q.freq_meas('d', T_START, NCYC)}
let vt = v(xq.cm3)-v(xq.cm4)
meas tran tt1 when vt=0 rise=1 td={T_START:.4g}
meas tran tt2 when vt=0 rise={2 * NCYC + 1} td={T_START:.4g}
let f_tail = {2 * NCYC}/(tt2-tt1)
let vcm = (v(ip)+v(in))/2
meas tran cm_avg avg vcm from=$&ta_d to=$&tb_d
meas tran vd_max max vi_d from=$&ta_d to=$&tb_d
meas tran vd_min min vi_d from=$&ta_d to=$&tb_d
meas tran idd avg i(vddq) from=$&ta_d to=$&tb_d
let tank_cm = cm_avg
let swing_pk = (vd_max-vd_min)/2
let p_mw = -idd*{{vdd}}*1000
print f_tail tank_cm swing_pk p_mw"""
SAVE_DETAIL = " v(xq.cm3) v(xq.cm4) i(vddq)"


T_STRESS = 12e-9       # the stress read's run: its last 2 ns
CS_VDSAT = "@m.xq.xidac.xmb0.msky130_fd_pr__nfet_01v8[vdsat]"   # the core DAC's base unit at the operating point


def _stress_nodes(d, tag):
    """The nodes stress() saves and the kit devices it judges, from the cells flattened in a
    folder of their own (parallel calls must not read each other's half-written cells file)."""
    net_text = Path(E.netlist(E.subdir(d, tag), CELLS)).read_text()
    ports = Q.PORTS.split()
    pmap = {p: p for p in ports}
    pmap.update({"vdd": "vddq", "vss": "0"})
    devs = Q.stress_devices(net_text, port_map=pmap)
    return sorted({n for _, ns, _ in devs for n in ns} - {"0"}), devs


def _stress_figures(devs, nodes, raw, val):
    """stress()'s figures from the wrdata rows `raw` of the nodes over the read's 2 ns and the
    source's vdsat and smallest drain voltage in val."""
    t = raw[:, 0]
    wave = {n: raw[:, 2 * k + 1] for k, n in enumerate(nodes)}
    low, rated = Q.stress_split(devs)
    hv = {m: Q.stress_worst([x for x in rated if x[2] == m], t, wave) for m in {x[2] for x in rated}}
    return Q.stress_worst(low, t, wave), val["cs_vds_min"] - val["cs_vdsat"], val, hv, Q.body_forward(devs, t, wave)


def stress(d, band, vc, amp=None):
    """Worst voltage between two terminals of any kit device in sqc_qvco over the last 2 ns of
    a 12 ns run, the worst forward bias of a MOS body against its source or drain (design review
    S1), and the core-current DAC's drain against its base units' saturation voltage. (The osc
    bench reads these in its band table's runs: _freqs_run, stress_at.)"""
    amp = Q.amp_code() if amp is None else amp
    nodes, devs = _stress_nodes(d, f"stress_cells_b{band:02d}_v{vc:.2f}_a{amp:02d}")
    ctl = [".control", "save " + " ".join(f"v({n})" for n in nodes), "op",
           f"let cs_vdsat = {CS_VDSAT}", "print cs_vdsat",
           _tran(T_STRESS, T_STRESS - 2e-9),
           "meas tran cs_vds_min min v(xq.nbot)", "print cs_vds_min",
           "wrdata stress.txt " + " ".join(f"v({n})" for n in nodes), ".endc"]
    val, s = _run(d, f"stress_b{band:02d}_v{vc:.2f}_a{amp:02d}", "\n".join(ctl), BAND=band, VC=vc, AMP=amp)
    for k in ("cs_vdsat", "cs_vds_min"):
        if k not in val:
            raise RuntimeError(f"stress run band {band}: {k} not measured")
    return _stress_figures(devs, nodes, np.loadtxt(s / "stress.txt"), val)


def pk_read(d, code, vc):
    """The amplitude step's reading on transistors: sqc_pkdet on the tanks (as in sqc_top) at
    band 8 (the band the step runs at), vc mid-window, amplitude code `code`, after T_PK from the
    'lag' kick. Returns (pk as 0/1, the rectifier's margin v(s) - v(sr) in V, the tank's
    differential peak in V) over the last PK_AVG."""
    t1 = T_PK - PK_AVG
    ctl = f"""Xpk ip in qp qn pk vbn vdd 0 sqc_pkdet
.control
save v(pk) v(xpk.s) v(xpk.sr) v(ip) v(in)
tran {4 * STEP:.3g} {T_PK:.4g} {t1 - T_SAVE:.4g} {STEP:.3g}
meas tran pk_avg avg v(pk) from={t1:.4g} to={T_PK:.4g}
let pkm = v(xpk.s)-v(xpk.sr)
meas tran pk_margin avg pkm from={t1:.4g} to={T_PK:.4g}
let vid = v(ip)-v(in)
meas tran pk_vmax max vid from={t1:.4g} to={T_PK:.4g}
meas tran pk_vmin min vid from={t1:.4g} to={T_PK:.4g}
let pk_swing = (pk_vmax-pk_vmin)/2
print pk_avg pk_margin pk_swing
.endc"""
    val, _ = _run(d, f"pk_a{code:02d}", ctl, cells=PK_CELLS, BAND=8, VC=vc, AMP=code)
    for k in ("pk_avg", "pk_margin", "pk_swing"):
        if k not in val:
            raise RuntimeError(f"peak-detector read at code {code}: {k} not measured")
    # the logic samples pk as a level: above half the supply reads 1 (a level between, the
    # comparator toggling at its threshold, is printed with the reading)
    a = val["pk_avg"] / E.vdd()
    if 0.2 < a < 0.8:
        print(f"# peak-detector read at code {code}: pk at {a:.2f} of vdd on average (at its threshold)", file=sys.stderr)
    return int(a > 0.5), val["pk_margin"], val["pk_swing"]


def pushing(d, band, vc, f_lo=None):
    """df/dVDD (Hz/V) at band, vc: the whole supply (qvco, bias cell, codes) at VDD +- DVDD;
    f_lo: a frequency below the band's at vc (osc_freqs)."""
    f = []
    for sgn in (-1, 1):
        fr, _ = osc_freqs(d, band, [vc], tag=f"push_b{band:02d}_{'m' if sgn < 0 else 'p'}", f_lo=f_lo,
                          VSUP=E.vdd() + sgn * DVDD)
        f.append(fr[0])
    if f[0] == f[1]:
        raise RuntimeError(f"pushing at band {band}: the supply step did not reach the circuit")
    return (f[1] - f[0]) / (2 * DVDD)


def drift(d, band, vc, f_lo=None):
    """df/dT (Hz/K) at band, vc: the corner's temperature -+ DT_DRIFT, kept inside the
    specification's -40..125 C (at ss 85 and 125 C, at ff -40 and 0 C); f_lo: a frequency below
    the band's at vc at both temperatures (osc_freqs)."""
    tstop = t_stop(f_lo, T_TABLE, NCYC_TABLE) if f_lo else t_end_floor(T_TABLE, NCYC_TABLE)
    temps = (max(E.temp() - DT_DRIFT, T_MIN), min(E.temp() + DT_DRIFT, T_MAX))
    ctl = [".control"]
    for k, tc in enumerate(temps):
        ctl += ["reset", f"set temp = {tc:g}", f"option temp = {tc:g}", SAVE_TANKS, _tran(tstop, T_TABLE - T_SAVE),
                Q.freq_meas(f"t{k}", T_TABLE, NCYC_TABLE)]
    ctl.append(".endc")
    val, _ = _run(d, f"drift_b{band:02d}", "\n".join(ctl), BAND=band, VC=vc)
    if "f_t0" not in val or "f_t1" not in val or val["f_t0"] == val["f_t1"]:
        raise RuntimeError("drift run: frequency at the two temperatures not measured")
    return (val["f_t1"] - val["f_t0"]) / (temps[1] - temps[0])


def sense(d, band, vc, sense_):
    tstop = 20e-9
    ctl = f".control\n{_tran(tstop)}\n{Q.freq_meas('s', tstop - 6e-9, 16)}\n.endc"
    return _run(d, f"sense_b{band:02d}_{sense_}", ctl, BAND=band, VC=vc, KQ=1 if sense_ == "lag" else -1)[0]


def trim(d, vc, code):
    """Q's phase behind I at trim `code`, band 8: mean of four 8-cycle windows at 12-24 ns."""
    m = "\n".join(Q.freq_meas(f"w{k}", t, 8) for k, t in enumerate((12e-9, 15e-9, 18e-9, 21e-9)))
    ctl = f".control\n{_tran(24.5e-9)}\n{m}\nlet ph_trim = (ph_w0+ph_w1+ph_w2+ph_w3)/4\nprint ph_trim\n.endc"
    return _run(d, f"trim{code:02d}", ctl, BAND=8, VC=vc, TRIM=code)[0]


T_PH = (12e-9, 15e-9, 18e-9, 21e-9)   # the phase runs' four 8-cycle windows
PH_END = 24.5e-9                       # their end where the band's frequency is not known


def phase_run(d, vc, tag, trim=Q.TRIM_MID, mm=0.0, cm=0.0, f_lo=None, detail=False):
    """Q's phase behind I at band 8 from the 'lag' kick, mean of four 8-cycle windows at 12-24 ns;
    mm: a deterministic tank difference, +mm/2 of the main tank's C `cm` across I, -mm/2 across Q.
    f_lo: a frequency below the run's (t_stop of the last window; else PH_END). detail: also
    the band-8 detail figures (DETAIL) from the same run. Returns the run's values, ph_avg the
    phase."""
    m = "\n".join(Q.freq_meas(f"w{k}", t, 8) for k, t in enumerate(T_PH))
    cs = (f"Cmm_i ip in {0.5 * mm * cm:.5g}  ; +{50 * mm:g} % of the tank's C on I\n"
          f"Cmm_q qp qn {-0.5 * mm * cm:.5g}  ; -{50 * mm:g} % on Q\n") if mm else ""
    tstop = t_stop(f_lo, T_PH[-1], 8) if f_lo else PH_END
    t0 = (T_START if detail else T_PH[0]) - T_SAVE
    sv = SAVE_TANKS + (SAVE_DETAIL if detail else "")
    det = DETAIL.replace("{vdd}", f"{E.vdd()}") + "\n" if detail else ""
    ctl = (f"{cs}.control\n{sv}\n{_tran(tstop, t0)}\n{m}\nlet ph_avg = (ph_w0+ph_w1+ph_w2+ph_w3)/4\nprint ph_avg\n"
           f"{det}.endc")
    val = _run(d, tag, ctl, BAND=8, VC=vc, TRIM=trim)[0]
    if "ph_avg" not in val:
        raise RuntimeError(f"phase run {tag}: no phase")
    return val


def phase(d, vc, tag, trim=Q.TRIM_MID, mm=0.0, cm=0.0, f_lo=None):
    """Q's phase behind I (deg), as phase_run reads it."""
    return phase_run(d, vc, tag, trim, mm, cm, f_lo)["ph_avg"]


def bare(d, vc):
    """Tank capacitances at the operating point (coils opened): main (core I) at 4 GHz, n and p
    tails at 8 GHz; differential values."""
    s = E.subdir(d, "bare")
    E.write_includes(s, CELLS)
    (s / "bench_cells.spice").write_text(Q.open_coils((s / "bench_cells.spice").read_text()))
    ctl = """Ia in ip dc 0 ac 1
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
.endc"""
    return E.values(E.run_deck(s, "osc", extra=profiled(ctl), VSUP=E.vdd(), BAND=8, TAIL=Q.tail_map()[8], VC=vc, IKICK=0,
                                 AMP=Q.amp_code()))


# The trim's codes and its tank capacitance by drive (osc_trim.sp; rows trim_reach and
# trim_monotonic). The full code is {coarse c3..c0, fine t5..t0}; the untrimmed (reset) code is
# {8, 32}. Both segments add C to core I's tank and take it from core Q's as their code rises, so
# D = C_I - C_Q rises with either code and S = C_I + C_Q holds.
TRIM_UNTRIMMED = (Q.COARSE_MID, Q.TRIM_MID)
TRIM_ENDS = ((0, 0), (15, 63))
TRIM_PTS = 48           # time points a drive period (the step T/48: Q's quarter-period delay is 12 of them)
TRIM_SETTLE_CYC = 1     # the drive's ramp: the period read is the second


def trim_code_sets():
    """The codes the trim run reads, in two decks of about equal length: the fine code 0..63 at
    the coarse code 8, the coarse code 0..15 at the fine code 32 and the two ends, 81 codes; the
    second deck reads the untrimmed code again (a check that a code's reading does not depend on
    the code before it)."""
    codes = [(Q.COARSE_MID, f) for f in range(64)]
    codes += [(c, Q.TRIM_MID) for c in range(16) if c != Q.COARSE_MID] + list(TRIM_ENDS)
    half = (len(codes) + 1) // 2
    assert TRIM_UNTRIMMED in codes[:half]
    return codes[:half], codes[half:] + [TRIM_UNTRIMMED]


def trim_c(d, tag, codes, vc, cm, ad, f0):
    """{(coarse, fine): (C_I, C_Q)} in F: each tank's large-signal differential capacitance at
    each code (osc_trim.sp), the tanks driven at differential peak ad, common mode cm and
    frequency f0, every code from its own operating point (alter of the code sources, then tran)."""
    s = E.subdir(d, tag)
    E.write_includes(s, CELLS)
    (s / "bench_cells.spice").write_text(Q.open_coils((s / "bench_cells.spice").read_text()))
    v = E.vdd()
    cm, ad, f0 = float(f"{cm:.5f}"), float(f"{ad:.5f}"), float(f"{f0:.8g}")   # as the deck writes them
    T = 1.0 / f0
    h = T / TRIM_PTS
    t1 = TRIM_SETTLE_CYC * T                     # I's period read: [t1, t1 + T]; Q's a quarter later
    t_end = off_grid(t1 + 1.25 * T + 2 * h)      # off the run's own time grid (osc.off_grid)
    ctl = [".control", "save i(bip) i(bin) i(bqp) i(bqn)"]
    for k, (c, f) in enumerate(codes):
        ctl += [f"alter vc{b} dc={v * ((c >> b) & 1)}" for b in range(4)]
        ctl += [f"alter vt{b} dc={v * ((f >> b) & 1)}" for b in range(6)]
        # the current into a tank's p node less that into its n node, halved: -i(B) is what a
        # source gives the circuit; written whole (ngspice's meas keeps 7 digits: 2e-4 fF)
        ctl += [f"tran {h:.6g} {t_end:.6g} 0 {h:.6g}",
                "let ii = (i(bin)-i(bip))/2", "let iq = (i(bqn)-i(bqp))/2", f"wrdata trim_{k:02d}.txt ii iq"]
    ctl += [".endc"]
    E.run_deck(s, "osc_trim", extra=profiled("\n".join(ctl)), VSUP=v, BAND=8, TAIL=Q.tail_map()[8],
               AMP=Q.amp_code(), VC=f"{vc:.4f}", CM=f"{cm:.5f}", AD=f"{ad:.5f}", F0=f"{f0:.8g}",
               IBIAS=E.unit_bias(d))
    out = {}
    for k, code in enumerate(codes):
        w = np.loadtxt(s / f"trim_{k:02d}.txt")
        # b1 = (2/T) integral of i cos(phase) over a period; C = b1 / (omega ad) = integral / (pi ad)
        ci = window_integral(w[:, 0], w[:, 1] * np.cos(2 * np.pi * f0 * w[:, 0]), t1, t1 + T)
        cq = window_integral(w[:, 2], w[:, 3] * np.cos(2 * np.pi * (f0 * w[:, 2] - 0.25)), t1 + 0.25 * T, t1 + 1.25 * T)
        out[code] = (ci / (math.pi * ad), cq / (math.pi * ad))
    return out


def window_integral(t, y, a, b):
    """The trapezoid integral of samples y(t) from a to b, its ends interpolated."""
    keep = (t > a) & (t < b)
    tt = np.concatenate(([a], t[keep], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[keep], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def trim_step_q(s, nom):
    """A step's figure for trim_monotonic: its size over the segment's nominal step (the span over
    the code, the architecture's sign: I's C up) when of that sign; a step of the wrong sign, or
    none, counts 3 + its size over the nominal: past the row's limit of 2 whatever its size."""
    r = s / abs(nom)
    return r if r > 0 else 3.0 + abs(r)


def trim_figures(cc, c_m, f0, band_step_hz):
    """The trim's figures from trim_c's readings cc (both decks), the main tank's C c_m (the bare
    run's, as iq_deg_per_pct reads it) and the band step near band 8 (Hz; None: no figure)."""
    D = {k: a - b for k, (a, b) in cc.items()}
    S = {k: a + b for k, (a, b) in cc.items()}
    d0, s0 = D[TRIM_UNTRIMMED], S[TRIM_UNTRIMMED]
    fine = np.array([D[(Q.COARSE_MID, f)] for f in range(64)])
    coarse = np.array([D[(c, Q.TRIM_MID)] for c in range(16)])
    n_f, n_c = (fine[-1] - fine[0]) / 63, (coarse[-1] - coarse[0]) / 15
    if n_f == 0 or n_c == 0:
        raise RuntimeError("trim: a segment spans no capacitance")
    q = [trim_step_q(x, n_f) for x in np.diff(fine)] + [trim_step_q(x, n_c) for x in np.diff(coarse)]
    r = [x / abs(n_f) for x in np.diff(fine)] + [x / abs(n_c) for x in np.diff(coarse)]
    out = {"trim_reach_lo_pct": (d0 - D[TRIM_ENDS[0]]) / c_m * 100,
           "trim_reach_hi_pct": (D[TRIM_ENDS[1]] - d0) / c_m * 100}
    out["trim_reach_pct"] = min(out["trim_reach_lo_pct"], out["trim_reach_hi_pct"])
    out["trim_monotonic"] = max(q)
    out["trim_step_ratio_min"] = min(r)
    out["trim_wrong_sign_steps"] = sum(1 for x in r if x <= 0)
    out["trim_fine_step_pct"] = n_f / c_m * 100
    out["trim_fine_span_pct"] = 63 * n_f / c_m * 100
    out["trim_coarse_step_pct"] = n_c / c_m * 100
    out["trim_h_fine_codes"] = n_c / (2 * n_f)
    out["trim_d_untrimmed_ff"] = d0 * 1e15
    out["trim_ci_untrimmed_ff"] = cc[TRIM_UNTRIMMED][0] * 1e15
    dev = max(abs(x - s0) for x in S.values())
    out["trim_sum_dev_ff"] = dev * 1e15
    if band_step_hz:
        # both tanks' C up by dev/2 each moves f_o by f_o dev / (4 C_m)
        out["trim_sum_dev_band_steps"] = f0 * dev / (4 * c_m) / band_step_hz
    return out


def coil_l(inst):
    """Inductance of a coil instance of the parent (spice/sqc_qvco.spice), in H."""
    m = re.search(rf"^{inst}\s.*\bl=([0-9.]+)n", (Q.ROOT / "spice" / "sqc_qvco.spice").read_text(), re.M)
    if not m:
        E.fail(f"coil {inst} not found in sqc_qvco")
    return float(m.group(1)) * 1e-9


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--window", nargs=2, type=float, metavar=("LO", "HI"))
    ap.add_argument("--bands", default="0-15", help="development: a subset, e.g. 0,8,15")
    ap.add_argument("--amp-search", action="store_true",
                    help="by hand: the largest amplitude code whose stress (band 0, the window's ends) keeps "
                         "qvco_lib.STRESS_TARGET with the DAC saturated, by bisection; prints it for "
                         "qvco_lib.AMP_CODE and stops")
    ap.add_argument("--pk-search", action="store_true",
                    help="by hand: the amplitude step on transistors, the logic's binary search (sqc_amp_cal) "
                         "over sqc_pkdet's readings on the tanks; prints the code it reaches and stops")
    ap.add_argument("--pk-sweep", action="store_true",
                    help="by hand: sqc_pkdet's reading, its margin and the tank's differential peak at codes "
                         "0, 4, ..., 28 and 31 (for the logic's plant tables, tests/cases/plant_*.toml); stops")
    ap.add_argument("--review", action="store_true",
                    help="also the start-sense runs from the kicks and the trim at codes 0, 32, 63 "
                         "(design figures with no row: by hand, make review)")
    args = ap.parse_args()
    t0 = time.time()
    d = E.run_dir("osc")
    v = E.vdd()
    (lo, hi), wins, src = window(d, args)
    if not (0 < lo < hi < v) or hi - lo < 3 * DV:
        E.fail(f"window {lo}-{hi} V is not usable")
    pts = vc_points(lo, hi)
    mid = 0.5 * (lo + hi)
    if args.amp_search:
        a, b = 0, 32          # a: largest code known to hold; b: smallest known not to
        while b - a > 1:
            c = (a + b) // 2
            r2 = Q.run_parallel([lambda x=x: stress(d, 0, x, c) for x in (lo, hi)], 2)
            w, cs = max(r[0][0] for r in r2), min(r[1] for r in r2)
            print(f"# amplitude code {c} ({24 + 2 * c} units): stress {w:.4f} V, DAC margin {cs:.4f} V", file=sys.stderr)
            a, b = (c, b) if w <= Q.STRESS_TARGET and cs >= 0 else (a, c)
        print(f"amp_search_code = {a}")
        return
    if args.pk_sweep:
        codes = list(range(0, 32, 4)) + [31]
        rs = Q.run_parallel([lambda c=c: pk_read(d, c, mid) for c in codes], Q.max_workers(4))
        for c, (pk, m, sw) in zip(codes, rs):
            print(f"pk_sweep_a{c:02d} = {sw:.4f}  # pk {pk}, margin {m * 1e3:.1f} mV")
        return
    if args.pk_search:
        kept = 0
        for bit in (16, 8, 4, 2, 1):
            c = kept | bit
            pk, m, sw = pk_read(d, c, mid)
            print(f"# amplitude code {c} ({24 + 2 * c} units): pk {pk}, margin {m * 1e3:.1f} mV, "
                  f"differential peak {sw:.3f} V", file=sys.stderr)
            if pk == 0:
                kept = c
        if kept == 0:
            pk, m, sw = pk_read(d, 0, mid)
            print(f"# amplitude code 0: pk {pk}, margin {m * 1e3:.1f} mV, differential peak {sw:.3f} V", file=sys.stderr)
        print(f"pk_search_code = {kept}")
        return
    if "-" in args.bands:
        a, b = args.bands.split("-")
        bands = list(range(int(a), int(b) + 1))
    else:
        bands = [int(x) for x in args.bands.split(",")]

    # the stress bands' runs also read the device stress at the window's ends (points 0 and 5:
    # lo and hi), as stress() would in runs of their own
    st_read = {}

    def run_band(b):
        f, ph, st = _freqs_run(d, b, pts, t0=T_TABLE, ncyc=NCYC_TABLE, stress_at=(0, len(pts) - 1) if b in STRESS_BANDS else ())
        for vc, p in zip(pts, ph):
            if p is None or abs((p % 180) - 90) > 20:
                raise RuntimeError(f"band {b}, vc {vc:.3f}: not in quadrature (Q at {p} deg)")
        st_read.update({(b, "lo" if i == 0 else "hi"): r for i, r in st.items()})
        return f

    # Jobs that need the band table wait for the bands' jobs (submitted before them, so every
    # one of those has a worker before any job waits): pushing, drift and the phase runs end at
    # t_stop of a frequency below theirs, the band's at the window's low end (f_lo), and df/dT
    # is read at the band the search picks (mid-window frequency nearest 4.0 GHz) in this run's
    # own band table.
    band_futs = {}

    def f_lo(b):
        return band_futs[b].result()[0] if b in band_futs else None

    def drift_at_search_band():
        fm = {b: 0.5 * (f.result()[2] + f.result()[3]) for b, f in band_futs.items()}
        b = min(fm, key=lambda x: abs(fm[x] - F_TARGET))
        return b, drift(d, b, mid, f_lo(b))

    amp = Q.amp_code()
    # the amplitude code is the one the logic's step reaches (sqc_amp_cal): sqc_pkdet on the tanks
    # reads 0 at the code and 1 at the next code up (unless the code is the top one); the stress
    # and the DAC's saturation at the code are judged by their own rows
    nxt = [amp, amp + 1] if amp < 31 else [amp]
    # first the jobs that wait for nothing, the longest (the detector's 80 ns reads) first
    jobs = [lambda c=c: pk_read(d, c, mid) for c in nxt]
    jobs += [lambda: bare(d, mid)]
    starts = [(b, s) for b in (0, 8, 15) for s in ("lag", "lead")] if args.review else []
    jobs += [lambda b=b, s=s: sense(d, b, mid, s) for b, s in starts]
    jobs += [lambda t=t: trim(d, mid, t) for t in (TRIM_CODES if args.review else ())]
    # then the band table's users: pushing, drift, and the I/Q coupling: Q's phase at band 8 with
    # and without a 1 % tank difference (+0.5 % I, -0.5 % Q; the tank's C from the bare run),
    # with the band-8 detail read in the run without it, and the trim step near the flip (codes
    # 31 and 33)
    jobs += [lambda b=b: pushing(d, b, mid, f_lo(b)) for b in (0, 8, 15)]
    jobs += [drift_at_search_band]
    k_mid = len(jobs)       # the phase run at the untrimmed code, whose detail the trim runs read
    jobs += [lambda: phase_run(d, mid, "ph_mid", f_lo=f_lo(8), detail=True),
             lambda: phase_run(d, mid, "ph_mm", mm=2 * MM_PCT / 100, cm=futs[len(nxt)].result()["cm_diff"], f_lo=f_lo(8))]
    jobs += [lambda t=t: phase_run(d, mid, f"ph_t{t:02d}", trim=t, f_lo=f_lo(8)) for t in TRIM_FLIP]

    # the trim's tank C at every code it reads, the tanks driven at the oscillator's own swing,
    # common mode and frequency at the untrimmed code (the band-8 detail of ph_mid): two decks
    def trim_job(tag, codes):
        det_ = futs[k_mid].result()
        return trim_c(d, tag, codes, mid, det_["tank_cm"], det_["swing_pk"], det_["f_d"])
    jobs += [lambda i=i, c=c: trim_job(f"trim_c{i}", c) for i, c in enumerate(trim_code_sets())]
    futs = []
    try:
        with ThreadPoolExecutor(max_workers=Q.max_workers(4)) as ex:
            band_futs.update({b: ex.submit(run_band, b) for b in bands})
            for j in jobs:     # one at a time: ph_mm reads the bare run's future from futs
                futs.append(ex.submit(j))
            fb = {b: f.result() for b, f in band_futs.items()}
            res = [f.result() for f in futs]
    except (RuntimeError, OSError, ValueError, KeyError) as e:
        E.fail(str(e))
    k = 0
    nx = res[k:k + len(nxt)]
    k += len(nxt)
    bar = res[k]
    k += 1
    try:  # a stress band left out of the table (--bands, development): its reads in runs of their own
        for b, x in [(b, x) for b in STRESS_BANDS for x in ("lo", "hi") if (b, x) not in st_read]:
            st_read[(b, x)] = stress(d, b, lo if x == "lo" else hi)
    except (RuntimeError, OSError, ValueError, KeyError) as e:
        E.fail(str(e))
    st = [st_read[(b, x)] for b in STRESS_BANDS for x in ("lo", "hi")]
    sens = dict(zip(starts, res[k:k + len(starts)]))
    k += len(starts)
    trims = dict(zip(TRIM_CODES if args.review else (), res[k:k + len(TRIM_CODES if args.review else ())]))
    k += len(trims)
    push = dict(zip((0, 8, 15), res[k:k + 3]))
    k += 3
    drift_band, kt = res[k]
    k += 1
    det, phmm_v, pt0_v, pt1_v = res[k:k + 4]
    k += 4
    ph0, phmm, pt0, pt1 = (v["ph_avg"] for v in (det, phmm_v, pt0_v, pt1_v))
    trim_a, trim_b = res[k:k + 2]
    k += 2

    out = {"window_lo_v": lo, "window_hi_v": hi, "window_source": src}
    for c, (a, b) in wins.items():
        out[f"window_c{c}_lo_v"], out[f"window_c{c}_hi_v"] = a, b
    if wins:
        out["window_narrowest_code"] = min(wins, key=lambda c: wins[c][1] - wins[c][0])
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
        kv = [(f[1] - f[0]) / DV, (f[3] - f[2]) / DV, (f[5] - f[4]) / DV]
        out[f"kvco_b{b:02d}_lo_mhz_v"] = kv[0] / 1e6
        out[f"kvco_b{b:02d}_mid_mhz_v"] = kv[1] / 1e6
        out[f"kvco_b{b:02d}_hi_mhz_v"] = kv[2] / 1e6
        out[f"kvco_b{b:02d}_spread"] = (max(kv) - min(kv)) / (max(kv) + min(kv))
        out[f"fine_b{b:02d}_mhz"] = (f[5] - f[0]) / 1e6
    steps = {}
    for b in bands:
        if b + 1 in fb:
            steps[b] = 0.5 * (fb[b][2] + fb[b][3]) - 0.5 * (fb[b + 1][2] + fb[b + 1][3])
            out[f"step_b{b:02d}_mhz"] = steps[b] / 1e6
    ratios = []
    for b in bands:
        s = [abs(steps[x]) for x in (b - 1, b) if x in steps]
        if s:
            ratios.append((fb[b][5] - fb[b][0]) / max(s))
    if ratios:
        out["fine_over_step_min"] = min(ratios)
    out["kvco_spread_max"] = max(out[f"kvco_b{b:02d}_spread"] for b in bands)

    # band 8 in detail; bare resonances
    for key in ("f_d", "f_tail", "tank_cm", "swing_pk", "p_mw", "ph_d"):
        if key not in det:
            E.fail(f"detail run: missing {key}")
    out["fo_ghz"] = det["f_d"] / 1e9
    out["ftail_ghz"] = det["f_tail"] / 1e9
    out["tank_cm_v"] = det["tank_cm"]
    out["swing_diff_pk_v"] = det["swing_pk"]
    out["p_qvco_mw"] = det["p_mw"]
    for key in ("cm_diff", "ctn_diff", "ctp_diff"):
        if key not in bar:
            E.fail(f"bare resonance run: missing {key}")
    lm, ltn, ltp = coil_l("Xli"), coil_l("Xltn"), coil_l("Xltp")
    out["cm_diff_ff"] = bar["cm_diff"] * 1e15
    out["ctn_diff_ff"] = bar["ctn_diff"] * 1e15
    out["ctp_diff_ff"] = bar["ctp_diff"] * 1e15
    out["fbare_main_ghz"] = 1 / (2 * math.pi * math.sqrt(lm * bar["cm_diff"])) / 1e9
    out["fbare_tailn_ghz"] = 1 / (2 * math.pi * math.sqrt(ltn * bar["ctn_diff"])) / 1e9
    out["fbare_tailp_ghz"] = 1 / (2 * math.pi * math.sqrt(ltp * bar["ctp_diff"])) / 1e9
    out["fo_over_fbare"] = out["fo_ghz"] / out["fbare_main_ghz"]

    # device stress and the current source's headroom (bands 0 and 15, window ends)
    worst = max(st, key=lambda r: r[0][0])
    for (b, x), r in zip([(b, x) for b in STRESS_BANDS for x in ("lo", "hi")], st):
        out[f"stress_b{b:02d}_{x}_v"] = r[0][0]
        out[f"cs_margin_b{b:02d}_{x}_v"] = r[1]
    out["stress_v"] = worst[0][0]
    print(f"# stress_v: {worst[0][1]} between {worst[0][2]}", file=sys.stderr)
    fw = max((r[4] for r in st), key=lambda r: r[0])
    out["stress_fwd_v"] = fw[0]
    print(f"# stress_fwd_v: {fw[1]} between {fw[2]} (body forward of source or drain)", file=sys.stderr)
    # the amplitude code and the peak detector's readings at it and at the next code up (the
    # code is the one the logic's step reaches: pk 0 at the code, 1 above it)
    out["amp_code"] = amp
    out["amp_units"] = 24 + 2 * amp
    out["stress_target_v"] = Q.STRESS_TARGET
    out["amp_pk"], out["amp_pk_margin_mv"], out["amp_pk_swing_v"] = nx[0][0], nx[0][1] * 1e3, nx[0][2]
    if len(nx) > 1:
        out["amp_next_pk"], out["amp_next_pk_margin_mv"], out["amp_next_pk_swing_v"] = nx[1][0], nx[1][1] * 1e3, nx[1][2]
    out["amp_is_largest"] = int(nx[0][0] == 0 and (len(nx) == 1 or nx[1][0] == 1))
    # I/Q error per 1 % of main-tank C difference, and the trim step near the flip
    out["iq_ph_mid_deg"] = ph0
    out["iq_ph_mm_deg"] = phmm
    out["iq_deg_per_pct"] = abs(phmm - ph0) / (2 * MM_PCT)
    out["trim_step_flip_deg"] = abs(pt1 - pt0) / (TRIM_FLIP[1] - TRIM_FLIP[0])
    # the trim's reach, steps and sum (osc_trim.sp): the untrimmed code read in both decks must
    # agree (a reading that depends on the code before it would differ)
    rep = (trim_a[TRIM_UNTRIMMED][0] - trim_a[TRIM_UNTRIMMED][1]) - (trim_b[TRIM_UNTRIMMED][0] - trim_b[TRIM_UNTRIMMED][1])
    cc = {**trim_a, **trim_b}
    bsteps = [abs(steps[b]) for b in (7, 8) if b in steps]
    try:
        tf = trim_figures(cc, bar["cm_diff"], det["f_d"], min(bsteps) if len(bsteps) == 2 else None)
    except RuntimeError as e:
        E.fail(str(e))
    if abs(rep) > 0.01 * abs(tf["trim_fine_step_pct"]) * bar["cm_diff"] / 100:
        E.fail(f"trim: the untrimmed code read {rep * 1e15:.4g} fF apart in the two decks (over 1 % of a fine step)")
    out.update(tf)
    out["trim_repeat_ff"] = rep * 1e15
    out["trim_reach_deg"] = tf["trim_reach_pct"] * out["iq_deg_per_pct"]
    out["trim_drive_cm_v"], out["trim_drive_ad_v"] = det["tank_cm"], det["swing_pk"]
    with open(d / "trim_c.txt", "w") as fh:
        fh.write("# coarse fine C_I_fF C_Q_fF D_fF S_fF (osc_trim.sp, band 8, mid-window)\n")
        for (c, f), (a, b) in sorted(cc.items()):
            fh.write(f"{c} {f} {a * 1e15:.5f} {b * 1e15:.5f} {(a - b) * 1e15:.5f} {(a + b) * 1e15:.5f}\n")
    # devices with a rating of their own (qvco_lib.RATED): their worst voltage and the smallest
    # margin to their rating
    hv = [(v, m) for r in st for m, v in r[3].items()]
    if hv:
        v, m = max(hv, key=lambda x: x[0][0] - Q.RATED[x[1]])
        out["stress_hv_v"] = max(x[0][0] for x in hv)
        out["stress_hv_margin_v"] = min(Q.RATED[m2] - x[0] for x, m2 in hv)
        print(f"# stress_hv_v: {v[1]} between {v[2]} (rated {Q.RATED[m]} V)", file=sys.stderr)
    out["cs_margin_v"] = min(r[1] for r in st)
    out["cs_vdsat_v"] = st[0][2]["cs_vdsat"]

    # supply pushing and the spur from the stated ripple (narrow-band FM, beta/2 a sideband)
    for b, kp in push.items():
        out[f"pushing_b{b:02d}_mhz_v"] = kp / 1e6
    kmax = max(abs(x) for x in push.values())
    out["pushing_mhz_v"] = kmax / 1e6
    beta = kmax * RIPPLE_V / F_RIPPLE
    out["supply_spur_dbc"] = 20 * math.log10(beta / 2)

    # drift after calibration (review R2): the band search (vc forced to mid-window) picks the band
    # whose mid-window frequency is nearest 4.0 GHz, and leaves up to half that band's larger
    # neighbouring step plus one count between the two; +-40 C then moves the band by
    # DT_DRIFT |df/dT|. For every band the search can pick for 4.0 GHz, the fine range on either
    # side of its mid-window frequency must still reach: the smallest margin over those bands.
    out["drift_band"] = drift_band
    out["drift_mhz_per_c"] = kt / 1e6
    if len(bands) == 16:
        marg, need_max = [], 0.0
        for b in bands:
            st = max(abs(steps[x]) for x in (b - 1, b) if x in steps)
            fm = float(np.interp(mid, pts, fb[b]))
            if abs(fm - F_TARGET) > 0.5 * st + COUNT_HZ:
                continue  # the search never picks this band for 4.0 GHz
            need = 0.5 * st + COUNT_HZ + DT_DRIFT * abs(kt)
            need_max = max(need_max, need)
            marg.append(min(fb[b][5] - fm, fm - fb[b][0]) - need)
            out[f"drift_margin_b{b:02d}_mhz"] = marg[-1] / 1e6
        if not marg:
            E.fail("no band reaches 4.0 GHz at mid-window: no drift figure")
        out["drift_need_mhz"] = need_max / 1e6
        out["drift_margin_mhz"] = min(marg) / 1e6

    for (b, name), s in sens.items():
        if "ph_s" not in s:
            E.fail(f"sense run {name}, band {b}: no phase")
        out[f"sense_b{b:02d}_{name}_deg"] = s["ph_s"] % 360
    for t, val in trims.items():
        if "ph_trim" not in val:
            E.fail(f"trim run {t}: no phase")
        out[f"trim_ph_t{t:02d}_deg"] = val["ph_trim"]
    if trims:
        out["trim_step_deg"] = (trims[63]["ph_trim"] - trims[0]["ph_trim"]) / 63
        out["trim_range_lo_deg"] = trims[0]["ph_trim"] - trims[32]["ph_trim"]
        out["trim_range_hi_deg"] = trims[63]["ph_trim"] - trims[32]["ph_trim"]
    out["cpu_s"] = time.process_time() + _child_cpu()
    out["wall_s"] = time.time() - t0
    for key, x in out.items():
        print(f"{key} = {x:.6g}")


def _child_cpu():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


if __name__ == "__main__":
    main()
