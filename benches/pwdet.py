#!/usr/bin/env python3
"""pwdet: the lock detector's window on transistors (sqc_pwdet beside sqc_pfd), at one corner
($SIGNOFF_CORNER or $SQC_CORNER).

Every copy in a deck is the PFD with the pump as its load (sqc_cp, on, its output held at the
force point 0.472 VDD) and sqc_pwdet on the PFD's up and dn, on its own supply source. ref and
fb enter as the field has them: an ideal 125 MHz pulse (50 ps edges) through 50 Ohm into a
transistor inverter, one a copy. vbn is the bias stand-in (sqc_env.bias_standin: the corner's
unit current, measured on sqc_bgr and sqc_bias, into the unit nfet) with sqc_bias's own
capacitance on vbn. A copy's fb edge comes `offset` after ref's (offset < 0: fb early), or fb
runs off frequency. wtog is read half a period after each reference edge; the first edge of
every run only settles the PFD from its operating point and is never counted.

  1. lock_window_late_ps, lock_window_early_ps: the smallest static offset (fb late, fb early)
     whose pulses toggle wtog on every counted cycle (three cycles a run, two counted), by
     bisection between 0 and 300 ps in 9 steps (0.6 ps), both sides in one deck a step;
     lock_window_ps: the smaller. A side with no toggle at 300 ps, or one at 0 ps, is an error.
  2. Over 16 counted cycles: each side's window times 0.7 (narrow_toggles: toggles, both sides
     summed) and times 1.3 (wide_misses: cycles without a toggle), a 30 ps static offset each
     side (static30_toggles), and offset 0 (the cell's power in lock).
  3. Design review R6: fb 0.3 % and 0.05 % slow and fast (the phase slides ~24 and ~4 ps a
     cycle from aligned edges): first_toggle_0p3_cycle and first_toggle_0p05_cycle (the later
     of the two signs; the count a run is what the slide needs to reach 1.3 windows, plus 3,
     at most 128), with the offset the edges had then (first_toggle_*_offset_ps).
  power_uw: the cell's supply power over 16 cycles at 1.3 windows (a toggle every cycle, its
  worst), power_lock_uw at offset 0, static_ua its current between pulses; cpu_s.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as env  # noqa: E402

CELLS = ["sqc_pfd", "sqc_cp", "sqc_pwdet", "sqc_bgr", "sqc_bias"]
T = 8e-9                # the reference period (125 MHz)
T0 = 2e-9               # the first reference edge (at the source)
TEDGE = 50e-12          # the sources' edges
MAXSTEP = 20e-12        # 400 steps a reference period at most (10 ps: the same windows within 0.5 ps at tt; 40 ps moved one 4.6 ps)
BISECT_HI = 300e-12     # the search's upper end
BISECT_STEPS = 9        # 300 ps / 2^9 = 0.6 ps
NCOUNT = 16             # counted cycles of the static runs
R6_CASES = {"0p3": 0.003, "0p05": 0.0005}
R6_MAX = 128            # the logic's LOCKED count: a toggle must come before it


def deck(copies, ncyc, name):
    """A deck of copies (fb_delay, fb_period) over ncyc reference cycles (the first settles)."""
    vdd = env.vdd()
    d = RUN
    lines = [f"* pwdet bench: {name}, corner {env.corner()}",
             f".include {env.header(d)}", f".include {env.netlist(d, CELLS)}",
             ".options method=trap",
             f"Vdd vdd 0 {vdd}",
             env.bias_standin(),
             "Cvbn vbn 0 4p ; sqc_bias's own on vbn: 1 pF of MIM and ~3 pF of estimated load",
             f"Vvc vc 0 {0.472 * vdd:.4f} ; the pump's output held at the force point",
             ".subckt edge in out vdd vss",
             "XN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; a transistor inverter: real edges",
             "XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15",
             ".ends edge",
             f"Vsr sr 0 pulse({vdd} 0 {T0} {TEDGE} {TEDGE} {T / 2 - TEDGE} {T})"]
    for k, (delay, per) in enumerate(copies):
        lines += [f"Rr{k} sr sr{k} 50", f"Xer{k} sr{k} ref{k} vdd 0 edge",
                  f"Vsf{k} sf{k} 0 pulse({vdd} 0 {delay:.6g} {TEDGE} {TEDGE} {per / 2 - TEDGE:.6g} {per:.8g})",
                  f"Rf{k} sf{k} sff{k} 50", f"Xef{k} sff{k} fb{k} vdd 0 edge",
                  f"Xp{k} ref{k} fb{k} up{k} upb{k} dn{k} dnb{k} vdd 0 sqc_pfd",
                  f"Xc{k} up{k} upb{k} dn{k} dnb{k} vc vdd vdd 0 0 vdd 0 sqc_cp",
                  f"Vw{k} vdd vw{k} 0 ; the cell's own supply",
                  f"Xw{k} up{k} dn{k} w{k} vbn vw{k} 0 sqc_pwdet"]
    tstop = T0 + ncyc * T
    meas = []
    for k in range(len(copies)):
        meas += [f"meas tran iw{k} avg i(vw{k}) from={T0 + T} to={tstop}",
                 f"meas tran iq{k} avg i(vw{k}) from={tstop - T / 2} to={tstop - 0.5e-9}"]
    lines += [".save " + " ".join(f"v(w{k}) i(vw{k})" for k in range(len(copies))),
              f".tran 1p {tstop} 0 {MAXSTEP}", ".control", "run", *meas,
              "print " + " ".join(f"iw{k} iq{k}" for k in range(len(copies))),
              f"wrdata {name}.txt " + " ".join(f"v(w{k})" for k in range(len(copies))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(copies, ncyc, name):
    """Levels of wtog half a period after each reference edge (ncyc a copy), and the cell's
    mean and quiet supply currents (A) a copy."""
    log = env.ngspice(RUN, f"{name}.sp", deck(copies, ncyc, name), timeout=3600)
    v = env.values(log)
    raw = np.loadtxt(RUN / f"{name}.txt")
    t = raw[:, 0]
    vdd = env.vdd()
    out = []
    for k in range(len(copies)):
        if f"iw{k}" not in v or f"iq{k}" not in v:
            raise RuntimeError(f"{name}: copy {k}'s supply current not measured")
        w = raw[:, 2 * k + 1]
        lv = [bool(np.interp(T0 + T * (j + 0.5), t, w) > vdd / 2) for j in range(ncyc)]
        mid = [abs(np.interp(T0 + T * (j + 0.5), t, w) - vdd / 2) < 0.3 * vdd for j in range(ncyc)]
        if any(mid):
            raise RuntimeError(f"{name}: copy {k}: wtog neither high nor low half a period after an edge")
        out.append({"tog": [lv[j] != lv[j - 1] for j in range(1, ncyc)],
                    "iw": v[f"iw{k}"], "iq": v[f"iq{k}"]})
    return out


def static(offset):
    """(fb delay, fb period) of a static offset (fb late when offset > 0)."""
    return (T0 + offset, T)


def window():
    """The smallest offsets (late, early) that toggle wtog on both counted cycles (bisection)."""
    lo, hi = [0.0, 0.0], [BISECT_HI, BISECT_HI]
    ends = run([static(0.0), static(BISECT_HI), static(-BISECT_HI)], 3, "ends")
    if any(ends[0]["tog"]):
        raise RuntimeError("offset 0 toggles wtog")
    for s, c in ((0, ends[1]), (1, ends[2])):
        if not all(c["tog"]):
            raise RuntimeError(f"{('late', 'early')[s]}: {BISECT_HI * 1e12:.0f} ps does not toggle wtog every cycle")
    for i in range(BISECT_STEPS):
        mid = [(lo[s] + hi[s]) / 2 for s in (0, 1)]
        r = run([static(mid[0]), static(-mid[1])], 3, f"bisect{i}")
        for s in (0, 1):
            if all(r[s]["tog"]):
                hi[s] = mid[s]
            else:
                lo[s] = mid[s]
    return hi


def first_toggle(tog, slide):
    """(cycle, offset) of the first toggle: cycle 1 is the first counted reference edge."""
    for j, x in enumerate(tog):
        if x:
            return j + 1, (j + 1) * slide
    return None, None


def main():
    global RUN
    RUN = env.run_dir("pwdet")
    vdd = env.vdd()
    try:
        late, early = window()
        win = min(late, early)
        r = run([static(0.7 * late), static(-0.7 * early), static(1.3 * late), static(-1.3 * early),
                 static(30e-12), static(-30e-12), static(0.0)], NCOUNT + 1, "static")
        narrow = sum(sum(c["tog"]) for c in r[0:2])
        wide_miss = sum(NCOUNT - sum(c["tog"]) for c in r[2:4])
        s30 = sum(sum(c["tog"]) for c in r[4:6])
        p_wide = max(c["iw"] for c in r[2:4]) * vdd
        p_lock = r[6]["iw"] * vdd
        i_quiet = max(c["iq"] for c in r)
        # R6: fb slow (+) and fast (-) from aligned edges, one deck a rate, enough cycles for the
        # slide to reach 1.3 windows (at most the logic's count)
        first = {}
        for n, dlt in R6_CASES.items():
            slide = dlt * T
            ncyc = min(R6_MAX, math.ceil(1.3 * max(late, early) / slide) + 3)
            rr = run([(T0, T * (1 + dlt)), (T0, T * (1 - dlt))], ncyc + 1, f"r6_{n}")
            for sg, c in zip((1, -1), rr):
                cyc, off = first_toggle(c["tog"], slide)
                if cyc is None:
                    raise RuntimeError(f"R6: fb {sg * dlt * 100:+.2f} % never toggles wtog in {ncyc} cycles")
                if n not in first or cyc > first[n][0]:
                    first[n] = (cyc, off)
    except RuntimeError as e:
        env.fail(str(e))
    print(f"lock_window_late_ps = {late * 1e12:.1f}")
    print(f"lock_window_early_ps = {early * 1e12:.1f}")
    print(f"lock_window_ps = {win * 1e12:.1f}")
    print(f"narrow_toggles = {narrow}")
    print(f"wide_misses = {wide_miss}")
    print(f"static30_toggles = {s30}")
    for n in R6_CASES:
        print(f"first_toggle_{n}_cycle = {first[n][0]}")
        print(f"first_toggle_{n}_offset_ps = {first[n][1] * 1e12:.1f}")
    print(f"power_uw = {p_wide * 1e6:.2f}")
    print(f"power_lock_uw = {p_lock * 1e6:.2f}")
    print(f"static_ua = {i_quiet * 1e6:.4f}")
    print(f"cpu_s = {env.cpu_s():.1f}")


if __name__ == "__main__":
    main()
