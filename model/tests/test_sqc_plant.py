# ==========================================================================
# test_sqc_plant.py: the logic benches' plant on cases with known answers
# ==========================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sqc_plant import F_REF, Plant, Tuning, load_case  # noqa: E402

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
    """Noiseless: the chop phases flip where e = -o and e = +o; their midpoint is the null."""
    p = Plant("tt", seed=1, det_offset_deg=1.0, untrimmed_deg=-1.18)
    p.det.noise = 0.0
    dec = {c: [p.det.decide(t, c, True) for t in range(64)] for c in (0, 1)}
    flips = {c: next(t for t in range(63) if dec[c][t] != dec[c][t + 1]) for c in (0, 1)}
    mid = (flips[0] + flips[1] + 1) / 2
    assert abs(mid - p.det.null_code()) <= 0.5 + 1e-9
    # each flip sits off/step codes from the null, on opposite sides
    assert abs(flips[0] + 0.5 - p.det.null_code()) == pytest.approx(1.0 / p.det.step, abs=0.5)
    # the wrong output order turns the decision, not the null
    assert [p.det.decide(t, 0, False) for t in range(64)] != dec[0]


def _edges(p, n, controls):
    ev = []
    for _ in range(n):
        ev += p.cycle(**controls)
    return ev


def test_tap_count_fixed_frequency():
    """R5's stimulus: the tap at 250 MHz (1 + d) gives 256 (1 + d) rising edges in 128 periods."""
    for d in (-0.05, 0.0, 0.03):
        p = Plant("tt", seed=3, tap_hz=250e6 * (1 + d), phase0=0.37)
        ev = _edges(p, 128, dict(band=8, force=1, cp_en=0, trim=32, chop=0, qflip=0))
        n = sum(1 for t, s, v in ev if s == "d16" and v == 1)
        assert abs(n - 256 * (1 + d)) <= 1


def test_loop_locks_and_static_offset():
    """From the band search's residue the loop pulls fb onto ref; with a static offset t_os the
    settled up XOR dn is t_os wide."""
    ctl = dict(band=8, force=1, cp_en=0, trim=32, chop=0, qflip=0)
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
