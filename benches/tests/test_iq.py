"""Unit tests of the iq bench's timeline, final code and chop 1's walk (benches/iq.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import iq  # noqa: E402


def test_final_code_is_the_midpoint_rounded_up():
    assert iq.final_code(48, 15) == 32
    assert iq.final_code(24, 0) == 12
    assert iq.final_code(0, 0) == 0
    assert iq.final_code(63, 63) == 63
    assert iq.final_code(0, 63) == 32
    assert iq.final_code(27, 30) == 29


def test_untrimmed_window_ends_at_step_0s_decision_edge():
    # the search starts at 4.5 ns; two cycles a step: the decision edge at 20.0 ns
    assert iq.t_untrimmed(2) == pytest.approx(20.0e-9)
    assert iq.t_untrimmed(1) == pytest.approx(12.0e-9)


def test_run_lengths():
    # the search: chop 0's six steps of nwait cycles after T_SEARCH, chop 1's first reading a
    # cycle later and its budget's steps at most (6 + SLACK; the deck stops at its last decision)
    assert iq.t_stop("search", 2, False) == pytest.approx((100.5 + 8 + 16 * (6 + iq.SLACK)) * 1e-9)
    assert iq.t_stop("search", 2, True) == iq.t_stop("search", 2, False)
    # the final code's run: its window's end, then the trim code's ends where they are visited
    assert iq.t_stop("fin", 2, False) == pytest.approx(20.0e-9)
    assert iq.t_stop("fin", 2, True) == pytest.approx(32.0e-9)
    with pytest.raises(ValueError):
        iq.t_stop("other", 2, False)


# --- chop 1's walk ---------------------------------------------------------------------------
# A stand-in detector: x(c) = cp - cn at code c in each chop phase, x0 = m + p(c), x1 = m - p(c)
# (chop turns the phase term's sign, not the offset m), p falling with the code; the comparator
# reads below when x0 > vth (chop 0) and x1 < vth (chop 1).

def detector(m, vth, gain=-1e-3, curve=0.0, null=30.0):
    def ph(c):
        u = (c - null) / 32
        return gain * 32 * (u + curve * u ** 3)
    x0 = lambda c: m + ph(c)
    x1 = lambda c: m - ph(c)
    return x0, x1, (lambda c: x0(c) > vth), (lambda c: x1(c) < vth)


def search(m, vth, **kw):
    """Chop 0's binary search and chop 1's walk on the stand-in, as the deck takes them: the
    flips, chop 1's readings, and the logic's flip in chop 1 by its own binary search."""
    x0, x1, below0, below1 = detector(m, vth, **kw)
    f0, seen = iq.binary_search(below0)
    f0r, s0, th = iq.threshold([(c, x0(c), below0(c)) for c in seen])
    assert f0r == f0
    rd = [(seen[-1], x1(seen[-1]), below1(seen[-1]))]
    while True:
        nxt = iq.walk_next(rd, th, -s0)
        if nxt is None:
            break
        c = nxt[0]
        assert 1 <= c <= 63 and c not in [r[0] for r in rd]
        rd.append((c, x1(c), below1(c)))
    return f0, iq.bracket(rd)["lo"], rd, iq.binary_search(below1)[0]


def test_nbits():
    assert [iq.nbits(w) for w in (1, 2, 3, 4, 5, 32, 33, 63, 64)] == [0, 1, 2, 2, 3, 5, 6, 6, 6]


def test_binary_search_is_the_logics():
    # the highest code read below; code 0 is never read, 63 can be
    assert iq.binary_search(lambda c: c <= 20) == (20, [32, 16, 24, 20, 22, 21])
    assert iq.binary_search(lambda c: False) == (0, [32, 16, 8, 4, 2, 1])
    assert iq.binary_search(lambda c: True) == (63, [32, 48, 56, 60, 62, 63])


def test_threshold_lies_between_the_flip_and_the_next():
    x = lambda c: 5e-3 - 1e-3 * c
    rd = [(c, x(c), x(c) > -16.5e-3) for c in (32, 16, 24, 20, 22, 21)]
    f, s0, vth = iq.threshold(rd)
    assert f == 21 and s0 == pytest.approx(-1e-3)
    assert vth == pytest.approx(x(21.5))
    # at an end of the trim, half a code of the slope past the one reading there
    rd = [(c, x(c), False) for c in (32, 16, 8, 4, 2, 1)]
    f, s0, vth = iq.threshold(rd)
    assert f == 0 and vth == pytest.approx(x(0.5))


def test_bracket_bookkeeping():
    b = iq.bracket([(40, 1.0, True)])
    assert (b["lo"], b["hi"], b["x_lo"], b["x_hi"]) == (40, 64, 1.0, None)
    b = iq.bracket([(40, 1.0, True), (45, 2.0, True), (47, 3.0, False)])
    assert (b["lo"], b["plo"], b["x_plo"], b["hi"], b["phi"]) == (45, 40, 1.0, 47, 64)


@pytest.mark.parametrize("m", [-20e-3, -8e-3, -2e-3, 0.0, 1e-3, 6e-3, 15e-3, 30e-3])
@pytest.mark.parametrize("curve", [0.0, 0.5, 1.5])
def test_walk_finds_the_logics_flip(m, curve):
    # offsets that put chop 1's flip anywhere, ends included, on straight and bent trims
    for vth in (-3e-3, 0.0, 4e-3):
        f0, f1, rd, ref = search(m, vth, curve=curve)
        assert f1 == ref
        # never more than the first reading, the binary search's six and the slack
        assert len(rd) <= iq.STEPS_MAX


def test_walk_on_a_straight_trim_takes_two_decisions_after_the_read():
    for m in (-12e-3, -3e-3, 2e-3, 9e-3):
        f0, f1, rd, ref = search(m, 0.7e-3)
        assert f1 == ref and 0 < f1 < 63
        assert len(rd) <= 3


def test_walk_ends():
    # chop 1's flip at 0: code 1 read above; at 63: code 63 read below
    f0, f1, rd, ref = search(40e-3, 0.0, null=20.0)
    assert f1 == ref == 0 and rd[-1][0] == 1 and not rd[-1][2]
    f0, f1, rd, ref = search(-40e-3, 0.0, null=40.0)
    assert f1 == ref == 63 and rd[-1][0] == 63 and rd[-1][2]


def test_guard_bisects_a_bad_slope():
    # a slope ten times too small sends the prediction far off: the guard bisects, and the walk
    # still ends on the logic's flip within its budget
    x0, x1, below0, below1 = detector(4e-3, 0.0)
    f0, seen = iq.binary_search(below0)
    _, s0, th = iq.threshold([(c, x0(c), below0(c)) for c in seen])
    rd = [(seen[-1], x1(seen[-1]), below1(seen[-1]))]
    hows = []
    while (nxt := iq.walk_next(rd, th, -s0 / 10)) is not None:
        hows.append(nxt[2])
        rd.append((nxt[0], x1(nxt[0]), below1(nxt[0])))
    assert iq.bracket(rd)["lo"] == iq.binary_search(below1)[0]
    assert 2 in hows
    assert len(rd) <= iq.STEPS_MAX


def test_walk_with_noisy_readings_stays_exact():
    # readings with noise (settling, ripple) move the predictions, never the result: the
    # decisions alone close the bracket
    rng = np.random.default_rng(1)
    for _ in range(200):
        m, vth = rng.uniform(-25e-3, 25e-3), rng.uniform(-5e-3, 5e-3)
        x0, x1, below0, below1 = detector(m, vth, curve=rng.uniform(0, 1.5), null=rng.uniform(10, 50))
        noise = lambda c: rng.normal(0, 0.3e-3)
        f0, seen = iq.binary_search(below0)
        _, s0, th = iq.threshold([(c, x0(c) + noise(c), below0(c)) for c in seen])
        rd = [(seen[-1], x1(seen[-1]) + noise(0), below1(seen[-1]))]
        while (nxt := iq.walk_next(rd, th, -s0)) is not None:
            rd.append((nxt[0], x1(nxt[0]) + noise(0), below1(nxt[0])))
        assert iq.bracket(rd)["lo"] == iq.binary_search(below1)[0]
        assert len(rd) <= iq.STEPS_MAX


def test_replay_takes_the_decks_crossing():
    # the driver replays the deck's walk with the crossing the deck printed
    rd = [(40, 2e-3, False)]
    code, r, how = iq.walk_next(rd, 0.0, 1e-3)
    assert r == pytest.approx(38.0) and code == 38 and how == 1
    assert iq.walk_next(rd, 0.0, 1e-3, r=37.6)[0] == 38
    assert iq.walk_next(rd, 0.0, 1e-3, r=37.4)[0] == 37


def test_walk_goes_one_code_on_from_an_unsettled_reading():
    # after the jump (30 codes) the reading still holds part of it and points far away: the
    # walk goes one code on, and so from the next one (it holds the jump's creep as well)
    rd = [(49, 19.6e-3, False), (19, 0.1e-3, False)]
    code, r, how = iq.walk_next(rd, -7.4e-3, 0.9e-3)
    assert (code, how) == (18, 3) and r < 12
    rd.append((18, -2.9e-3, False))
    assert iq.walk_next(rd, -7.4e-3, 0.9e-3)[:3:2] == (17, 3)
    # two one-code steps: settled; a crossing 4 codes or more away is jumped to
    rd.append((17, -3.0e-3, False))
    code, r, how = iq.walk_next(rd, -7.4e-3, 0.9e-3)
    assert how == 1 and code == 12


def test_the_search_run_stands_for_the_final_codes_run_at_code_32():
    # the search run holds code 32 from t = 0 past the end of the final code's window: where the
    # final code is 32 it is that run, unless the trim's ends are visited after the window (ss)
    assert not iq.own_fin_run(32, False)
    assert iq.own_fin_run(32, True)
    for final in (0, 1, 31, 33, 63):
        assert iq.own_fin_run(final, False) and iq.own_fin_run(final, True)
    # the search's step 0 (trial 32) decides at T_SEARCH + NWAIT cycles, after the window's end
    assert iq.t_untrimmed(iq.NWAIT) < iq.T_SEARCH + iq.NWAIT * 8e-9


def test_rusage_counts_read_from_the_log():
    log = "t_end = 2.0e-08\nTransient iterations = 14923\nCircuit Equations = 1634\n" \
          "Transient timepoints = 4050\nAccepted timepoints = 4049\n"
    assert iq.rusage_counts(log) == {"points": 4049, "iters": 14923}
    with pytest.raises(RuntimeError):
        iq.rusage_counts("t_end = 2.0e-08\n")


def test_creep_model_steps_and_chop_switch():
    # no creep: x on the chop-0 line at once; with a slow part B, 16 ns after a 10-code step the
    # phase still lacks B exp(-16 / t2) of it
    line = (5e-3, -1e-3, 3e-3, -1e-3)
    t = np.array([10e-9, 36e-9])
    steps = [(20e-9, 10)]
    x = iq.creep_model((0, 1, 0, 20, 0, 4), line, t, steps, 1e-6)
    assert x == pytest.approx([5e-3, 5e-3 - 10e-3])
    x = iq.creep_model((0, 1, 0.3, 20, 0, 4), line, t, steps, 1e-6)
    assert x[1] == pytest.approx(5e-3 - 1e-3 * 10 * (1 - 0.3 * np.exp(-16 / 20)))
    # after the chop switch the filter takes x from chop 0's line to chop 1's
    x = iq.creep_model((0, 1, 0, 20, 1, 4), line, np.array([100e-9, 108e-9]), [], 100e-9)
    assert x[0] == pytest.approx(5e-3)
    assert x[1] == pytest.approx(3e-3 + 2e-3 * np.exp(-2))


def test_cycle_readings_average_the_ns_before_each_edge(tmp_path):
    # a run's waveform file: x = cp - cn = 1 mV until 20.5 ns, then 2 mV; the code 32, then 48
    t = np.arange(0, 40.5e-9, 5e-12)
    cols = {k: np.zeros_like(t) for k in iq.NAMES}
    cols["cp"] = np.where(t < 20.5e-9, 1e-3, 2e-3)
    cols["tcode"] = np.where(t < 20.5e-9, 32.0, 48.0)
    data = np.column_stack([v for k in iq.NAMES for v in (t, cols[k])])
    np.savetxt(tmp_path / "iq.txt", data)
    rows, t_chop = iq.cycle_readings(tmp_path)
    assert rows[:, 0] == pytest.approx([4.5e-9, 12.5e-9, 20.5e-9, 28.5e-9, 36.5e-9])
    assert list(rows[:, 1]) == [32, 32, 32, 48, 48]
    assert rows[:, 2] == pytest.approx([1e-3, 1e-3, 1e-3, 2e-3, 2e-3])
    assert t_chop == pytest.approx(100.5e-9)
