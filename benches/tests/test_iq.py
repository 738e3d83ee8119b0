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
    # the search: the untrimmed stretch to 20.5 ns, four coarse trials of both chop phases (24 ns
    # each at most), chop 0's six steps, chop 1's first reading and its budget's steps at most
    # (6 + SLACK), the four fine ends (two code changes of up to END_MAX cycles, two chop
    # changes) and the reference reading of both phases, 1 ns past the last decision edge at most
    assert iq.t_stop("search", 2) == pytest.approx(
        (20.5 + 4 * 24 + 96 + 8 + 16 * (6 + iq.SLACK) + 2 * 8 * (iq.END_MAX + 1) + 24 + 1) * 1e-9)
    # the final code's run: its window's end
    assert iq.t_stop("fin", 2) == pytest.approx(20.0e-9)
    with pytest.raises(ValueError):
        iq.t_stop("other", 2)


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


def test_the_search_run_stands_for_the_final_codes_run_at_code_8_32():
    # the search run holds {8, 32} from t = 0 past the end of the final code's window: where the
    # final code is {8, 32} it is that run
    assert not iq.own_fin_run((8, 32))
    for final in ((8, 0), (8, 31), (8, 33), (7, 32), (9, 32), (0, 32)):
        assert iq.own_fin_run(final)
    # the search's step 0 (trial 32) decides at T_SEARCH + NWAIT cycles, after the window's end
    assert iq.t_untrimmed(iq.NWAIT) < iq.T_SEARCH + iq.NWAIT * 8e-9


def test_rusage_counts_read_from_the_log():
    log = "t_end = 2.0e-08\nTransient iterations = 14923\nCircuit Equations = 1634\n" \
          "Transient timepoints = 4050\nAccepted timepoints = 4049\n"
    assert iq.rusage_counts(log) == {"points": 4049, "iters": 14923}
    with pytest.raises(RuntimeError):
        iq.rusage_counts("t_end = 2.0e-08\n")


# --- the coarse search and the fine ends (rtl/sqc_trim.sv) --------------------------------------
# A stand-in of both chop phases on the full code {c, f}: the position p = S c + f in fine codes
# (S fine codes a coarse step), the phase term e = p - null and the offset o after the multiplier:
# D0 = [e + o > 0], D1 = [-e + o > 0] (the logic's own notation; e rises with the code here).

def dec_pair(null, o, S=20.0):
    def read(c, f=32 + iq.H):
        e = S * c + f - null
        return int(e + o > 0), int(-e + o > 0)
    return read


def test_v_is_the_sign_or_the_dead_zone():
    assert iq.v_of(1, 0) == 1 and iq.v_of(0, 1) == -1
    assert iq.v_of(1, 1) == 0 and iq.v_of(0, 0) == 0


def test_coarse_search_trials_follow_the_rule():
    # trials c = t + 2^bit - 1, never over 14; v = v_ref adds 2^bit
    k, seen = iq.coarse_search(lambda c: (0, 1), -1)
    assert (k, seen) == (15, [7, 11, 13, 14])
    k, seen = iq.coarse_search(lambda c: (1, 0), -1)
    assert (k, seen) == (0, [7, 3, 1, 0])
    # with v_ref = 0 and no trial in the dead zone, k = 0
    k, _ = iq.coarse_search(lambda c: (1, 0), 0)
    assert k == 0


@pytest.mark.parametrize("null", [0.37 + 7.3 * i for i in range(40)])
@pytest.mark.parametrize("o", [-9.0, -3.0, 0.0, 4.0, 12.0])
def test_coarse_code_puts_the_lower_flip_within_a_step_under_32_plus_h(null, o):
    # below both flips v = -1 (e < -|o|); the coarse code is the count of trials below the
    # lower flip, null - |o|: at k that flip lies in (32 + H - S, 32 + H] of the fine code
    S = 18
    read = dec_pair(null, o, S)
    vref = iq.v_of(*read(0, 0))
    k, _ = iq.coarse_search(read, vref)
    lower = null - abs(o) - S * k
    if vref == -1 and 0 < k < 15:
        assert 32 + iq.H - S < lower <= 32 + iq.H


def test_coarse_replay_takes_one_phase_where_it_decides():
    read = dec_pair(170.0, 5.0)
    vref = -1
    k, seen = iq.coarse_search(read, vref)
    ref = {0: 0, 1: 1}
    trials = []
    for c in seen:
        d0, d1 = read(c)
        trials.append([(0, c, d0)] if d0 != ref[0] else [(0, c, d0), (1, c, d1)])
    assert iq.coarse_replay(trials, vref) == k
    # a trial read in one phase that does not decide v is refused, as is a trial off the rule
    bad = [list(t) for t in trials]
    i = next(i for i, t in enumerate(trials) if len(t) == 2)
    bad[i] = bad[i][:1]
    with pytest.raises(RuntimeError):
        iq.coarse_replay(bad, vref)
    off = [list(t) for t in trials]
    off[0] = [(ph, c + 1, d) for ph, c, d in off[0]]
    with pytest.raises(RuntimeError):
        iq.coarse_replay(off, vref)


def test_fine_outcome_is_the_logics():
    below0 = iq.below_in(0)
    assert below0(iq.DIR) and not iq.below_in(1)(iq.DIR)
    b, a = iq.DIR, 1 - iq.DIR
    # a flip inside: f = 0 below, f = 63 above
    assert iq.fine_outcome(40, b, a, below0) == 40
    assert iq.fine_outcome(0, b, a, below0) == 0
    # both ends alike: TRIM_RANGE (the search's 63 or 0 was no flip)
    assert iq.fine_outcome(63, b, b, below0) is None
    assert iq.fine_outcome(0, a, a, below0) is None
    # ends that contradict the search
    with pytest.raises(RuntimeError):
        iq.fine_outcome(40, a, b, below0)
    with pytest.raises(RuntimeError):
        iq.fine_outcome(63, b, a, below0)


def test_h_is_the_logics():
    # the coarse trials' fine code is the logic's: rtl/sqc_trim.sv's parameter H where the logic
    # has the segmented search (a coarse output); the search before it had no coarse trials
    rtl = (Path(__file__).resolve().parents[2] / "rtl" / "sqc_trim.sv").read_text()
    import re
    m = re.search(r"parameter\s+int\s+H\s*=\s*(\d+)", rtl)
    if re.search(r"output\s+logic\s+\[3:0\]\s+coarse", rtl):
        assert m and int(m.group(1)) == iq.H
    else:
        assert m is None and "P_CRS" not in rtl
