#!/usr/bin/env python3
# ==========================================================================
# quad.py: quadrature from a balanced start, and its tail window
# ==========================================================================
import re
import sys
import time

import qvco_lib as Q
import sqc_env as E
from osc import STEP, T_SAVE, _child_cpu, profiled

# the oscillator with its bias, as the osc bench holds it less the peak detector, which no quad
# deck reads (the bench's cell list in signoff/sanquadclock.toml)
CELLS = Q.CELLS + ["sqc_bgr", "sqc_bias"]

BANDS = (0, 8, 12, 15)
S_LO, S_HI = 0.5, 2.0   # the tail coils' L times s: the search range of the tail window
BISECT = 3              # halvings of each edge's interval (in log s): 2^(1/8) resolution
EDGE_BANDS = {"lo": 0, "hi": 15}   # band 0 (highest 2 f_o) sets the low edge, band 15 the high one
TSTOP = 60e-9
SEED = 6
NOISE_A = 20e-6         # rms of each current step: ~20 mV on a tank, against ~0.7 V in steady state
NOISE_DT = 25e-12
NOISE_T = 3e-9
NOISE_SHARE = 0.1
LIMIT = 5.0             # the row's limit (deg), also the edge of the tail window
# The windows' required points (the sign-off run checks them; --window finds the edges by hand):
# tail: the first cut's ledger spread the tails' bare resonance over twice the main tank's by
# about +-8 % over corners and crossings; with 5 % to spare each side, +-13 % in frequency, i.e.
# the tail coils' L times 1/1.13^2 (band 0, the highest 2 f_o) and 1/0.87^2 (band 15).
TAIL_PTS = {"lo": (0, 1 / 1.13 ** 2), "hi": (15, 1 / 0.87 ** 2)}
# current: the amplitude code is set once at start-up, then the unit current drifts with the bias
# (temperature after calibration): quadrature must hold 10 % below the code's current (the plan's
# 10 % to spare). Above, the next code's stress bounds it (osc bench, amp_next_stress_v).
I_DROP = 0.9


def amp_below(amp, frac=I_DROP):
    """The largest amplitude code whose current is at most frac of code amp's."""
    return max(0, int((frac * (24 + 2 * amp) - 24) // 2))


def scale_coils(text, scales):
    """The parent's text with each named coil's inductance times its own s (same Q), e.g.
    {"Xltn": 1.2, "Xchn": 0.7}: the n and p tails and the centre taps apart (--point)."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^(X\w+)(\s.*\bl=)([0-9.]+)n\b(.*)$", line)
        if m and m.group(1) in scales:
            line = f"{m.group(1)}{m.group(2)}{float(m.group(3)) * scales[m.group(1)]:.5g}n{m.group(4)}"
        out.append(line)
    return "\n".join(out) + "\n"


def run(d, tag, band, vc, scale=1.0, amp=None):
    """One balanced start; scale: both tail coils' s, or a dict of s by coil (scale_coils)."""
    s = E.subdir(d, tag)
    E.write_includes(s, CELLS)
    if scale != 1.0:
        p = s / "bench_cells.spice"
        p.write_text(scale_coils(p.read_text(), scale) if isinstance(scale, dict)
                     else Q.scale_tail_coils(p.read_text(), scale))
    m = "\n".join(Q.freq_meas(f"w{k}", TSTOP - (6 - k) * 1e-9, 8) for k in range(3))
    # only the tank voltages the windows read, kept from just before the first window (T_SAVE)
    extra = "\n".join([Q.seeded_noise(SEED, NOISE_A, NOISE_T, NOISE_DT, NOISE_SHARE), ".control",
                       "save v(ip) v(in) v(qp) v(qn)",
                       f"tran {STEP:.3g} {TSTOP:.4g} {TSTOP - 6e-9 - T_SAVE:.4g} {STEP:.3g}", m, ".endc"])
    val = E.values(E.run_deck(s, "osc", extra=profiled(extra), VSUP=E.vdd(), BAND=band, TAIL=Q.tail_map()[band], AMP=Q.amp_code() if amp is None else amp,
                              VC=vc, IKICK=0))
    for k in ("ph_w0", "ph_w2", "f_w2"):
        if k not in val:
            raise RuntimeError(f"{tag}: {k} not measured (no oscillation?)")
    ph = val["ph_w2"] % 360
    return {"ph": ph, "err": min(abs(ph - 90), abs(ph - 270)), "moving": abs(val["ph_w2"] - val["ph_w0"]),
            "f": val["f_w2"]}


def edge(d, name, vc):
    """The window's edge on one side of s = 1 at its edge band: (s, open, [(s, err)]). open: the
    search range's end still holds. A band that fails at s = 1 itself gives s = 1."""
    b = EDGE_BANDS[name]
    far = S_LO if name == "lo" else S_HI
    trail = []

    def ok(s):
        r = run(d, f"{name}_b{b:02d}_s{s:.3f}", b, vc, s)
        trail.append((s, r["err"]))
        return r["err"] <= LIMIT

    if ok(far):
        return far, True, trail
    good, bad = 1.0, far
    for _ in range(BISECT):
        s = (good * bad) ** 0.5
        if ok(s):
            good = s
        else:
            bad = s
    return good, False, trail


def vc_mid(d, args):
    if len(args) == 2:
        return 0.5 * (float(args[0]) + float(args[1])), 0
    import osc
    class A:  # the osc bench's window: every pump code, intersected
        window = None
    (lo, hi), _, src = osc.window(d, A)
    return 0.5 * (lo + hi), src


def point(argv):
    """By hand: one balanced start at one band with coils scaled apart,
    quad.py --point BAND Xltn=1.2,Xltp=0.9,Xchn=0.7 [VC_LO VC_HI]."""
    band = int(argv[0])
    scales = {k: float(v) for k, v in (kv.split("=") for kv in argv[1].split(","))}
    if not set(scales) <= {"Xltn", "Xltp", "Xchn", "Xchp"}:
        E.fail(f"--point scales only Xltn, Xltp, Xchn, Xchp: {sorted(scales)}")
    d = E.run_dir("quad_point")
    vc, _ = vc_mid(d, argv[2:])
    tag = f"b{band:02d}_" + "_".join(f"{k}{v:.3f}" for k, v in sorted(scales.items()))
    try:
        r = run(d, tag, band, vc, scales)
    except (RuntimeError, OSError, ValueError) as e:
        E.fail(str(e))
    print(f"vc_v = {vc:.6g}")
    print(f"band = {band}")
    for k, v in sorted(scales.items()):
        print(f"s_{k} = {v:.6g}")
    for k in ("ph", "err", "moving"):
        print(f"{k}_deg = {r[k]:.6g}")
    print(f"f_ghz = {r['f'] / 1e9:.6g}")


def main():
    t0 = time.time()
    if sys.argv[1:2] == ["--point"]:
        return point(sys.argv[2:])
    args = [a for a in sys.argv[1:] if a != "--window"]
    # the tail window (up to eight more 60 ns runs, two thirds of the bench's CPU) is a design
    # figure with no row: by hand (make review), not in the sign-off run
    scan = "--window" in sys.argv[1:]
    d = E.run_dir("quad")
    vc, src = vc_mid(d, args)
    amp = Q.amp_code()
    alo = amp_below(amp)
    jobs = [lambda b=b: run(d, f"b{b:02d}", b, vc) for b in BANDS]
    jobs += [lambda k=k, b=b, s_=s_: run(d, f"tail_{k}_b{b:02d}", b, vc, s_) for k, (b, s_) in TAIL_PTS.items()]
    jobs += [lambda b=b: run(d, f"amp{alo:02d}_b{b:02d}", b, vc, amp=alo) for b in EDGE_BANDS.values()]
    try:
        res = Q.run_parallel(jobs, workers=4)
        if not scan:
            edges = None
        elif all(res[BANDS.index(b)]["err"] <= LIMIT for b in EDGE_BANDS.values()):
            edges = Q.run_parallel([lambda e=e: edge(d, e, vc) for e in ("lo", "hi")], workers=2)
        else:  # an edge band fails at s = 1 itself: no window about the design
            edges = [(1.0, False, []), (1.0, False, [])]
    except (RuntimeError, OSError, ValueError) as e:
        E.fail(str(e))
    out = {"vc_v": vc, "window_source": src}
    for b, r in zip(BANDS, res):
        out[f"ph_b{b:02d}_deg"] = r["ph"]
        out[f"err_b{b:02d}_deg"] = r["err"]
        out[f"moving_b{b:02d}_deg"] = r["moving"]
    out["near_quad_err_deg"] = max(r["err"] for r in res[:len(BANDS)])
    k = len(BANDS)
    for name, (b, s_) in TAIL_PTS.items():
        out[f"tail_pt_{name}_s"] = s_
        out[f"tail_pt_{name}_b{b:02d}_err_deg"] = res[k]["err"]
        k += 1
    out["tail_pts_err_deg"] = max(out[f"tail_pt_{n}_b{b:02d}_err_deg"] for n, (b, _) in TAIL_PTS.items())
    out["amp_code"] = amp
    out["amp_lo_code"] = alo
    out["amp_lo_ratio"] = (24 + 2 * alo) / (24 + 2 * amp)
    for b in EDGE_BANDS.values():
        out[f"amp_lo_b{b:02d}_err_deg"] = res[k]["err"]
        k += 1
    out["amp_lo_err_deg"] = max(out[f"amp_lo_b{b:02d}_err_deg"] for b in EDGE_BANDS.values())
    # tail window: the range of s about 1 over which quadrature holds at the edge bands
    for (name, (s_edge, is_open, trail)) in zip(("lo", "hi"), edges or []):
        out[f"tail_window_{name}_s"] = s_edge
        out[f"tail_window_{name}_open"] = int(is_open)
        for s, err in trail:
            out[f"tail_b{EDGE_BANDS[name]:02d}_s{s:.3f}_err_deg"] = err
    if edges:
        out["tail_window_centre_s"] = (out["tail_window_lo_s"] * out["tail_window_hi_s"]) ** 0.5
    out["cpu_s"] = time.process_time() + _child_cpu()
    out["wall_s"] = time.time() - t0
    for k, x in out.items():
        print(f"{k} = {x:.6g}")


if __name__ == "__main__":
    main()
