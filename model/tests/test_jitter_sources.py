# ==========================================================================
# test_jitter_sources.py: the jitter figure's sources on cases with known answers
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sqc_pll as P  # noqa: E402
import sqc_jitter as J  # noqa: E402

KT = 1.380649e-23 * 300.0


def loop():
    return P.Loop(icp=150e-6, r1=16e3, c1=15e-12, c2=0.75e-12, kvco=180e6, t_div=0.8e-9, t_rst=150e-12)


def test_band_power_of_an_rc_node_is_kt_over_c():
    # 4kTR into R || C: a one-pole spectrum whose integral over all frequencies is kT/C
    r, c = 4e3, 20e-15
    fp = 1 / (2 * np.pi * r * c)
    f = np.geomspace(1.0, 1e4 * fp, 2000)
    s = 4 * KT * r / (1 + (f / fp) ** 2)
    assert P.band_power(f, s, f[0], f[-1]) == pytest.approx(KT / c, rel=2e-3)
    # a band inside the table: 4kTR fp (atan(f2/fp) - atan(f1/fp))
    f1, f2 = 0.1 * fp, 3 * fp
    exact = 4 * KT * r * fp * (np.arctan(f2 / fp) - np.arctan(f1 / fp))
    assert P.band_power(f, s, f1, f2) == pytest.approx(exact, rel=1e-3)


def test_edge_jitter_of_a_noisy_ramp():
    # a ramp of slew SR through its switching level with a noise voltage v_n (slow against the
    # edge) crosses the level at a time whose spread is v_n / SR
    rng = np.random.RandomState(7)
    sr, vn = 20e-3 / 1e-12, 2e-3                   # 20 mV/ps, 2 mV rms
    t = np.arange(-50, 51) * 1e-12
    tc = []
    for n in rng.normal(0.0, vn, 4000):
        x = sr * t + n
        k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0][0]
        tc.append(t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k]))
    assert np.std(tc) == pytest.approx(P.edge_jitter(vn, sr), rel=0.05)
    assert P.edge_jitter(vn, -sr) == pytest.approx(vn / sr)        # a falling edge alike


def test_chain_adds_variances():
    assert P.chain_jitter([3e-13, 4e-13]) == pytest.approx(5e-13)
    assert P.chain_jitter([1e-13] * 9) == pytest.approx(3e-13)


def test_edge_noise_density_integrates_to_the_edge_variance():
    # a white sequence of edge errors at edges_per_cycle edges a cycle: its one-sided density
    # over 0..f_e/2 integrates to (2 pi f0 sigma)^2, and a simulated sequence's periodogram agrees
    f0, sig = 4e9, 50e-15
    for edges in (1, 2):
        fe = edges * f0
        s = P.edge_noise_output(sig, f0, edges)
        assert s * fe / 2 == pytest.approx((2 * np.pi * f0 * sig) ** 2, rel=1e-12)
        rng = np.random.RandomState(3)
        th = 2 * np.pi * f0 * rng.normal(0.0, sig, 2 ** 16)
        per = np.abs(np.fft.rfft(th)) ** 2 * 2 / (fe * len(th))     # one-sided periodogram
        assert np.mean(per[1:-1]) == pytest.approx(s, rel=0.03)


def test_spot_noise_is_straight_on_log_axes():
    tab = [(1e3, 1e-6), (1e5, 1e-7)]                     # 1/sqrt(f) between the points
    assert P.spot_noise(1e4, tab) == pytest.approx(1e-6 / np.sqrt(10), rel=1e-12)
    assert P.spot_noise(1e2, tab) == pytest.approx(1e-6)   # flat beyond the ends
    assert P.spot_noise(1e7, tab) == pytest.approx(1e-7)


def test_pushing_gives_frequency_noise_over_f_squared():
    # white x of 100 nV/sqrt(Hz) through 200 MHz/V: S_f = 400 Hz^2/Hz, S_phi = 400 / f^2
    tab = [(1e2, 100e-9), (1e10, 100e-9)]
    f = np.array([1e4, 1e6, 1e7])
    assert P.pushing_noise(f, tab, 200e6) == pytest.approx((200e6 * 100e-9) ** 2 / f ** 2, rel=1e-12)
    # the same as a simulated frequency noise integrated into phase (a random walk)
    rng = np.random.RandomState(5)
    fs, n = 1e9, 2 ** 18
    df = 200e6 * rng.normal(0.0, 100e-9 * np.sqrt(fs / 2), n)   # white, one-sided density (100n)^2
    ph = 2 * np.pi * np.cumsum(df) / fs
    w = np.hanning(n)
    per = np.abs(np.fft.rfft((ph - np.mean(ph)) * w)) ** 2 * 2 / (fs * np.sum(w ** 2))
    fr = np.fft.rfftfreq(n, 1 / fs)
    m = (fr > 2e6) & (fr < 2e7)
    ratio = np.mean(per[m] * fr[m] ** 2) / (200e6 * 100e-9) ** 2
    assert ratio == pytest.approx(1.0, rel=0.15)


def _sources(sigma_pfd, sigma_div, sigma_buf=30e-15, pushed=None):
    f = np.geomspace(1e3, 1e9, 400)
    return f, J.noise_by_source(loop(), f, np.full_like(f, 1e-15), sigma_pfd, np.full_like(f, 1e-24),
                                sigma_div, sigma_buf, 1e-4 / f ** 2, pushed=pushed)


def test_divider_share_is_its_own_not_the_pfds():
    # review T3: the divider's share follows the divider's own figure and not the PFD's
    f, a = _sources(sigma_pfd=100e-15, sigma_div=500e-15)
    _, b = _sources(sigma_pfd=300e-15, sigma_div=500e-15)
    _, c = _sources(sigma_pfd=100e-15, sigma_div=1000e-15)
    jit = lambda s: P.jitter_rms(f, s, 10e3, 40e6, 4e9)  # noqa: E731
    assert jit(a["divider"]) == pytest.approx(jit(b["divider"]), rel=1e-12)
    assert jit(b["pfd"]) == pytest.approx(3 * jit(a["pfd"]), rel=1e-9)
    assert jit(c["divider"]) == pytest.approx(2 * jit(a["divider"]), rel=1e-9)
    assert abs(jit(a["divider"]) / jit(a["pfd"]) - 1) > 0.5
    # one divider edge a reference cycle against the PFD's two paths
    _, d = _sources(sigma_pfd=400e-15, sigma_div=400e-15)
    assert jit(d["pfd"]) == pytest.approx(np.sqrt(2) * jit(d["divider"]), rel=1e-9)


def test_buffers_and_pushed_sources_take_their_own_figures():
    tab = [(1e3, 1e-6), (1e9, 1e-9)]
    f, a = _sources(100e-15, 500e-15, 30e-15, pushed={"bgr": (tab, 1e8), "idac": (tab, 2e8)})
    _, b = _sources(100e-15, 500e-15, 60e-15, pushed={"bgr": (tab, 1e8), "idac": (tab, 4e8)})
    jit = lambda s: P.jitter_rms(f, s, 10e3, 40e6, 4e9)  # noqa: E731
    assert jit(b["buffers"]) == pytest.approx(2 * jit(a["buffers"]), rel=1e-9)
    assert jit(b["idac"]) == pytest.approx(2 * jit(a["idac"]), rel=1e-9)
    assert jit(b["bgr"]) == pytest.approx(jit(a["bgr"]), rel=1e-12)
    # a pushed source is shaped as the oscillator's own phase: |E|^2 k^2 x^2 / f^2
    e2 = np.abs(P.error_transfer(loop(), f)) ** 2
    assert a["bgr"] == pytest.approx(e2 * (1e8 * P.spot_noise(f, tab)) ** 2 / f ** 2, rel=1e-12)
