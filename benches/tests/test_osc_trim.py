"""Unit tests of the osc bench's trim figures from the tanks' capacitance by code (benches/osc.py:
trim_figures, trim_step_q, window_integral), on made-up readings."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import osc  # noqa: E402

C_M = 360e-15
FINE = 0.07e-15         # I-Q difference a fine code
COARSE = 1.4e-15        # a coarse code


def readings(coarse_steps=None, fine_steps=None, sum_bump=0.0):
    """{(c, f): (C_I, C_Q)} for every code the bench reads: D = C_I - C_Q from the steps given
    (default: all nominal), S = C_I + C_Q constant but for sum_bump at code {15, 63}."""
    cs = np.full(15, COARSE) if coarse_steps is None else np.asarray(coarse_steps)
    fs = np.full(63, FINE) if fine_steps is None else np.asarray(fine_steps)
    dc = np.concatenate(([0.0], np.cumsum(cs)))
    df = np.concatenate(([0.0], np.cumsum(fs)))

    def d(c, f):
        return dc[c] - dc[8] + df[f] - df[32]
    fine, coarse = osc.trim_code_sets()
    out = {}
    for c, f in fine + coarse:
        s = 2 * C_M + (sum_bump if (c, f) == (15, 63) else 0.0)
        out[(c, f)] = (0.5 * (s + d(c, f)), 0.5 * (s - d(c, f)))
    return out


def test_reach_is_the_smaller_end_in_percent_of_c_m():
    tf = osc.trim_figures(readings(), C_M, 4e9, 50e6)
    lo = (8 * COARSE + 32 * FINE) / C_M * 100
    hi = (7 * COARSE + 31 * FINE) / C_M * 100
    assert tf["trim_reach_lo_pct"] == pytest.approx(lo)
    assert tf["trim_reach_hi_pct"] == pytest.approx(hi)
    assert tf["trim_reach_pct"] == pytest.approx(min(lo, hi))
    assert tf["trim_monotonic"] == pytest.approx(1.0)
    assert tf["trim_h_fine_codes"] == pytest.approx(COARSE / (2 * FINE))
    assert tf["trim_wrong_sign_steps"] == 0


def test_a_step_of_the_wrong_sign_fails_the_row_whatever_its_size():
    fs = np.full(63, FINE)
    fs[20] = -0.01 * FINE           # a tiny step back
    tf = osc.trim_figures(readings(fine_steps=fs), C_M, 4e9, 50e6)
    assert tf["trim_monotonic"] > 2
    assert tf["trim_wrong_sign_steps"] == 1
    cs = np.full(15, COARSE)
    cs[7] = 0.0                     # no step at all
    tf = osc.trim_figures(readings(coarse_steps=cs), C_M, 4e9, 50e6)
    assert tf["trim_monotonic"] >= 3


def test_a_reversed_segment_fails_both_rows():
    tf = osc.trim_figures(readings(coarse_steps=np.full(15, -COARSE)), C_M, 4e9, 50e6)
    assert tf["trim_monotonic"] > 2
    assert tf["trim_reach_pct"] < 0


def test_a_large_step_counts_its_size_over_the_nominal():
    cs = np.full(15, COARSE)
    cs[7] = 3.5 * COARSE            # the carry into bit 3 too large
    tf = osc.trim_figures(readings(coarse_steps=cs), C_M, 4e9, 50e6)
    nom = cs.sum() / 15
    assert tf["trim_monotonic"] == pytest.approx(3.5 * COARSE / nom)


def test_sum_departure_in_band_steps():
    bump = 0.2e-15
    tf = osc.trim_figures(readings(sum_bump=bump), C_M, 4e9, 50e6)
    assert tf["trim_sum_dev_ff"] == pytest.approx(0.2)
    assert tf["trim_sum_dev_band_steps"] == pytest.approx(4e9 * bump / (4 * C_M) / 50e6)
    assert "trim_sum_dev_band_steps" not in osc.trim_figures(readings(), C_M, 4e9, None)


def test_window_integral_reads_a_capacitor():
    f0, ad, c = 4e9, 1.5, 300e-15
    t = np.sort(np.concatenate((np.linspace(0, 2.3 / f0, 101), [0.37e-9])))
    i = c * ad * 2 * math.pi * f0 * np.cos(2 * math.pi * f0 * t)
    got = osc.window_integral(t, i * np.cos(2 * math.pi * f0 * t), 1 / f0, 2 / f0) / (math.pi * ad)
    assert got == pytest.approx(c, rel=2e-3)
