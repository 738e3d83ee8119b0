# ==========================================================================
# sqc_vco_noise.py: oscillator phase noise from its ISF and sources
# ==========================================================================
"""A charge q injected at phase x of the cycle (x in [0, 1), from the rising zero crossing of
the tank's differential voltage) shifts the oscillator's phase by h(x) q for good (h in rad/C:
the impulse sensitivity function in absolute units).  A noise current i_n with one-sided
density S_i(x, f) (cyclostationary: its value at the cycle's bias point x) then gives

    white:   S_phi(df) = < h(x)^2 S_i,w(x) > / (2 pi df)^2
    flicker: S_phi(df) = ( < h(x) sqrt(S_i,1/f(x, 1 Hz)) > )^2 / df / (2 pi df)^2

with < > the mean over the cycle, and L(df) = S_phi / 2.  The figure of merit in the reference
design's normalisation (A Phase-Noise Reduction Technique for Quadrature LC-VCO with
Phase-to-Amplitude Noise Conversion, Figure 11.3.6, quoted at a 2 MHz offset):

    FOM = 20 log10(f_o / df) - L(df) - 10 log10(P / 1 mW)
"""
import numpy as np

TWO_PI = 2.0 * np.pi


def rising_crossings(t, v):
    """Times of the rising zero crossings of v(t), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def isf_from_kicks(t, signals, t_kicks, q, settle_cycles=2.5):
    """The ISF h(x) (rad/C) from one transient with small charge kicks.

    signals: differential tank voltages whose common phase is read (e.g. [ip - in, qp - qn]);
    t_kicks: the kicks' centre times, at least a few cycles apart; q: charge of each kick (C).
    For each kick, each signal's rising crossings between the kicks before and after it (less
    settle_cycles after a kick, where the amplitude recovers) are fitted with one period each
    side; the shift of the fitted edge at the kick, within half a period, is the phase step,
    -2 pi dt / T.  The phase
    x of the kick is read from the first signal's last crossing before it.  Returns (x, h)."""
    t_kicks = np.asarray(t_kicks, dtype=float)
    cr = [rising_crossings(t, s) for s in signals]
    period = float(np.median(np.diff(cr[0])))
    xs, hs = [], []
    for k in range(1, len(t_kicks) - 1):
        tk = t_kicks[k]
        lo_b, hi_b = t_kicks[k - 1] + settle_cycles * period, tk
        lo_a, hi_a = tk + settle_cycles * period, t_kicks[k + 1]
        steps = []
        for c in cr:
            b = c[(c > lo_b) & (c < hi_b)]
            a = c[(c > lo_a) & (c < hi_a)]
            if len(b) < 2 or len(a) < 2:
                raise ValueError("too few cycles between kicks to read the phase step")
            tb = _edge_at(b, tk, period)
            ta = _edge_at(a, tk, period)
            # a small kick moves the edge by a small part of a period: the two fits may round to
            # neighbouring edges when the kick falls half a period from one, so the shift is
            # taken modulo the period, into [-T/2, T/2)
            d = (ta - tb) / period
            steps.append(-TWO_PI * (d - np.floor(d + 0.5)))
        before = cr[0][cr[0] <= tk]
        xs.append(((tk - before[-1]) / period) % 1.0)
        hs.append(np.mean(steps) / q)
    order = np.argsort(xs)
    return np.array(xs)[order], np.array(hs)[order]


def _edge_at(c, tk, period):
    """Time of the edge nearest tk, extrapolated from crossings c by a line fit n -> t."""
    n = np.round((c - c[0]) / period)
    slope, icpt = np.polyfit(n, c, 1)
    n_k = np.round((tk - icpt) / slope)
    return icpt + slope * n_k


def periodic_interp(x_new, x, y):
    """y(x) on [0, 1), periodic, linearly interpolated at x_new."""
    x = np.asarray(x)
    y = np.asarray(y)
    xe = np.concatenate((x - 1.0, x, x + 1.0))
    ye = np.concatenate((y, y, y))
    return np.interp(np.asarray(x_new) % 1.0, xe, ye)


def phase_noise(f, x_h, h, x_s, s_white, s_flicker_1hz=None, s_const=0.0, cores=2):
    """S_phi(f) (rad^2/Hz) of the free-running oscillator.
    x_h, h: the ISF; x_s: the bias points' phases; s_white[j], s_flicker_1hz[j]: the sources'
    differential current densities (A^2/Hz) there (white part, and 1/f part at 1 Hz);
    s_const: a stationary source across the tank (the coil's loss, A^2/Hz);
    cores: identical cores with the same ISF (2: I and Q)."""
    f = np.asarray(f, dtype=float)
    hs = periodic_interp(x_s, x_h, h)
    white = np.mean(hs ** 2 * np.asarray(s_white)) + np.mean(h ** 2) * s_const
    out = cores * white / (TWO_PI * f) ** 2
    if s_flicker_1hz is not None:
        c0 = np.mean(hs * np.sqrt(np.maximum(np.asarray(s_flicker_1hz), 0.0)))
        out = out + cores * c0 ** 2 / f / (TWO_PI * f) ** 2
    return out


def fom_db(l_dbc, f_off, f0, power_w):
    """Figure of merit (dB): 20 log10(f0/f_off) - L(f_off) - 10 log10(P/1 mW)."""
    return 20 * np.log10(f0 / f_off) - l_dbc - 10 * np.log10(power_w / 1e-3)
