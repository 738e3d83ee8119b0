# ==========================================================================
# pfdcp_lib.py: the pump's and the filter's measurements that several benches take
# ==========================================================================
"""A library (the floor under the block benches): the pump's up and down currents against vc and
its 2 %-match window (pfdcp_cp.sp), and the filter's R1, C1 and C2 with the vc its force holds
(lpf_z.sp). The pfdcp bench, the oscillator's (its control window) and the loop's benches (model,
lock, settle) take them from here; it imports no bench."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env as E  # noqa: E402

CELLS = ["sqc_cp"]                          # what sweep, cp_currents and cp_window need
NOMINAL_CODE = 4
MATCH = 0.02                                # |I_up - I_dn| <= 2 % of their mean
VSTEP = 0.005
LPF_FIT_TOL = 0.02                          # R1-C1 || C2 against the admittance: 0.3 % at worst (tt, ss, ff)


def sweep(d, codes, vstep=VSTEP):
    """DC sweep of the pump's output (pfdcp_cp.sp) at each code, one run a code, in sub-folder
    code<c> of d; returns v and {code: (i_up, i_dn)}."""
    out, v = {}, None
    for c in codes:
        sub = E.subdir(d, f"code{c}")
        (Path(sub) / "cpdc.txt").unlink(missing_ok=True)
        E.run_deck(sub, "pfdcp_cp", cells=CELLS, code=c, vstep=vstep)
        raw = np.loadtxt(Path(sub) / "cpdc.txt")
        if raw.ndim != 2 or len(raw) < int(1.4 / vstep) or not np.all(np.isfinite(raw)):
            raise RuntimeError(f"cp sweep, code {c}: incomplete data")
        v = raw[:, 0]
        out[c] = (raw[:, 1], raw[:, 3])
    return v, out


def window_of(v, iu, idn):
    """Largest interval where |iu - idn| <= MATCH * mean, ends interpolated."""
    mean = 0.5 * (iu + idn)
    err = np.abs(iu - idn) - MATCH * np.abs(mean)
    ok = (err <= 0) & (mean > 0)
    best, start = None, None
    for k in range(len(v) + 1):
        if k < len(v) and ok[k]:
            if start is None:
                start = k
        elif start is not None:
            if best is None or (k - 1 - start) > (best[1] - best[0]):
                best = (start, k - 1)
            start = None
    if best is None or best[1] == best[0]:
        raise RuntimeError("cp window: no interval where up and down match within 2 %")
    a, b = best

    def edge(i, j):  # crossing of err between grid points i (outside) and j (inside)
        return v[i] + (v[j] - v[i]) * err[i] / (err[i] - err[j])
    lo = edge(a - 1, a) if a > 0 else v[a]
    hi = edge(b + 1, b) if b < len(v) - 1 else v[b]
    return float(lo), float(hi)


def cp_currents(d, code=NOMINAL_CODE, vstep=VSTEP):
    """vc grid (V), I_up and I_dn (A, both positive) of the pump at the current corner
    (vstep: the sweep's step, 5 mV unless a bench needs fewer points)."""
    sub = E.subdir(d, f"cp_currents_c{code}")
    v, out = sweep(sub, [code], vstep)
    return v, out[code][0], out[code][1]


def cp_window(d, code=NOMINAL_CODE):
    """(v_lo, v_hi) of the pump's 2 %-match window at the current corner."""
    sub = E.subdir(d, f"cp_window_c{code}")
    v, out = sweep(sub, [code])
    return window_of(v, *out[code])


def filter_rc(d, vc):
    """R1, C1, C2 of sqc_lpf: its admittance with vc held at vc, 1 kHz to 1 GHz (lpf_z.sp, sub-folder
    lpf of d), fitted to Y = j w C2 + 1 / (R1 + 1 / (j w C1)); and the vc its force holds (the
    same deck's operating point). Returns r1, c1, c2, v_force."""
    from scipy.optimize import least_squares
    s = E.subdir(d, "lpf")
    (s / "lpfz.txt").unlink(missing_ok=True)
    v_force = E.values(E.run_deck(s, "lpf_z", cells=["sqc_lpf"], VDDV=E.vdd(), VC0=float(vc))).get("v_force")
    if v_force is None:
        raise RuntimeError("loop filter: forced vc not measured")
    raw = np.loadtxt(s / "lpfz.txt")
    f, y = raw[:, 0], raw[:, 1] + 1j * raw[:, 3]
    w = 2 * np.pi * f

    def model(p):
        r1, c1, c2 = np.exp(p)
        return 1j * w * c2 + 1.0 / (r1 + 1.0 / (1j * w * c1))

    def res(p):
        e = (model(p) - y) / np.abs(y)
        return np.concatenate([e.real, e.imag])
    # start: R1 from the top's real part, C1 from the bottom's and C2 from the top's susceptance
    fit = least_squares(res, np.log([1.0 / y.real[-1], y.imag[0] / w[0], y.imag[-1] / w[-1]]))
    r1, c1, c2 = np.exp(fit.x)
    err = float(np.max(np.abs(model(fit.x) - y) / np.abs(y)))
    if err > LPF_FIT_TOL:
        raise RuntimeError(f"loop filter: R1-C1 || C2 fits its admittance only within {err:.1%}")
    return float(r1), float(c1), float(c2), float(v_force)
