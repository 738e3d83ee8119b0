# ==========================================================================
# sqc_plant.py: behavioural plant the logic's benches close around
# ==========================================================================
import heapq
import math
import random
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

F_REF = 125e6  # Hz (specification)
N_DIV = 32     # fb = f_osc / 32, d16 = f_osc / 16


def load_case(corner):
    """A corner's stated figures (tests/cases/plant_<corner>.toml)."""
    with open(CASES / f"plant_{corner}.toml", "rb") as fh:
        return tomllib.load(fh)


class Tuning:
    """The QVCO's band table f(band, vc) and its local gain K_VCO.

    Normalised tank capacitance, 1 at the lock band and vc of the case:
        c(b, vc) = 1 + beta (b - b_lock) - v(vc)
        f(b, vc) = f_target / sqrt(c)
    The varactor term v(vc) integrates the local gain K(vc) measured at the window's low end,
    middle and high end (a parabola through the three):
        v(vc) = (2 / f_target) * integral from vc_lock to vc of K(u) du
    so that df/dvc = f K(vc) / (f_target c), which is K(vc) at the lock point. beta, the
    capacitance a band step adds, is fitted (least squares in ln f) to range_low (band 15,
    window low end) and range_high (band 0, window high end).
    """

    def __init__(self, case):
        o, w = case["osc"], case["window"]
        self.f0 = o["f_target_ghz"] * 1e9
        self.b0 = o["lock_band"]
        self.v0 = o["lock_vc"]
        self.vlo, self.vhi = w["vc_lo"], w["vc_hi"]
        vm = 0.5 * (self.vlo + self.vhi)
        k = np.array(o["kvco_mhz_per_v"]) * 1e6
        self.kpoly = np.polyfit([self.vlo, vm, self.vhi], k, 2)
        self.kint = np.polyint(self.kpoly)
        # least squares for beta: ln f_meas = ln f0 - 0.5 ln(1 + beta db - v)
        pts = [(15, self.vlo, o["range_low_ghz"] * 1e9), (0, self.vhi, o["range_high_ghz"] * 1e9)]
        betas = np.linspace(0.0, 0.1, 20001)
        err = np.zeros_like(betas)
        for b, vc, fm in pts:
            c = 1 + betas * (b - self.b0) - self.v(vc)
            err += (np.log(fm) - (np.log(self.f0) - 0.5 * np.log(np.maximum(c, 1e-6)))) ** 2
        self.beta = float(betas[np.argmin(err)])
        self.fit_rms = math.sqrt(float(err.min()) / len(pts))  # in ln f

    def k(self, vc):
        """Local gain at the lock band, Hz/V."""
        return float(np.polyval(self.kpoly, vc))

    def v(self, vc):
        return 2.0 / self.f0 * float(np.polyval(self.kint, vc) - np.polyval(self.kint, self.v0))

    def c(self, band, vc):
        return 1.0 + self.beta * (band - self.b0) - self.v(vc)

    def f(self, band, vc):
        return self.f0 / math.sqrt(self.c(band, vc))

    def kvco(self, band, vc):
        return self.f(band, vc) * self.k(vc) / (self.f0 * self.c(band, vc))

    def count(self, band, vc, win=128):
        """The band search's ideal count: divide-by-16 edges over win reference cycles."""
        return self.f(band, vc) / 16.0 * win / F_REF


class Detector:
    """The I/Q detector's decision against the trim code and the chop phase.

    The trim is segmented (architecture: Trim, second cut): code = {c, f}, c = code >> 6 the
    coarse code (c units on core I's main tank, 15 - c on Q's) and f = code & 63 the fine code
    (the tapped bank: f on I's, 63 - f on Q's); both add C to I's tank as they rise. The main
    tanks differ by m (I's C less Q's, % of C_m) at the mid code {8, 32}, and the error of Q's lag
    behind I at the outputs, from 90 deg, is the coupling times the tanks' whole difference:
        e(c, f) = k (m + s_c (c - c_mid) + s_f (f - f_mid))
    k the I/Q coupling (deg per 1 % of C_m), s_c and s_f the coarse and fine steps (% of C_m of
    I-Q difference a code). The multiplier's output is -s p e + o: chop turns the sign of the
    phase term (s = +1 with Q, -1 with Qb) but not of the offset o after the multiplier; p = -1
    when the outputs run in the wrong order (Q inverted). The phase term's sign is the design's
    (the iq bench's DIR = 1, rtl/sqc_trim.sv's V_BELOW): below the null (e < 0) chop 0 decides
    1 and chop 1 decides 0. The clocked comparator adds a Gaussian noise n each decision:
        dec = (-s p e + o + n > 0)
    The two cores hold each other in lock only while the tanks' whole difference e / k lies
    within the mutual locking range, +-lock_pct % of C_m (None: everywhere, the default); past
    it they slip, the detector's average carries no phase term and dec = (o + n > 0) in either
    chop phase (design note: trim, the two cores slip at the trim's ends at ss).
    A case gives m as the untrimmed error e(c_mid, f_mid) in deg (m = e / k), or in % of C_m.
    """

    def __init__(self, case, rng, offset_deg=None, untrimmed_deg=None, mismatch_pct=None,
                 lock_pct=None):
        q = case["iq"]
        self.k = q["coupling_deg_per_pct"]
        self.s_c = q["coarse_step_pct"]
        self.s_f = q["fine_step_pct"]
        self.c_mid = q["coarse_mid"]
        self.f_mid = q["fine_mid"]
        if mismatch_pct is not None:
            self.m = mismatch_pct
        else:
            self.m = (q["untrimmed_deg"] if untrimmed_deg is None else untrimmed_deg) / self.k
        self.step = self.k * self.s_f          # deg a fine code
        self.coarse_step = self.k * self.s_c   # deg a coarse code
        self.off = q["det_offset_deg"] if offset_deg is None else offset_deg
        self.noise = q["dec_noise_deg"]
        self.lock_pct = lock_pct
        self.rng = rng

    @staticmethod
    def split(code):
        return code >> 6, code & 63

    def error(self, code):
        c, f = self.split(code)
        return self.k * (self.m + self.s_c * (c - self.c_mid) + self.s_f * (f - self.f_mid))

    def null_fine(self, c):
        """The (fractional) fine code where the error is zero at coarse code c."""
        return self.f_mid - (self.m + self.s_c * (c - self.c_mid)) / self.s_f

    def reach_pct(self):
        """The tanks' difference the trim reaches from the mid code, down and up (% of C_m)."""
        lo = self.s_c * (0 - self.c_mid) + self.s_f * (0 - self.f_mid)
        hi = self.s_c * (15 - self.c_mid) + self.s_f * (63 - self.f_mid)
        return -lo, hi

    def slips(self, code):
        """The cores out of lock at this code: the tanks' whole difference past the locking range."""
        return self.lock_pct is not None and abs(self.error(code) / self.k) > self.lock_pct

    def decide(self, trim, chop, order_ok):
        s = -1.0 if chop else 1.0
        p = 1.0 if order_ok else -1.0
        e = 0.0 if self.slips(trim) else self.error(trim)
        return -s * p * e + self.off + self.rng.gauss(0.0, self.noise) > 0.0


class Amplitude:
    """The tanks' peak swing against the core-current DAC's code, and the peak detector.

    swing(code) is the case's table (two values: codes 0 and 31, linear between; or one a code)
    times scale (a tank whose parallel resistance is off by that factor moves every code's
    swing with it). The detector holds a peak v that follows the swing with time constant tau
    after a code change, v <- v + (swing - v) (1 - exp(-T / tau)) each reference period, and its
    comparator gives pk = (v + n > target), n Gaussian each decision. From reset v = 0 (no
    swing yet).
    """

    NCODES = 32

    def __init__(self, case, rng, scale=1.0, settle_ns=None):
        a = case["amp"]
        sw = [float(x) for x in a["swing_v"]]
        if len(sw) == 2:
            sw = [sw[0] + (sw[1] - sw[0]) * c / (self.NCODES - 1) for c in range(self.NCODES)]
        if len(sw) != self.NCODES:
            raise ValueError(f"[amp] swing_v: 2 or {self.NCODES} values, not {len(sw)}")
        self.swing = [scale * x for x in sw]
        self.target = float(a["target_v"])
        self.tau = float(a["settle_ns"] if settle_ns is None else settle_ns) * 1e-9
        self.noise = float(a["pk_noise_mv"]) * 1e-3
        self.rng = rng
        self.v = 0.0

    def best_code(self):
        """The largest code whose swing stays below the target (None: none does)."""
        below = [c for c in range(self.NCODES) if self.swing[c] < self.target]
        return max(below) if below else None

    def margin(self, code):
        """How far the target lies from this code's swing and the next code's (V, both >= 0
        when the code is the best)."""
        up = self.swing[code + 1] - self.target if code + 1 < self.NCODES else math.inf
        return self.target - self.swing[code], up

    def decide(self):
        return self.v + self.rng.gauss(0.0, self.noise) > self.target

    def step(self, code, dt):
        self.v += (self.swing[code] - self.v) * (1.0 - math.exp(-dt / self.tau))


class Plant:
    """Oscillator, dividers, PFD, pump and filter, detectors and sense around the logic.

    Stepped once a reference period; cycle() returns the edges of that period as
    (time_s, signal, value), with the controls the logic drives during it. Time 0 is a
    reference rising edge; the oscillator's phase is kept in fb cycles (phi), so fb rises at
    integer phi and d16 at every half. The pump integrates up - dn each period:
        q = I_cp (t_up - t_dn) - I_cp t_os
        v_C1 <- v_C1 + q / (C1 + C2),   vc = v_C1 + R1 q / T_ref
    (the proportional path averaged over the period; C2 only smooths the ripple). t_os is a
    static phase offset, as a pump mismatch leaves it: the loop settles with up XOR dn = t_os.
    The peak detector (Amplitude) draws its noise from a generator of its own, so that the
    other sources' draws are the same with or without it.
    """

    def __init__(self, corner="tt", seed=1, rot_lag=True, jitter_ps=0.0, offset_ps=0.0,
                 tap_hz=None, f_scale=1.0, phase0=None, sense_mode="steady",
                 det_offset_deg=None, untrimmed_deg=None, amp_scale=1.0, amp_settle_ns=None,
                 mismatch_pct=None, lock_pct=None):
        self.case = load_case(corner)
        self.corner = corner
        self.rng = random.Random(seed)
        self.tun = Tuning(self.case)
        self.det = Detector(self.case, self.rng, det_offset_deg, untrimmed_deg, mismatch_pct, lock_pct)
        self.amp = Amplitude(self.case, random.Random(f"{seed}/pk"), amp_scale, amp_settle_ns)
        lp, w = self.case["loop"], self.case["window"]
        self.T = 1.0 / F_REF
        self.icp = lp["icp_ua"] * 1e-6
        self.r1 = lp["icp_r1_v"] / self.icp
        self.c1 = 4.6 / (2 * math.pi * lp["fc_mhz"] * 1e6 * self.r1)
        self.c2 = self.c1 / lp["c1_over_c2"]
        self.t_rst = lp["pfd_reset_ps"] * 1e-12
        self.vlo, self.vhi, self.near_v = w["vc_lo"], w["vc_hi"], w["near_v"]
        self.v_mid = 0.5 * (self.vlo + self.vhi)
        self.vc = self.v_c1 = self.v_mid
        self.jit = jitter_ps * 1e-12
        self.t_os = offset_ps * 1e-12
        self.tap_hz = tap_hz          # R5: the tap held at a fixed frequency (0: stopped)
        self.f_scale = f_scale        # a band table moved as a whole (target outside every band)
        self.fb_ratio = None          # R6: fb held at f_ref x ratio (vc railed), set by a bench
        self.phi = self.rng.random() if phase0 is None else phase0
        self.n_edge = math.ceil(self.phi * 4)  # divider edges sit at quarters of an fb cycle
        self.rot_lag = rot_lag        # Q lags I at the tanks: sense reads 1
        self.sense_mode = sense_mode  # steady | flaky (random each cycle) | flip_on_band
        self.k = 0
        self.up = self.dn = 0
        self.t_last = 0.0
        self.up_dn_s = 0.0            # integral of up - dn over the current period
        self.pending = []             # PFD events falling into a later period
        self.reset_at = None          # the PFD's scheduled reset
        self.band = None
        self.sense = int(rot_lag)
        self.dec = 0
        self.pk = 0
        self.amp_code = None

    # ---- oscillator and dividers ---------------------------------------------------------
    def f_osc(self, band):
        if self.fb_ratio is not None:
            return N_DIV * F_REF * self.fb_ratio
        if self.tap_hz is not None:
            return 16.0 * self.tap_hz
        return self.f_scale * self.tun.f(band, self.vc)

    def order_ok(self, qflip):
        """Outputs run I, Q, Ib, Qb: Q lags I after the polarity selector."""
        return bool(qflip) != self.rot_lag

    # ---- one reference period ------------------------------------------------------------
    def cycle(self, band, force, cp_en, trim, chop, qflip, det_en=1, amp_code=16):
        t0 = self.k * self.T
        t1 = t0 + self.T
        if self.band is not None and band != self.band and self.sense_mode == "flip_on_band":
            self.rot_lag = not self.rot_lag
        self.band = band
        if self.sense_mode == "flaky":
            self.sense = self.rng.randrange(2)
        else:
            self.sense = int(self.rot_lag)
        if force:
            self.vc = self.v_c1 = self.v_mid
        ev = [(t0, "ref", 1), (t0 + self.T / 2, "ref", 0)]
        # divider edges over the period: phi advances by f_fb T
        f_fb = self.f_osc(band) / N_DIV
        phi1 = self.phi + f_fb * self.T
        n = self.n_edge  # the next quarter-cycle edge, carried from period to period
        fb_rises = []
        while f_fb > 0 and n / 4 < phi1:
            t = t0 + (n / 4 - self.phi) / f_fb
            j = self.rng.gauss(0.0, self.jit) if self.jit else 0.0
            m = n % 4
            if m in (0, 2):
                ev.append((t + j, "d16", 1))
            else:
                ev.append((t + j, "d16", 0))
            if m == 0:
                ev.append((t + j + self.t_os, "fb", 1))
                fb_rises.append(t + j + self.t_os)
            elif m == 2:
                ev.append((t + j + self.t_os, "fb", 0))
            n += 1
        self.n_edge = n
        self.phi = phi1
        # detector: one decision a reference edge, out 0.5 ns after it
        self.dec = int(det_en and self.det.decide(trim, chop, self.order_ok(qflip)))
        ev.append((t0 + 0.5e-9, "dec", self.dec))
        # peak detector: its decision on the peak held at the period's start, out 0.5 ns after
        # the edge; then the peak follows this period's code
        self.amp_code = amp_code
        self.pk = int(self.amp.decide())
        ev.append((t0 + 0.5e-9, "pk", self.pk))
        self.amp.step(amp_code, self.T)
        ev.append((t0, "sense", self.sense))
        ev.append((t0, "near_lo", int(self.vc < self.vlo + self.near_v)))
        ev.append((t0, "near_hi", int(self.vc > self.vhi - self.near_v)))
        # PFD: up set by ref, dn by fb, both reset t_rst after both are high
        heap = [(t0, "r")] + [(t, "f") for t in fb_rises] + self.pending
        heapq.heapify(heap)
        self.pending = []
        while heap:
            t, what = heapq.heappop(heap)
            if t >= t1:
                self.pending.append((t, what))
                continue
            self._integrate(t)
            if what == "x":
                if self.up:
                    ev.append((t, "up", 0))
                if self.dn:
                    ev.append((t, "dn", 0))
                self.up = self.dn = 0
                self.reset_at = None
                continue
            if what == "r" and not self.up:
                self.up = 1
                ev.append((t, "up", 1))
            elif what == "f" and not self.dn:
                self.dn = 1
                ev.append((t, "dn", 1))
            if self.up and self.dn and self.reset_at is None:
                self.reset_at = t + self.t_rst
                heapq.heappush(heap, (self.reset_at, "x"))
        self._integrate(t1)
        # pump and filter, at the end of the period
        if cp_en and not force:
            q = self.icp * (self.up_dn_s - self.t_os)
            self.v_c1 += q / (self.c1 + self.c2)
            self.vc = min(max(self.v_c1 + self.r1 * q / self.T, 0.0), 1.8)
        self.up_dn_s = 0.0
        self.k += 1
        ev.sort(key=lambda e: e[0])
        return ev

    def _integrate(self, t):
        self.up_dn_s += (self.up - self.dn) * (t - self.t_last)
        self.t_last = t
