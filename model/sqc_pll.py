# ==========================================================================
# sqc_pll.py: phase-domain model of the sanquadclock loop
# ==========================================================================
"""The loop's equations (s in rad/s, f in Hz, phases in rad, times in s).

    Z_lpf(s) = (1 + s R1 C1) / ( s (C1 + C2) (1 + s R1 Cs) ),   Cs = C1 C2 / (C1 + C2)
    G(s)     = (I_cp / 2 pi) Z_lpf(s) (2 pi K_VCO / s) / N  exp(-s (t_div + T_ref / 2))
    H(s)     = N G / (1 + G)        reference (and divider, PFD, pump) phase to output phase
    E(s)     = 1 / (1 + G)          oscillator phase to output phase (the loop's high pass)

t_div is the divider's delay (the feedback edge is late by it), T_ref/2 the delay of sampling
the phase once a reference period (a zero-order hold).  The bandwidth is the unity-gain
frequency of G and the phase margin is 180 deg + arg G there.
"""
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

K_BOLTZMANN = 1.380649e-23
TWO_PI = 2.0 * np.pi


@dataclass
class Loop:
    icp: float                  # pump current (A), mean of up and down at the lock point
    r1: float                   # filter: series resistor (Ohm)
    c1: float                   #         series capacitor (F)
    c2: float                   #         shunt capacitor on vc (F)
    kvco: float                 # local oscillator gain at the lock point (Hz/V)
    n: int = 32                 # feedback division
    f_ref: float = 125e6        # reference frequency (Hz)
    t_div: float = 0.0          # divider delay, oscillator edge to feedback edge (s)
    sampling: bool = True       # include the reference sampling delay T_ref/2
    # Large-signal parts for the cycle-by-cycle model (None: the linear values above)
    f_of_vc: Optional[Callable] = None      # oscillator frequency (Hz) against vc (V)
    i_up_of_vc: Optional[Callable] = None   # pump up current (A) against vc
    i_dn_of_vc: Optional[Callable] = None   # pump down current (A) against vc
    t_rst: float = 0.0          # PFD reset pulse: both outputs high for t_rst after the later edge

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def delay(self):
        return self.t_div + (0.5 * self.t_ref if self.sampling else 0.0)


# ---------------------------------------------------------------- frequency domain
def z_lpf(loop, s):
    """Filter impedance seen by the pump (Ohm)."""
    s = np.asarray(s, dtype=complex)
    cs = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    return (1 + s * loop.r1 * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r1 * cs))


def open_loop(loop, f):
    """G(j 2 pi f)."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return (loop.icp / TWO_PI) * z_lpf(loop, s) * (TWO_PI * loop.kvco / s) / loop.n * np.exp(-s * loop.delay)


def closed_loop(loop, f):
    """H = N G / (1 + G): reference phase to output phase."""
    g = open_loop(loop, f)
    return loop.n * g / (1 + g)


def error_transfer(loop, f):
    """E = 1 / (1 + G): oscillator phase to output phase."""
    return 1.0 / (1 + open_loop(loop, f))


def unity_gain(loop, f_lo=1e3, f_hi=None):
    """(f_c in Hz, phase margin in deg): |G(j 2 pi f_c)| = 1, PM = 180 + arg G there."""
    from scipy.optimize import brentq
    f_hi = f_hi or 0.5 * loop.f_ref
    lg = lambda x: np.log(np.abs(open_loop(loop, np.exp(x))))
    a, b = np.log(f_lo), np.log(f_hi)
    if lg(a) < 0 or lg(b) > 0:
        raise ValueError("no unity-gain crossing between f_lo and f_hi")
    fc = float(np.exp(brentq(lg, a, b, xtol=1e-12)))
    # arg G unwrapped from low frequency (G starts at -180 deg: two integrators)
    ff = np.geomspace(f_lo, fc, 400)
    ph = np.unwrap(np.angle(open_loop(loop, ff)))
    ph -= TWO_PI * np.round((ph[0] + np.pi) / TWO_PI)     # -180 deg at f_lo
    return fc, float(180.0 + np.degrees(ph[-1]))


# ---------------------------------------------------------------- noise
def jitter_rms(f, s_phi, f1=10e3, f2=40e6, f0=4.0e9):
    """rms jitter (s) of a one-sided phase-noise density s_phi (rad^2/Hz) on grid f, from f1 to
    f2 (trapezoid rule on a log grid), at carrier f0: sqrt(int S_phi df) / (2 pi f0)."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    m = (f >= f1) & (f <= f2)
    return float(np.sqrt(np.trapezoid(s_phi[m], f[m])) / (TWO_PI * f0))


def dbc_to_sphi(l_dbc):
    """Single-sideband L(f) in dBc/Hz to the one-sided phase density S_phi = 2 10^(L/10)."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc) / 10.0)


def sphi_to_dbc(s_phi):
    return 10.0 * np.log10(np.asarray(s_phi) / 2.0)


def loglog_interp(f, pts):
    """L(f) (dB) through the points [(f_k, L_k)], straight on log f, flat beyond the ends."""
    fk = np.log10([p[0] for p in pts])
    lk = np.array([p[1] for p in pts], dtype=float)
    return np.interp(np.log10(f), fk, lk)


def pump_noise_input(loop, s_i):
    """PFD/pump output current noise s_i (A^2/Hz, time-averaged in lock) as an equivalent
    reference phase density (rad^2/Hz): a phase error theta gives I_cp theta / 2 pi."""
    return np.asarray(s_i) * (TWO_PI / loop.icp) ** 2


def timing_noise_input(loop, sigma_t, edges=1):
    """White edge jitter sigma_t (s rms, independent at each of `edges` edges a reference
    cycle) as a reference phase density (rad^2/Hz), sampled at f_ref: 2 sigma_theta^2 / f_ref."""
    sigma_theta = TWO_PI * loop.f_ref * sigma_t
    return 2.0 * edges * sigma_theta ** 2 / loop.f_ref * np.ones(1)


def band_power(f, s, f1, f2):
    """int_{f1}^{f2} s df of a one-sided density s (units^2/Hz) tabulated on a rising (log)
    grid f, by the trapezoid rule in ln f: int s f d(ln f).  The ends are interpolated."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    lf = np.log(f)
    a, b = np.log(max(f1, f[0])), np.log(min(f2, f[-1]))
    if not a < b:
        raise ValueError("band_power: the band lies outside the table")
    x = np.concatenate(([a], lf[(lf > a) & (lf < b)], [b]))
    y = np.interp(x, lf, s * f)
    return float(np.trapezoid(y, x))


def edge_jitter(v_rms, slew):
    """A stage's edge jitter (s rms): the noise voltage at its output at the switching point
    (V rms, over the band the edge sees) over the edge's slew rate there (V/s):
        sigma_t = v_n / |dv/dt|."""
    return float(v_rms) / abs(float(slew))


def chain_jitter(sigmas):
    """Edge jitter (s rms) of a chain of stages with independent noise, one edge each in the
    path: sigma^2 = sum of sigma_k^2."""
    return float(np.sqrt(np.sum(np.square(np.asarray(sigmas, dtype=float)))))


def edge_noise_output(sigma_t, f0, edges_per_cycle=2):
    """White edge jitter sigma_t (s rms, independent at each edge) of a clock at f0 whose
    edges_per_cycle edges a cycle are used, as its one-sided phase density (rad^2/Hz): a white
    sequence of variance sigma_theta^2 = (2 pi f0 sigma_t)^2 at the rate f_e = edges f0 has the
    one-sided density 2 sigma_theta^2 / f_e over 0..f_e/2."""
    sigma_theta = TWO_PI * f0 * sigma_t
    return 2.0 * sigma_theta ** 2 / (edges_per_cycle * f0)


def spot_noise(f, table):
    """A spot-noise table [(f_k, x_k)] (x in V/sqrt(Hz) or A/sqrt(Hz)) at f: straight on log x
    against log f between the points, flat beyond the ends."""
    fk = np.log([p[0] for p in table])
    xk = np.log([p[1] for p in table])
    return np.exp(np.interp(np.log(np.asarray(f, dtype=float)), fk, xk))


def pushing_noise(f, table, k_push):
    """A bias or supply source's phase density at the oscillator (rad^2/Hz): its spot noise
    x(f) (a table, see spot_noise) moves the frequency by k_push x (k_push in Hz per unit of x,
    the measured pushing), a frequency noise S_f = k_push^2 x^2 (Hz^2/Hz), and phase is the
    integral of frequency:
        S_phi(f) = k_push^2 x(f)^2 / f^2.
    The loop then shapes it as the oscillator's own phase ('vco' in shaped)."""
    f = np.asarray(f, dtype=float)
    return (k_push * spot_noise(f, table)) ** 2 / f ** 2


def r1_noise_output(loop, f, temp_c=27.0):
    """R1's thermal noise at the output (rad^2/Hz): 4kTR1 in series with R1, divided onto vc
    by the capacitors, vc(s) = v_n C1 / (C1 + C2 + s R1 C1 C2), then 2 pi K_VCO / s E(s)."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    sv = 4 * K_BOLTZMANN * (temp_c + 273.15) * loop.r1
    to_vc = loop.c1 / (loop.c1 + loop.c2 + s * loop.r1 * loop.c1 * loop.c2)
    return sv * np.abs(to_vc * TWO_PI * loop.kvco / s * error_transfer(loop, f)) ** 2


def shaped(loop, f, source, s_in):
    """A source's density at the output (rad^2/Hz at f_out = N f_ref).
    source: 'input' (reference, PFD, pump, divider: referred to the reference phase),
            'vco' (oscillator phase), 'output' (after the loop: buffers)."""
    f = np.asarray(f, dtype=float)
    if source == "input":
        return np.asarray(s_in) * np.abs(closed_loop(loop, f)) ** 2
    if source == "vco":
        return np.asarray(s_in) * np.abs(error_transfer(loop, f)) ** 2
    if source == "output":
        return np.asarray(s_in) * np.ones_like(f)
    raise ValueError(source)


# ---------------------------------------------------------------- time domain, linear
def linear_step_response(loop, step_s, n_cycles):
    """The linear model's edge offset fb - ref (s) at each reference edge k = 1..n_cycles
    after a reference step of step_s (the reference advanced by step_s), from
    E(s) = 1/(1+G(s)) on a fine grid (inverse Laplace by the Talbot contour)."""
    t = np.arange(1, n_cycles + 1) * loop.t_ref
    return np.array([step_s * _talbot(lambda s: _err_laplace(loop, s) / s, tk) for tk in t])


def _err_laplace(loop, s):
    g = (loop.icp / TWO_PI) * z_lpf(loop, s) * (TWO_PI * loop.kvco / s) / loop.n * np.exp(-s * loop.delay)
    return 1.0 / (1 + g)


def _talbot(F, t, m=32):
    """Fixed Talbot inversion of the Laplace transform F at time t > 0 (Abate and Valko)."""
    k = np.arange(1, m)
    theta = k * np.pi / m
    cot = 1.0 / np.tan(theta)
    delta = np.concatenate(([2.0 * m / 5.0], 2.0 * k * np.pi / 5.0 * (cot + 1j)))
    gamma = np.concatenate(([0.5 * np.exp(delta[0])],
                            (1 + 1j * theta * (1 + cot ** 2) - 1j * cot) * np.exp(delta[1:])))
    vals = np.array([F(d / t) for d in delta])
    return float(0.4 / t * np.sum(np.real(gamma * vals)))


# ---------------------------------------------------------------- time domain, cycle by cycle
class _Filter:
    """R1-C1 in series, C2 across: state vc (on C2) and vz (on C1), exact for a constant current.
    Total charge Q = C2 vc + C1 vz moves by i h; the difference d = vc - vz relaxes with
    tau = R1 C1 C2 / (C1 + C2) towards i tau / C2."""

    def __init__(self, loop, vc, vz):
        self.r1, self.c1, self.c2 = loop.r1, loop.c1, loop.c2
        self.tau = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
        self.vc, self.vz = vc, vz

    def advance(self, i, h):
        """Move on by h with current i into vc; returns the integral of vc over h (V s)."""
        c1, c2, tau = self.c1, self.c2, self.tau
        ctot = c1 + c2
        q = c2 * self.vc + c1 * self.vz
        d = self.vc - self.vz
        e = np.exp(-h / tau)
        d_inf = i * tau / c2
        d_new = d_inf + (d - d_inf) * e
        int_d = d_inf * h + (d - d_inf) * tau * (1 - e)
        int_q = q * h + 0.5 * i * h * h
        q_new = q + i * h
        self.vc = (q_new + c1 * d_new) / ctot
        self.vz = (q_new - c2 * d_new) / ctot
        return (int_q + c1 * int_d) / ctot

    def peek_vc(self, i, h):
        c1, c2, tau = self.c1, self.c2, self.tau
        q = c2 * self.vc + c1 * self.vz + i * h
        d_inf = i * tau / c2
        d = d_inf + (self.vc - self.vz - d_inf) * np.exp(-h / tau)
        return (q + c1 * d) / (c1 + c2)

    def peek_int(self, i, h):
        c1, c2, tau = self.c1, self.c2, self.tau
        q = c2 * self.vc + c1 * self.vz
        d = self.vc - self.vz
        d_inf = i * tau / c2
        e = np.exp(-h / tau)
        return (q * h + 0.5 * i * h * h + c1 * (d_inf * h + (d - d_inf) * tau * (1 - e))) / (c1 + c2)


def _large_signal(loop, vc0):
    """Frequency and pump currents as functions of vc: the measured curves where given, else
    the linear values about vc0 (f = N f_ref + K (vc - vc0), I_up = I_dn = I_cp)."""
    f_lock = loop.n * loop.f_ref
    fv = loop.f_of_vc or (lambda v: f_lock + loop.kvco * (v - vc0))
    iu = loop.i_up_of_vc or (lambda v: loop.icp)
    idn = loop.i_dn_of_vc or (lambda v: loop.icp)
    return fv, iu, idn


def simulate(loop, vc0, n_cycles, shift_of_k=None, f_offset=0.0, h_max=None, stop=None, i_ext=None):
    """Event-driven run of the charge-pump loop over n_cycles reference edges.

    The oscillator's phase (in feedback cycles) advances at (f(vc) + f_offset)/N, f_offset a
    constant (Hz) or a function of time (Hz against s: a drift of the oscillator's free-running
    frequency that the loop must track, held over each segment at its start); i_ext (A against
    s, optional) is a current into vc beside the pump's (a port's own charging as its bias
    settles), held over each segment at its start likewise; a feedback
    edge leaves the divider t_div after the phase reaches an integer.  The reference's k-th
    edge (k = 1, 2, ...) is at k T_ref - shift_of_k(k).  The PFD is tri-state: a reference
    edge sets up, a feedback edge sets dn, and both set resets both t_rst later.  The pump
    drives I_up(vc) up - I_dn(vc) dn into the filter (currents taken at a segment's start;
    segments are at most h_max, T_ref/16 by default, so a long pulse follows vc).  At t = 0 the
    filter sits at vc0 and the oscillator's phase is such that its first feedback edge leaves
    the divider at T_ref (aligned with the first reference edge when shift_of_k(1) = 0).
    stop(ref, fb) -> True ends the run early.
    Returns dict: ref and fb (edge times, in their order; the PFD pairs them by index), vc (vc
    at each reference edge), up_w and dn_w (pulse widths), vc_end, t."""
    fv, iu_f, id_f = _large_signal(loop, vc0)
    shift_of_k = shift_of_k or (lambda k: 0.0)
    off_of_t = f_offset if callable(f_offset) else (lambda x, c=float(f_offset): c)
    i_ext = i_ext or (lambda x: 0.0)
    T = loop.t_ref
    h_max = h_max or T / 16
    filt = _Filter(loop, vc0, vc0)
    n = loop.n
    t = 0.0
    theta = loop.t_div * loop.f_ref       # feedback cycles: the first edge leaves the divider at T_ref
    next_int = 1.0
    pending_fb = []                       # edges on their way through the divider
    up = dn = False
    t_up = t_dn = 0.0
    reset_at = None
    k_ref = 1
    ref_t, fb_t, vc_at, up_w, dn_w = [], [], [], [], []
    t_last = (n_cycles + 2) * T
    while k_ref <= n_cycles or (len(fb_t) < n_cycles and t < t_last):
        vc_now = filt.vc
        i = (iu_f(vc_now) if up else 0.0) - (id_f(vc_now) if dn else 0.0) + i_ext(t)
        t_ref_next = k_ref * T - shift_of_k(k_ref) if k_ref <= n_cycles else t_last
        t_fb_next = pending_fb[0] if pending_fb else np.inf
        t_rst_next = reset_at if reset_at is not None else np.inf
        h = max(min(h_max, t_ref_next - t, t_fb_next - t, t_rst_next - t), 0.0)
        f0 = fv(vc_now) + off_of_t(t)
        k_loc = loop.kvco if loop.f_of_vc is None else _slope(fv, vc_now)

        def theta_at(x):  # phase after x, f linearised about vc_now
            return theta + (f0 * x + k_loc * (filt.peek_int(i, x) - vc_now * x)) / n
        crossing = False
        if h > 0 and theta_at(h) >= next_int:
            a, b = 0.0, h
            x = h * (next_int - theta) / max(theta_at(h) - theta, 1e-30)
            for _ in range(60):               # safeguarded Newton on theta(x) = next_int
                g = theta_at(x) - next_int
                if abs(g) < 1e-13:
                    break
                if g > 0:
                    b = x
                else:
                    a = x
                dg = (f0 + k_loc * (filt.peek_vc(i, x) - vc_now)) / n
                xn = x - g / dg if dg > 0 else 0.5 * (a + b)
                x = xn if a < xn < b else 0.5 * (a + b)
            h = x
            crossing = True
        iv = filt.advance(i, h)
        theta += (f0 * h + k_loc * (iv - vc_now * h)) / n
        t += h
        if crossing:
            theta = next_int
            next_int += 1.0
            pending_fb.append(t + loop.t_div)
        if k_ref <= n_cycles and abs(t - t_ref_next) < 1e-15:
            ref_t.append(t)
            vc_at.append(filt.vc)
            k_ref += 1
            if not up:
                up, t_up = True, t
        if pending_fb and abs(t - pending_fb[0]) < 1e-15:
            pending_fb.pop(0)
            fb_t.append(t)
            if not dn:
                dn, t_dn = True, t
        if up and dn and reset_at is None:
            reset_at = t + loop.t_rst
        if reset_at is not None and t >= reset_at - 1e-15:
            up_w.append(t - t_up)
            dn_w.append(t - t_dn)
            up = dn = False
            reset_at = None
        if stop is not None and stop(ref_t, fb_t):
            break
    return {"ref": np.array(ref_t), "fb": np.array(fb_t), "vc": np.array(vc_at),
            "up_w": np.array(up_w), "dn_w": np.array(dn_w), "vc_end": filt.vc, "t": t}


def _slope(fv, v, dv=1e-3):
    return (fv(v + dv) - fv(v - dv)) / (2 * dv)


def phase_step_response(loop, step_s, n_cycles, vc0=0.9, pre_cycles=200, drift=None, i_drift=None):
    """Cycle-by-cycle response of the charge-pump loop to a reference phase step.

    Call: phase_step_response(loop, step_s, n_cycles) with loop a Loop (icp, r1, c1, c2, kvco,
    n, f_ref, t_div, t_rst; optionally the measured curves f_of_vc, i_up_of_vc, i_dn_of_vc),
    step_s the step in seconds (positive: the reference's edges come step_s earlier, so the
    reference leads and the pump first drives up) and n_cycles the reference edges to return.
    vc0 is the lock point's vc (where the measured curves are read).  drift (optional) is the
    oscillator's free-running frequency offset (Hz) against the time (s) from the step's
    reference edge: before that edge the offset holds drift(0), after it it follows drift, so
    that the loop meets the step and the change of the drift together, in lock on drift(0).
    i_drift (optional) is a current (A) into vc against the same time, held at i_drift(0)
    before the step in the same way: the oscillator's vc port charging as its bias settles.

    Returns an array of n_cycles edge offsets fb - ref (s), one at each reference edge after
    the step (element 0: the first edge after it, +step_s), less the loop's static offset in
    lock (reset pulse, up/down mismatch, divider delay: the mean over the 16 edges before the
    step), so that it starts at step_s and settles to 0: the same quantity as a transistor
    run's fb - ref edge offsets less their mean before the step.  The loop runs pre_cycles in
    lock first.  Nonlinear where the parts are: the PFD is tri-state (an offset keeps the pump
    on for all of it, and past a reference period the edges slip), the pump's currents and the
    oscillator's frequency follow vc when their curves are given."""
    t_step = (pre_cycles + 1) * loop.t_ref - step_s          # the step's reference edge
    off = _step_offsets(loop, vc0, step_s, pre_cycles, n_cycles, t_step, drift, i_drift)
    static = float(np.mean(off[pre_cycles - 16:pre_cycles]))
    return off[pre_cycles:pre_cycles + n_cycles] - static


def _step_offsets(loop, vc0, step_s, k_step, n_cycles, t0, drift, i_drift):
    """simulate() over k_step + n_cycles reference edges, the step from edge k_step + 1 on, drift
    and i_drift (optional) against the time from t0 (held at their value at 0 before it): the
    offsets fb - ref at every edge."""
    f_off = 0.0 if drift is None else (lambda t: drift(max(t - t0, 0.0)))
    i_off = None if i_drift is None else (lambda t: i_drift(max(t - t0, 0.0)))
    res = simulate(loop, vc0, k_step + n_cycles,
                   shift_of_k=lambda k: step_s if k > k_step else 0.0, f_offset=f_off, i_ext=i_off)
    m = min(len(res["ref"]), len(res["fb"]))
    if m < k_step + n_cycles:
        raise RuntimeError("step response: feedback edges missing (a cycle slip)")
    return res["fb"][:m] - res["ref"][:m]


def start_step_response(loop, step_s, n_cycles, vc0, k_step=1, drift=None, i_drift=None):
    """The same phase step met from a start, as a transistor run meets it: the loop starts at
    t = 0 with the filter at vc0 (both capacitors) and its first feedback edge on its first
    reference edge (at T_ref), the reference's edges from edge k_step + 1 on come step_s early,
    and the oscillator's free-running offset drift(x) (Hz) and a current i_drift(x) (A) into vc
    follow the time x from the first reference edge (held at their value at 0 before it): what
    the oscillator and its vc port did on their own from the same start.

    Returns n_cycles edge offsets fb - ref (s) from the step's edge on (element 0: +step_s),
    less the offset at the edges before the step (their mean), the transistor bench's measure."""
    off = _step_offsets(loop, vc0, step_s, k_step, n_cycles, loop.t_ref, drift, i_drift)
    return off[k_step:k_step + n_cycles] - float(np.mean(off[:k_step]))
