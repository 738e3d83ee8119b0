# ==========================================================================
# test_vco_noise_lock.py: ISF, phase noise, FOM and lock time, known cases
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sqc_vco_noise as V  # noqa: E402
import sqc_pll as P  # noqa: E402
import sqc_lock as LK  # noqa: E402


def synthetic_kicks(h_of_x, q=4e-15, f0=4e9, n_kicks=24, sep_cycles=6 + 1 / 24):
    """Two quadrature sinusoids whose common phase jumps by h(x) q at each kick."""
    T = 1 / f0
    t = np.arange(0, (n_kicks + 2) * sep_cycles * T, T / 200)
    t_k = 2 * T + np.arange(n_kicks) * sep_cycles * T + 0.3 * T
    phase = np.zeros_like(t)
    acc = 0.0
    for tk in t_k:
        x = (tk * f0 + acc / (2 * np.pi)) % 1.0    # the kick's phase in the (shifted) cycle
        acc += h_of_x(x) * q
        phase += np.where(t >= tk, h_of_x(x) * q, 0.0)
    i = np.sin(2 * np.pi * f0 * t + phase)
    qq = np.sin(2 * np.pi * f0 * t - np.pi / 2 + phase)
    return t, i, qq, t_k, q


def test_isf_from_synthetic_kicks():
    h_true = lambda x: 8e11 * np.cos(2 * np.pi * x)
    t, i, q, t_k, qc = synthetic_kicks(h_true)
    x, h = V.isf_from_kicks(t, [i, q], t_k, qc)
    assert len(x) == len(t_k) - 2
    assert np.max(np.abs(h - h_true(x))) < 0.01 * 8e11


def test_white_phase_noise_constant_isf():
    # constant h and S: S_phi = cores h^2 S / (2 pi f)^2
    x = np.linspace(0, 1, 16, endpoint=False)
    s = V.phase_noise(1e6, x, 5e11 * np.ones(16), x, 1e-22 * np.ones(16), cores=2)
    assert s == pytest.approx(2 * (5e11) ** 2 * 1e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_flicker_needs_isf_mean():
    # a sine ISF has no mean: flicker does not reach the phase
    x = np.linspace(0, 1, 64, endpoint=False)
    h = 8e11 * np.sin(2 * np.pi * x)
    s0 = V.phase_noise(1e4, x, h, x, np.zeros(64), s_flicker_1hz=1e-15 * np.ones(64))
    assert s0 < 1e-12 * V.phase_noise(1e4, x, h + 1e11, x, np.zeros(64), s_flicker_1hz=1e-15 * np.ones(64))


def test_fom_reference_design():
    # the reference design's chips: L(1 MHz) -132.6 and -134.4 dBc/Hz, 1/f^2 to 2 MHz,
    # 5.1 and 5.3 GHz, 27.7 and 20.7 mW: FOM 192 and 196 dB (its Figure 11.3.6)
    l2 = lambda l1: l1 - 20 * np.log10(2)
    assert V.fom_db(l2(-132.6), 2e6, 5.1e9, 27.7e-3) == pytest.approx(192, abs=0.5)
    assert V.fom_db(l2(-134.4), 2e6, 5.3e9, 20.7e-3) == pytest.approx(196, abs=0.5)


def nominal():
    return P.Loop(icp=150e-6, r1=20e3, c1=14.08e-12, c2=0.704e-12, kvco=170e6,
                  t_div=800e-12, t_rst=150e-12)


def test_worst_residue():
    assert LK.worst_residue(60e6) == pytest.approx(30e6 + 4e9 / 256)


def test_acquisition_locks_and_lands_on_target():
    loop = nominal()
    for r in (+45e6, -45e6):
        cyc, res = LK.acquisition(loop, 0.85, r, 100e-12)
        assert LK.N_STEADY <= cyc < 1000
        # vc moves by the residue over K_VCO
        assert res["vc_end"] == pytest.approx(0.85 - r / 170e6, abs=0.01)


def test_cold_start_adds_its_parts():
    t, parts = LK.cold_start(nominal(), 0.85, 60e6, 100e-12)
    total = parts["bias_us"] + parts["amp_us"] + parts["sense_us"] + parts["search_us"] + parts["acq_us"]
    assert t * 1e6 == pytest.approx(total)
    assert parts["search_us"] == pytest.approx(5 * 142 * 8e-3)


def test_no_lock_is_an_error():
    # no pump current: nothing pulls the frequency in
    loop = nominal()
    loop.i_up_of_vc = lambda v: 0.0
    loop.i_dn_of_vc = lambda v: 0.0
    with pytest.raises(RuntimeError):
        LK.acquisition(loop, 0.85, 45e6, 100e-12, max_cycles=400)


def test_isf_kick_half_a_period_from_an_edge():
    # kicks half a period from the rising edges: the fits before and after a kick round to
    # neighbouring edges, and the step must still be read within half a period (not one off)
    f0, q = 4e9, 4e-15
    T = 1 / f0
    h_true = 2e12       # a phase step of 8 mrad: the edges move 0.0013 T earlier
    t = np.arange(0, 26 * 6 * T, T / 200)
    d = h_true * q / (2 * np.pi)          # each kick's shift, in periods
    k = np.arange(24)
    t_k = 2 * T + k * 6 * T + (0.4996 - k * d) * T   # each 0.4996 T after the edge before it
    phase = np.zeros_like(t)
    for tk in t_k:
        phase += np.where(t >= tk, h_true * q, 0.0)
    i = np.sin(2 * np.pi * f0 * t + phase)
    qq = np.sin(2 * np.pi * f0 * t - np.pi / 2 + phase)
    x, h = V.isf_from_kicks(t, [i, qq], t_k, q)
    assert np.max(np.abs(h - h_true)) < 0.02 * h_true
