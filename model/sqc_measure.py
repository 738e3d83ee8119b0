"""Measuring code of sanquadclock: frequency, I/Q phase and duty from transient waveforms.

Definitions (the plan, section Quadrature: sense, trim and duty):
- frequency: whole cycles of the differential signal p - n between its first and last
  rising zero crossing in the window, f = N / (t_N - t_0);
- I/Q phase: the fundamentals of I - Ib and Q - Qb over a whole number of periods,
  phase_lag = arg(I1) - arg(Q1), folded into (-180, 180] degrees: +90 when the outputs
  run I, Q, Ib, Qb (Q lags I by a quarter period), -90 in the other order;
  the error is |phase_lag| - 90 (signed: positive when I and Q are further apart
  than a quarter period);
- duty: share of each period, rising to rising crossing, during which p - n > 0,
  averaged over whole cycles.

Samples may be non-uniform in time (a SPICE transient); crossings are found by linear
interpolation and the Fourier integrals by the trapezoid rule on the samples.
Bad input (too few cycles, no crossings, NaN, unsorted time) raises MeasureError:
this module never returns a number it could not measure.
"""
import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the asked figure."""


def _clean(t, *xs):
    t = np.asarray(t, dtype=float)
    out = [np.asarray(x, dtype=float) for x in xs]
    if t.ndim != 1 or t.size < 3:
        raise MeasureError("time vector is empty or too short")
    for x in out:
        if x.shape != t.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(x)):
            raise MeasureError("signal holds NaN or infinity")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not finite and strictly increasing")
    return t, out


def crossings(t, x, edge="rise", level=0.0):
    """Times where x crosses level, rising ('rise') or falling ('fall'), by linear interpolation."""
    t, (x,) = _clean(t, x)
    y = x - level
    if edge == "rise":
        k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    elif edge == "fall":
        k = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def _cycles(t, d, min_cycles):
    r = crossings(t, d, "rise")
    if r.size < min_cycles + 1:
        raise MeasureError(f"{max(r.size - 1, 0)} whole cycles found, at least {min_cycles} needed")
    return r


def frequency(t, p, n=None, min_cycles=4):
    """Mean frequency (Hz) of p - n over the whole cycles in the window."""
    d = np.asarray(p, float) - (0.0 if n is None else np.asarray(n, float))
    r = _cycles(t, d, min_cycles)
    return (r.size - 1) / (r[-1] - r[0])


def duty(t, p, n=None, min_cycles=4):
    """Mean duty cycle (0..1) of p - n at its zero crossings, over whole cycles."""
    d = np.asarray(p, float) - (0.0 if n is None else np.asarray(n, float))
    r = _cycles(t, d, min_cycles)
    f = crossings(t, d, "fall")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        inside = f[(f > a) & (f < b)]
        if inside.size != 1:
            raise MeasureError("a cycle without exactly one falling crossing (glitch or no signal)")
        highs.append((inside[0] - a) / (b - a))
    return float(np.mean(highs))


def fundamental(t, x, t0, period, cycles):
    """Complex amplitude of the fundamental of x over [t0, t0 + cycles * period]."""
    t, (x,) = _clean(t, x)
    t1 = t0 + cycles * period
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the Fourier window runs outside the waveform")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    xs = np.interp(grid, t, x)
    w = 2 * np.pi / period
    return 2.0 / (t1 - t0) * np.trapezoid(xs * np.exp(-1j * w * grid), grid)


def iq_phase(t, i, ib, q, qb, min_cycles=4):
    """Phase lag of Q behind I in degrees, (-180, 180], from the fundamentals of I - Ib, Q - Qb.
    Returns (lag_deg, order, err_deg): order +1 for I, Q, Ib, Qb and -1 for I, Qb, Ib, Q;
    err_deg = |lag| - 90."""
    t, (i, ib, q, qb) = _clean(t, i, ib, q, qb)
    di, dq = i - ib, q - qb
    r = _cycles(t, di, min_cycles)
    _cycles(t, dq, min_cycles)
    n = r.size - 1
    period = (r[-1] - r[0]) / n
    a_i = fundamental(t, di, r[0], period, n)
    a_q = fundamental(t, dq, r[0], period, n)
    if abs(a_i) == 0 or abs(a_q) == 0:
        raise MeasureError("a fundamental of zero amplitude")
    lag = np.degrees(np.angle(a_i) - np.angle(a_q))
    lag = (lag + 180.0) % 360.0 - 180.0
    if lag == -180.0:
        lag = 180.0
    order = 1 if lag > 0 else -1
    return float(lag), order, float(abs(lag) - 90.0)


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file (pairs of time and value columns) into a dict of arrays;
    names gives the vectors in the order they were written."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, {2 * len(names)} expected")
    out = {"time": data[:, 0]}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out
