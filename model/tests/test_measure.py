"""Unit tests of the measuring code on synthetic quadrature signals with known offsets."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sqc_measure as m  # noqa: E402

F = 4.0e9
T = 1 / F


def grid(cycles=20, seed=0):
    """A non-uniform time grid, as a SPICE transient gives (1-5 ps steps), fixed seed."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 5e-12, size=int(cycles * T / 1e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= cycles * T]


def clock(t, phase_deg, duty=0.5, edge_ps=15.0, amp=0.4, cm=1.5):
    """A CML-like clock pair (p, n): rising differential crossing at phase_deg of the
    period, high for duty of the period, tanh edges."""
    ph = ((t * F - phase_deg / 360.0) % 1.0)
    # distance in time to the nearest rising (ph=0) and falling (ph=duty) crossing
    s = np.where(ph < duty, 1.0, -1.0)
    dr = np.minimum(ph, 1 - ph) * T
    df = np.abs(ph - duty) * T
    dist = np.minimum(dr, df)
    d = s * np.tanh(dist / (edge_ps * 1e-12))
    return cm + amp * d / 2, cm - amp * d / 2


@pytest.mark.parametrize("lag", [90.0, 88.0, 92.5, 80.0, 100.0])
@pytest.mark.parametrize("order", [1, -1])
def test_phase_known_offsets_both_orders(lag, order):
    t = grid()
    i, ib = clock(t, 0.0)
    q, qb = clock(t, order * lag)  # Q's rising crossing lag degrees after I's (order +1)
    got, o, err = m.iq_phase(t, i, ib, q, qb)
    assert o == order
    assert got == pytest.approx(order * lag, abs=0.02)
    assert err == pytest.approx(lag - 90.0, abs=0.02)


def test_phase_of_sinusoids_with_added_duty_error():
    # A duty error of the Q pair moves its crossings but not the phase of its fundamental
    # when the distortion is symmetric: the mean of rising and falling crossings stays put.
    t = grid()
    i, ib = clock(t, 0.0)
    q, qb = clock(t, 90.0 - 0.02 * 180, duty=0.52)   # rising edge early by half the extra width
    got, o, err = m.iq_phase(t, i, ib, q, qb)
    assert o == 1 and got == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("dc", [0.5, 0.47, 0.525, 0.4])
def test_duty_known(dc):
    t = grid()
    p, n = clock(t, 33.0, duty=dc)
    assert m.duty(t, p, n) == pytest.approx(dc, abs=1e-3)


def test_frequency():
    t = grid()
    p, n = clock(t, 10.0)
    assert m.frequency(t, p, n) == pytest.approx(F, rel=1e-5)


def test_too_few_cycles():
    t = grid(cycles=3)
    p, n = clock(t, 0.0)
    with pytest.raises(m.MeasureError, match="cycles"):
        m.frequency(t, p, n, min_cycles=4)


def test_no_crossings():
    t = grid()
    with pytest.raises(m.MeasureError):
        m.duty(t, np.ones_like(t), np.zeros_like(t))
    with pytest.raises(m.MeasureError):
        m.iq_phase(t, np.ones_like(t), np.zeros_like(t), np.ones_like(t), np.zeros_like(t))


def test_nan():
    t = grid()
    p, n = clock(t, 0.0)
    p[100] = np.nan
    with pytest.raises(m.MeasureError, match="NaN"):
        m.frequency(t, p, n)


def test_unsorted_time_and_length():
    t = grid()
    p, n = clock(t, 0.0)
    with pytest.raises(m.MeasureError):
        m.frequency(t[::-1], p, n)
    with pytest.raises(m.MeasureError):
        m.frequency(t[:-5], p, n)
