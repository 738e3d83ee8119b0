# ==========================================================================
# test_sqc_plant.py: the logic benches' plant on cases with known answers
# ==========================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sqc_plant import F_REF, Plant, Tuning, load_case  # noqa: E402

TRIM_RESET = (8 << 6) | 32  # the full trim code {coarse 8, fine 32}

CORNERS = ("tt", "ss", "ff")


@pytest.mark.parametrize("corner", CORNERS)
def test_tuning_holds_its_sources(corner):
    case = load_case(corner)
    o, w = case["osc"], case["window"]
    t = Tuning(case)
    # the lock point of the lock bench: 4.0 GHz at its band and vc, with its local gain
    assert t.f(o["lock_band"], o["lock_vc"]) == pytest.approx(4.0e9, rel=1e-12)
    assert t.kvco(o["lock_band"], o["lock_vc"]) == pytest.approx(t.k(o["lock_vc"]), rel=1e-12)
    # the parabola passes through the three measured gains
    for v, k in zip((w["vc_lo"], 0.5 * (w["vc_lo"] + w["vc_hi"]), w["vc_hi"]), o["kvco_mhz_per_v"]):
        assert t.k(v) == pytest.approx(k * 1e6, rel=1e-9)
    # the range ends, fitted within 1 %
    assert t.f(15, w["vc_lo"]) == pytest.approx(o["range_low_ghz"] * 1e9, rel=0.01)
    assert t.f(0, w["vc_hi"]) == pytest.approx(o["range_high_ghz"] * 1e9, rel=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_band_table_monotonic_and_overlapping(corner):
    t = Tuning(load_case(corner))
    vs = [t.vlo + i * (t.vhi - t.vlo) / 20 for i in range(21)]
    for b in range(16):
        f = [t.f(b, v) for v in vs]
        assert all(a < c for a, c in zip(f, f[1:])), "f rises with vc"
        if b < 15:
            assert t.f(b, t.vlo) > t.f(b + 1, t.vlo), "f falls with the code"
            assert t.f(b + 1, t.vhi) > t.f(b, t.vlo), "bands overlap over the window"


def test_count_at_target():
    t = Tuning(load_case("tt"))
    # 4.0 GHz / 16 over 128 cycles of 125 MHz is 256
    f = 4.0e9
    assert f / 16 * 128 / F_REF == 256
    assert t.count(t.b0, t.v0) == pytest.approx(256.0, rel=1e-12)


def test_detector_flips_straddle_the_null():
    """Noiseless, at coarse code 8: the chop phases flip where e = -o and e = +o; their midpoint
    is the null."""
    p = Plant("tt", seed=1, det_offset_deg=1.0, untrimmed_deg=-1.18)
    p.det.noise = 0.0
    code = lambda f: (8 << 6) | f  # noqa: E731
    dec = {c: [p.det.decide(code(t), c, True) for t in range(64)] for c in (0, 1)}
    flips = {c: next(t for t in range(63) if dec[c][t] != dec[c][t + 1]) for c in (0, 1)}
    mid = (flips[0] + flips[1] + 1) / 2
    assert abs(mid - p.det.null_fine(8)) <= 0.5 + 1e-9
    # each flip sits off/step codes from the null, on opposite sides
    assert abs(flips[0] + 0.5 - p.det.null_fine(8)) == pytest.approx(1.0 / p.det.step, abs=0.5)
    # the wrong output order turns the decision, not the null
    assert [p.det.decide(code(t), 0, False) for t in range(64)] != dec[0]


@pytest.mark.parametrize("corner", CORNERS)
def test_detector_polarity_is_the_designs(corner):
    """Noiseless: a code below the null reads chop 0 = 1 and chop 1 = 0 (the iq bench's DIR = 1,
    rtl/sqc_trim.sv's V_BELOW), one above it the other way: two coarse codes either side of
    the mid code, the null at coarse code 8."""
    d = Plant(corner, seed=1, det_offset_deg=1.0, untrimmed_deg=-1.18).det
    d.noise = 0.0
    below, above = (6 << 6) | 32, (10 << 6) | 32
    assert d.error(below) < -2 * d.off and d.error(above) > 2 * d.off
    assert [d.decide(below, c, True) for c in (0, 1)] == [True, False]
    assert [d.decide(above, c, True) for c in (0, 1)] == [False, True]


@pytest.mark.parametrize("corner", CORNERS)
def test_detector_slips_past_the_locking_range(corner):
    """Past +-lock_pct of tank difference the phase term is gone: both chop phases read the
    offset's sign alone (the trim's bottom end {0, 0} with a 3.5 % range); inside the range the
    decisions and the generator's draws are those of a detector always in lock."""
    kw = dict(seed=5, det_offset_deg=1.0, untrimmed_deg=-1.18)
    s = Plant(corner, lock_pct=3.5, **kw).det
    s.noise = 0.0
    assert s.slips(0) and abs(s.error(0) / s.k) > 3.5
    assert [s.decide(0, c, True) for c in (0, 1)] == [True, True]
    a, b = Plant(corner, lock_pct=3.5, **kw).det, Plant(corner, **kw).det
    assert not b.slips(0)
    codes = [(c << 6) | f for c in (2, 7, 8, 11) for f in (0, 34, 63)]
    assert all(not a.slips(x) for x in codes)
    assert [a.decide(x, ch, True) for x in codes for ch in (0, 1)] == \
        [b.decide(x, ch, True) for x in codes for ch in (0, 1)]


@pytest.mark.parametrize("corner", CORNERS)
def test_detector_segments(corner):
    """The phase term is the coupling times the tanks' difference: the untrimmed error at the
    mid code {8, 32}, one coarse step a coarse code and one fine step a fine code, both rising
    with their code; the reach from the mid code is the two segments' half-spans."""
    case = load_case(corner)
    q = case["iq"]
    p = Plant(corner, seed=1, untrimmed_deg=2.0)
    d = p.det
    assert d.error((8 << 6) | 32) == pytest.approx(2.0, abs=1e-12)
    for c in (0, 7, 14):
        for f in (0, 31, 62):
            e = d.error((c << 6) | f)
            assert d.error(((c + 1) << 6) | f) - e == pytest.approx(
                q["coupling_deg_per_pct"] * q["coarse_step_pct"], rel=1e-12)
            assert d.error((c << 6) | (f + 1)) - e == pytest.approx(
                q["coupling_deg_per_pct"] * q["fine_step_pct"], rel=1e-12)
    assert d.step == pytest.approx(q["coupling_deg_per_pct"] * q["fine_step_pct"], rel=1e-12)
    # the null at a coarse code, and the mismatch given in % of C_m
    for c in (3, 8, 12):
        assert d.error((c << 6) | 0) + d.step * d.null_fine(c) == pytest.approx(0.0, abs=1e-9)
    m = Plant(corner, seed=1, mismatch_pct=1.74).det
    assert m.error((8 << 6) | 32) == pytest.approx(1.74 * q["coupling_deg_per_pct"], rel=1e-12)
    lo, hi = d.reach_pct()
    assert lo == pytest.approx(8 * q["coarse_step_pct"] + 32 * q["fine_step_pct"], rel=1e-12)
    assert hi == pytest.approx(7 * q["coarse_step_pct"] + 31 * q["fine_step_pct"], rel=1e-12)


def _edges(p, n, controls):
    ev = []
    for _ in range(n):
        ev += p.cycle(**controls)
    return ev


def test_tap_count_fixed_frequency():
    """R5's stimulus: the tap at 250 MHz (1 + d) gives 256 (1 + d) rising edges in 128 periods."""
    for d in (-0.05, 0.0, 0.03):
        p = Plant("tt", seed=3, tap_hz=250e6 * (1 + d), phase0=0.37)
        ev = _edges(p, 128, dict(band=8, force=1, cp_en=0, trim=TRIM_RESET, chop=0, qflip=0))
        n = sum(1 for t, s, v in ev if s == "d16" and v == 1)
        assert abs(n - 256 * (1 + d)) <= 1


def test_loop_locks_and_static_offset():
    """From the band search's residue the loop pulls fb onto ref; with a static offset t_os the
    settled up XOR dn is t_os wide."""
    ctl = dict(band=8, force=1, cp_en=0, trim=TRIM_RESET, chop=0, qflip=0)
    for off in (0.0, 50.0):
        p = Plant("tt", seed=4, offset_ps=off)
        _edges(p, 20, ctl)
        ctl_on = dict(ctl, force=0, cp_en=1)
        _edges(p, 1500, ctl_on)
        assert p.f_osc(8) / 32 == pytest.approx(F_REF, rel=1e-6)
        ev = _edges(p, 4, ctl_on)
        ups = [t for t, s, v in ev if s == "up" and v == 1]
        dns = [t for t, s, v in ev if s == "dn" and v == 1]
        w = [abs(d - u) for u, d in zip(ups, dns)]
        assert max(w) == pytest.approx(off * 1e-12, abs=2e-12)


# ---- the amplitude: swing against the core-current DAC's code, and the peak detector -------

BEST_CODE = {"tt": 19, "ss": 26, "ff": 14}  # from the cases' tables: 0.50-2.25, 0.40-1.80, 0.60-2.70 V


@pytest.mark.parametrize("corner", CORNERS)
def test_swing_rises_with_code(corner):
    a = Plant(corner, seed=1).amp
    assert len(a.swing) == 32
    assert all(x < y for x, y in zip(a.swing, a.swing[1:]))
    assert a.best_code() == BEST_CODE[corner]
    lo, hi = a.margin(a.best_code())
    assert lo > 0 and hi > 0
    # the target at least five sigma of the comparator from the nearest code's swing
    assert min(lo, hi) >= 5 * a.noise


def test_swing_per_code_by_corner():
    s = {c: Plant(c, seed=1).amp.swing for c in CORNERS}
    step = {c: (s[c][31] - s[c][0]) / 31 for c in CORNERS}
    assert step["ss"] < step["tt"] < step["ff"]
    assert s["tt"][0] == pytest.approx(0.5, abs=0.05) and s["tt"][31] == pytest.approx(2.2, abs=0.1)


def test_swing_scale_cases():
    a = Plant("tt", seed=1).amp
    over = Plant("tt", seed=1, amp_scale=1.1 * a.target / a.swing[0]).amp
    assert over.best_code() is None, "no code below the target"
    under = Plant("tt", seed=1, amp_scale=0.95 * a.target / a.swing[31]).amp
    assert under.best_code() == 31, "every code below the target"


def test_peak_detector_settles():
    """From one code to another the held peak settles as exp(-t / tau): after the default wait
    (8 cycles plus the synchroniser's one, 72 ns at tau 10 ns) a full-scale step leaves 1.3 mV,
    well inside the 16 mV between the target and the nearest code at any corner."""
    p = Plant("tt", seed=1)
    ctl = dict(band=8, force=1, cp_en=0, trim=TRIM_RESET, chop=0, qflip=0)
    for _ in range(50):
        p.cycle(**ctl, amp_code=31)
    assert p.amp.v == pytest.approx(p.amp.swing[31], abs=1e-6)
    for _ in range(9):
        p.cycle(**ctl, amp_code=0)
    full = p.amp.swing[31] - p.amp.swing[0]
    assert p.amp.v - p.amp.swing[0] == pytest.approx(full * math.exp(-72e-9 / p.amp.tau), rel=1e-9)
    assert p.amp.v - p.amp.swing[0] < 2e-3


def test_pk_decisions():
    """Noiseless: pk = 1 exactly at the codes above the target, once settled."""
    p = Plant("tt", seed=1)
    p.amp.noise = 0.0
    ctl = dict(band=8, force=1, cp_en=0, trim=TRIM_RESET, chop=0, qflip=0)
    got = []
    for c in range(32):
        for _ in range(20):
            ev = p.cycle(**ctl, amp_code=c)
        got.append([v for t, s, v in ev if s == "pk"][0])
    assert got == [int(c > BEST_CODE["tt"]) for c in range(32)]


def test_pk_noise_own_generator():
    """The peak detector's noise leaves the other sources' draws as they were."""
    a, b = Plant("tt", seed=9, jitter_ps=5.0), Plant("tt", seed=9, jitter_ps=5.0)
    b.amp.noise = 0.0
    ctl = dict(band=8, force=1, cp_en=0, trim=TRIM_RESET, chop=0, qflip=0)
    ea = [e for _ in range(20) for e in a.cycle(**ctl) if e[1] != "pk"]
    eb = [e for _ in range(20) for e in b.cycle(**ctl) if e[1] != "pk"]
    assert ea == eb
