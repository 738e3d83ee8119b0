# ==========================================================================
# test_model_pfdcp.py: the model and pfdcp benches' own arithmetic
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model as M  # noqa: E402
import pfdcp  # noqa: E402


def test_spur_of_a_known_ripple():
    # 0.2 mV peak at f_ref on a ramp, K_VCO 200 MHz/V: sideband K A / (2 f_ref)
    T = 1 / 125e6
    t = np.linspace(0, 2 * T, 2001)
    vc = 0.9 + 1e3 * t + 0.2e-3 * np.sin(2 * np.pi * 125e6 * t + 0.3)
    s, a1 = pfdcp.spur_dbc(t, vc, 200e6)
    assert a1 == pytest.approx(0.2e-3, rel=1e-3)
    assert s == pytest.approx(20 * np.log10(200e6 * 0.2e-3 / (2 * 125e6)), abs=0.01)


def test_gated_white_pump_noise_is_duty_times_density():
    # a white on-state density gated at duty d averages to d S (Parseval: sum of d^2 sinc^2(kd))
    f_n = np.geomspace(1e3, 1e12, 50)
    s_on = 1e-21 * np.ones_like(f_n)
    f = np.array([1e4, 1e6, 3e7])
    got = M.pump_noise_eff(f, f_n, s_on, 1e-40 * np.ones_like(f_n), 0.02)
    assert np.allclose(got, 0.02 * 1e-21, rtol=0.02)


def test_edges_of_a_pulse():
    t = np.linspace(0, 10e-9, 10001)
    x = ((t > 2e-9) & (t < 2.15e-9)).astype(float) * 1.8
    assert pfdcp._edges(t, x, 0.9, "rise")[0] == pytest.approx(2e-9, abs=2e-12)
    assert pfdcp._edges(t, x, 0.9, "fall")[0] == pytest.approx(2.15e-9, abs=2e-12)


def test_slew_at_a_sine_crossing():
    # 0.4 V peak at 2 GHz, sampled every 1 ps: slope 2 pi f A at each zero crossing
    t = np.arange(0, 2e-9, 1e-12)
    x = 0.4 * np.sin(2 * np.pi * 2e9 * t + 0.1)
    sr, tc = M._slew_at(t, x, 0.0, 1.9e-9)
    assert sr == pytest.approx(2 * np.pi * 2e9 * 0.4, rel=1e-3)
    assert np.sin(2 * np.pi * 2e9 * tc + 0.1) == pytest.approx(0.0, abs=1e-4)
    assert tc < 1.9e-9 and tc > 1.9e-9 - 0.25e-9


def test_stage_jitter_takes_the_band_up_to_the_edge():
    # white 10 nV/sqrt(Hz): v_n^2 = S (f_b - 10 kHz), f_b = 0.35 / (0.8 swing / slew)
    f = np.geomspace(1e3, 2e11, 400)
    s = np.full_like(f, 1e-16)
    slew, swing = 20e-3 / 1e-12, 0.5
    sig, vn, fb = M.stage_jitter(f, s, slew, swing)
    assert fb == pytest.approx(0.35 * slew / (0.8 * swing))
    assert vn == pytest.approx(np.sqrt(1e-16 * (fb - 1e4)), rel=1e-3)   # trapezoid in ln f
    assert sig == pytest.approx(vn / slew)


def test_margin_bound_is_the_open_loop_phase_at_its_peak():
    # b = C1/C2 = 20: atan(sqrt 21) - atan(1/sqrt 21) = 65.4 deg; b = 5 (the filter slip): 45.6
    assert pfdcp.margin_bound_deg(20e-12, 1e-12) == pytest.approx(65.38, abs=0.01)
    assert pfdcp.margin_bound_deg(5e-12, 1e-12) == pytest.approx(45.58, abs=0.01)
    # the same as the phase lead of (1 + s tz)/(1 + s tp) at its largest, found by search
    r1, c1, c2 = 20e3, 14e-12, 0.7e-12
    tz, tp = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    w = np.geomspace(1e4, 1e10, 200001)
    lead = np.degrees(np.max(np.arctan(w * tz) - np.arctan(w * tp)))
    assert pfdcp.margin_bound_deg(c1, c2) == pytest.approx(lead, abs=1e-3)
