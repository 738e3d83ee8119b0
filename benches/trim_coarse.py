# ==========================================================================
# trim_coarse.py: the coarse trim segment (sqc_trim_coarse) alone, code by code
# ==========================================================================
# By hand, one corner a run (SQC_CORNER=tt|ss|ff python3 benches/trim_coarse.py); no sign-off
# row. The cell with its code, vpl from sqc_vref's vg1 at the corner (ron.py's stand-in, the
# value the schematic run measured) and each tank's nodes at DC through 1 GOhm; an AC current
# across one tank at a time at 4 GHz. The tank's differential capacitance is
# C = Im(1 / (v(p) - v(n))) / w: what the coil sees, the across part and half the nodes' own.
# For every code c = 0..15: C_I(c) and C_Q(c); then the step of the I - Q difference from code
# to code, in fF, in % of C_m and in degrees (x the corner's I/Q coupling, iq_per_pct_tank_c),
# the I + Q sum's spread against a band step, the fixed C the cell adds to each tank, and the
# half coarse step in fine codes (H, the logic's parameter).
# C_m is the tank's C at 4 GHz with the 4.4 nH coil, 1 / (w^2 L): 360 fF.
# --ends: the whole oscillator (benches/osc.sp, the osc bench's deck and start: the 'lag' kick) at
# the trim's two ends {c, f} = {0, 0} and {15, 63} and at the reset code {8, 32}, bands 0, 8 and
# 15, vc at the deck's 0.85 V: Q's phase behind I in four 8-cycle windows at 12-24 ns. The search
# reads the detector at the ends, so the two cores must stay locked in quadrature there (a phase
# that walks from window to window is a core pair out of lock). --codes c:f,... and --bands b,...
# run other codes and bands the same way.
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as E  # noqa: E402
import ron  # noqa: E402  (the stand-in of sqc_vref's taps at tt, ss, ff)

F = 4e9
L_MAIN = 4.4e-9
C_M = 1.0 / ((2 * 3.141592653589793 * F) ** 2 * L_MAIN)
# The I/Q coupling (deg per 1 % of main-tank C difference) and the fine trim's step near the flip
# (deg a code), from the osc bench on the drawn core in the CI rehearsal of 54e8027 (rows
# iq_per_pct_tank_c and trim_step_flip): the fine step in % of C_m is their ratio.
IQ_PER_PCT = {"tt": 6.887, "ss": 10.79, "ff": 5.178}
FINE_STEP_DEG = {"tt": 0.1264, "ss": 0.1881, "ff": 0.0929}
# One band step of the main bank (9.9 fF across the tank per unit, sqc_qvco_core): the I + Q
# sum must hold within a tenth of it over the code.
BAND_STEP_F = 9.9e-15
TANK_DC = 0.9   # the tank nodes' DC: the cell is AC-coupled to them, any DC serves


def deck(c):
    v = E.vdd()
    vpl = ron.STANDIN[c][0][1]
    lines = ["* sqc_trim_coarse alone: each tank's differential C at 4 GHz, every code",
             ".include bench_header.spice", ".include bench_cells.spice",
             f"Vdd vdd 0 {v}", f"Vpl vpl 0 {vpl}"]
    lines += [f"Vc{k} c{k} 0 0" for k in range(4)]
    lines += [f"R{n} {n} vt 1g" for n in ("ip", "in", "qp", "qn")]
    lines += [f"Vt vt 0 {TANK_DC}",
              "Ii in ip dc 0 ac 1", "Iq qn qp dc 0 ac 0",
              "X1 ip in qp qn c3 c2 c1 c0 vpl vdd 0 sqc_trim_coarse",
              ".control"]
    for code in range(16):
        lines += [f"alter vc{k} dc={v if (code >> k) & 1 else 0}" for k in range(4)]
        lines += ["op",
                  "alter ii acmag=1", "alter iq acmag=0", f"ac lin 1 {F:g} {F:g}",
                  f"let ci_{code} = imag(1/(v(ip)-v(in)))/(2*pi*{F:g})", f"print ci_{code}",
                  "alter ii acmag=0", "alter iq acmag=1", f"ac lin 1 {F:g} {F:g}",
                  f"let cq_{code} = imag(1/(v(qp)-v(qn)))/(2*pi*{F:g})", f"print cq_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


ENDS = ((0, 0), (8, 32), (15, 63))
END_BANDS = (0, 8, 15)


def ends(codes=ENDS, bands=END_BANDS):
    import osc
    d = E.run_dir("trim_coarse_ends")
    m = "\n".join(osc.Q.freq_meas(f"w{k}", t, 8) for k, t in enumerate(osc.T_PH))
    ctl = f".control\n{osc._tran(osc.PH_END)}\n{m}\n.endc"

    def one(band, coarse, fine):
        v, _ = osc._run(d, f"b{band:02d}_c{coarse:02d}_f{fine:02d}", ctl, BAND=band, VC=0.85, COARSE=coarse, TRIM=fine)
        ph = [v.get(f"ph_w{k}") for k in range(4)]
        if any(p is None for p in ph):
            raise RuntimeError(f"band {band}, code {{{coarse}, {fine}}}: a window without a phase")
        return ph, v.get("f_w0")

    jobs = [(b, c, f) for b in bands for c, f in codes]
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda j: one(*j), jobs))
    print(f"# corner {E.corner()}: Q's phase behind I (deg) in the four windows at 12, 15, 18, 21 ns")
    for (b, c, f), (ph, fr) in zip(jobs, res):
        tag = f"b{b:02d}_c{c:02d}_f{f:02d}"
        print(f"# band {b:2d} code {{{c:2d}, {f:2d}}}: " + " ".join(f"{p:7.2f}" for p in ph) + f"   f {fr / 1e9:.4f} GHz")
        print(f"ph_{tag}_deg = {sum(ph) / 4:.4f}")
        print(f"ph_walk_{tag}_deg = {max(ph) - min(ph):.4f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--ends", action="store_true", help="the oscillator's quadrature at the trim's ends")
    ap.add_argument("--codes", help="with --ends: other full codes, c:f,c:f,...")
    ap.add_argument("--bands", help="with --ends: other bands, b,b,...")
    a = ap.parse_args()
    if a.ends:
        codes = [tuple(int(x) for x in cf.split(":")) for cf in a.codes.split(",")] if a.codes else ENDS
        bands = [int(b) for b in a.bands.split(",")] if a.bands else END_BANDS
        return ends(codes, bands)
    c = E.corner()
    if c not in ron.STANDIN or c not in IQ_PER_PCT:
        E.fail(f"trim_coarse: no vpl stand-in or coupling at {c} (tt, ss, ff)")
    d = E.run_dir("trim_coarse")
    E.write_includes(d, ["sqc_trim_coarse"])
    got = E.values(E.ngspice(d, "trim_coarse.sp", deck(c)))
    need = [f"c{s}_{k}" for s in "iq" for k in range(16)]
    miss = [n for n in need if n not in got]
    if miss:
        E.fail(f"trim_coarse: no figure for {', '.join(miss[:4])}")
    ci = [got[f"ci_{k}"] for k in range(16)]
    cq = [got[f"cq_{k}"] for k in range(16)]
    diff = [a - b for a, b in zip(ci, cq)]
    steps = [diff[k + 1] - diff[k] for k in range(15)]
    nom = (diff[15] - diff[0]) / 15
    fine_pct = FINE_STEP_DEG[c] / IQ_PER_PCT[c]
    sums = [a + b for a, b in zip(ci, cq)]
    print(f"# corner {c}, vdd {E.vdd()} V, vpl {ron.STANDIN[c][0][1]} V, C_m {C_M * 1e15:.1f} fF")
    print("# code  C_I (fF)  C_Q (fF)  I-Q (fF)  I-Q (% C_m)  step (fF)  step (deg)  I+Q (fF)")
    for k in range(16):
        st = f"{steps[k - 1] * 1e15:9.4f}  {steps[k - 1] / C_M * 100 * IQ_PER_PCT[c]:9.3f}" if k else " " * 20
        print(f"# {k:4d}  {ci[k] * 1e15:8.4f}  {cq[k] * 1e15:8.4f}  {diff[k] * 1e15:8.4f}  "
              f"{diff[k] / C_M * 100:10.4f}  {st}  {sums[k] * 1e15:8.4f}")
    out = {
        "coarse_step_nom_ff": nom * 1e15,
        "coarse_step_nom_pct": nom / C_M * 100,
        "coarse_step_nom_deg": nom / C_M * 100 * IQ_PER_PCT[c],
        "coarse_step_max_pct": max(steps) / C_M * 100,
        "coarse_step_min_pct": min(steps) / C_M * 100,
        "coarse_step_max_over_nom": max(steps) / nom,
        "coarse_step_min_over_nom": min(steps) / nom,
        "coarse_carry_7_8_over_nom": steps[7] / nom,
        "coarse_half_span_pct": (diff[15] - diff[0]) / 2 / C_M * 100,
        "coarse_sum_spread_ff": (max(sums) - min(sums)) * 1e15,
        "coarse_sum_spread_band_steps": (max(sums) - min(sums)) / BAND_STEP_F,
        "coarse_fixed_c_i_mid_ff": ci[8] * 1e15,
        "coarse_fixed_c_q_mid_ff": cq[8] * 1e15,
        "coarse_fixed_pct": (ci[8] + cq[8]) / 2 / C_M * 100,
        "fine_step_pct": fine_pct,
        "half_step_fine_codes": nom / C_M * 100 / 2 / fine_pct,
    }
    for k, v in out.items():
        print(f"{k} = {v:.5g}")


if __name__ == "__main__":
    main()
