# ==========================================================================
# test_pll.py: the loop model against cases with known answers
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sqc_pll as P  # noqa: E402


def type2(zeta=0.8, fn=1.0e6, c1=10e-12, n=32):
    """A second-order type-II loop (C2 negligible, no delays) with the given zeta and f_n:
    w_n^2 = I_cp K / (N C1), zeta = R1 C1 w_n / 2."""
    wn = 2 * np.pi * fn
    icp = 100e-6
    kvco = wn ** 2 * n * c1 / icp
    r1 = 2 * zeta / (wn * c1)
    return P.Loop(icp=icp, r1=r1, c1=c1, c2=c1 * 1e-7, kvco=kvco, n=n, sampling=False), zeta, wn


def test_type2_unity_gain_and_margin_closed_form():
    loop, z, wn = type2()
    fc, pm = P.unity_gain(loop)
    wc = wn * np.sqrt(2 * z ** 2 + np.sqrt(4 * z ** 4 + 1))
    assert fc == pytest.approx(wc / (2 * np.pi), rel=1e-6)
    assert pm == pytest.approx(np.degrees(np.arctan(2 * z * wc / wn)), abs=1e-3)


def test_type2_closed_loop_at_natural_frequency():
    # H/N = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2); at s = j wn: (1 + j 2 zeta)/(j 2 zeta)
    loop, z, wn = type2()
    h = P.closed_loop(loop, wn / (2 * np.pi)) / loop.n
    assert h == pytest.approx((1 + 2j * z) / (2j * z), rel=1e-6)


def test_third_order_peak_margin():
    # f_c at the geometric mean of zero and pole gives the peak margin atan((b-1)/(2 sqrt b)),
    # b = 1 + C1/C2: 65.4 deg for C2 = C1/20
    r1, c1 = 20e3, 14e-12
    c2 = c1 / 20
    wz = 1 / (r1 * c1)
    wp = (c1 + c2) / (r1 * c1 * c2)
    wc = np.sqrt(wz * wp)
    base = P.Loop(icp=150e-6, r1=r1, c1=c1, c2=c2, kvco=1e6, sampling=False)
    g1 = abs(P.open_loop(base, wc / (2 * np.pi)))
    loop = P.Loop(icp=150e-6, r1=r1, c1=c1, c2=c2, kvco=1e6 / g1, sampling=False)
    fc, pm = P.unity_gain(loop)
    b = 1 + c1 / c2
    assert fc == pytest.approx(wc / (2 * np.pi), rel=1e-6)
    assert pm == pytest.approx(np.degrees(np.arctan((b - 1) / (2 * np.sqrt(b)))), abs=1e-3)
    # the sampling delay T/2 takes 360 f_c T/2 degrees off it
    fc2, pm2 = P.unity_gain(P.Loop(**{**loop.__dict__, "sampling": True}))
    assert fc2 == pytest.approx(fc, rel=1e-9)
    assert pm2 == pytest.approx(pm - 360 * fc * 0.5 / 125e6, abs=1e-3)


def test_white_noise_integral():
    f = np.geomspace(1e3, 1e9, 20001)
    s = 1e-14 * np.ones_like(f)                 # rad^2/Hz, flat
    j = P.jitter_rms(f, s, 10e3, 40e6, 4e9)
    assert j == pytest.approx(np.sqrt(1e-14 * (40e6 - 10e3)) / (2 * np.pi * 4e9), rel=1e-3)


def test_one_over_f2_integral():
    # S = a/f^2 integrates to a (1/f1 - 1/f2)
    f = np.geomspace(1e4, 4e7, 40001)
    a = 1e-2
    j = P.jitter_rms(f, a / f ** 2, 1e4, 4e7, 1.0 / (2 * np.pi))
    assert j == pytest.approx(np.sqrt(a * (1 / 1e4 - 1 / 4e7)), rel=1e-4)


def test_dbc_round_trip():
    assert P.sphi_to_dbc(P.dbc_to_sphi(-123.0)) == pytest.approx(-123.0)
    assert P.dbc_to_sphi(-100.0) == pytest.approx(2e-10)


def test_linear_step_closed_form():
    # type-II phase error after a step: e(t) = exp(-z wn t)(cos wd t - z/sqrt(1-z^2) sin wd t)
    loop, z, wn = type2(zeta=0.6, fn=1.5e6)
    t = np.arange(1, 41) * loop.t_ref
    wd = wn * np.sqrt(1 - z ** 2)
    want = np.exp(-z * wn * t) * (np.cos(wd * t) - z / np.sqrt(1 - z ** 2) * np.sin(wd * t))
    got = P.linear_step_response(loop, 1.0, 40)
    assert np.max(np.abs(got - want)) < 1e-6


def nominal():
    return P.Loop(icp=150e-6, r1=20e3, c1=14.08e-12, c2=0.704e-12, kvco=170e6,
                  t_div=300e-12, t_rst=150e-12)


def test_step_response_start_and_final_value():
    r = P.phase_step_response(nominal(), 300e-12, 300)
    assert r[0] == pytest.approx(300e-12, abs=2e-12)
    assert abs(r[-1]) < 0.5e-12                   # settles to the static offset
    assert r[16] < 0 < r[5]                        # corrects with the right sign and overshoots


def test_step_response_small_step_agrees_with_linear_model():
    loop = nominal()
    step = 5e-12
    r = P.phase_step_response(loop, step, 120)
    lin = P.linear_step_response(loop, step, 120)
    assert np.max(np.abs(r - lin)) / step < 0.08


def test_step_response_negative_step_is_mirror_for_small_steps():
    loop = nominal()
    a = P.phase_step_response(loop, 5e-12, 60)
    b = P.phase_step_response(loop, -5e-12, 60)
    # not exact: an up pulse (reference first) speeds the oscillator through R1 before the
    # feedback edge it waits for; a down pulse starts at that edge (I_cp R1 K w / f: 13 %)
    assert np.max(np.abs(a + b)) < 0.15 * 5e-12


def test_up_down_mismatch_gives_static_offset():
    # I_up 2 % above I_dn: in lock the pulses balance the charge, I_up w_up = I_dn w_dn
    loop = nominal()
    loop.i_up_of_vc = lambda v: 1.02 * 150e-6
    loop.i_dn_of_vc = lambda v: 150e-6
    res = P.simulate(loop, 0.9, 600)
    w_up, w_dn = res["up_w"][-20:].mean(), res["dn_w"][-20:].mean()
    assert 1.02 * w_up == pytest.approx(w_dn, rel=2e-3)


def test_start_first_feedback_edge_on_first_reference_edge():
    # from a start at the lock point with no step, every feedback edge sits on its reference edge
    loop = nominal()
    res = P.simulate(loop, 0.9, 12)
    assert np.max(np.abs(res["fb"][:12] - res["ref"][:12])) < 1e-15


def test_start_step_response_equals_settled_without_drift():
    loop = nominal()
    a = P.start_step_response(loop, 300e-12, 60, 0.9)
    b = P.phase_step_response(loop, 300e-12, 60, vc0=0.9)
    assert np.max(np.abs(a - b)) < 1e-14


def test_drift_ramp_leaves_the_type_two_tracking_error():
    # a frequency ramp at the oscillator (rate, Hz/s): in steady state the pump's mean current
    # I_cp tau f_ref holds vc rising at rate / K_VCO on C1 + C2, so the edge offset is
    # tau = -rate (C1 + C2) / (K_VCO I_cp f_ref) (negative: the speeding oscillator leads)
    loop = nominal()
    rate = 20e6 / 1e-6                           # 20 MHz a microsecond
    r = P.start_step_response(loop, 0.0, 1500, 0.9, k_step=1, drift=lambda x: rate * x)
    expect = -rate * (loop.c1 + loop.c2) / (loop.kvco * loop.icp * loop.f_ref)
    assert r[-1] == pytest.approx(expect, rel=0.05)
