"""Unit tests of the iq bench's timeline and final code (benches/iq.py)."""
import sys
from pathlib import Path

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
    # a chop phase's search: six steps of nwait cycles after T_SEARCH
    assert iq.t_stop("c0", 2, False) == pytest.approx(100.5e-9)
    assert iq.t_stop("c1", 2, True) == pytest.approx(100.5e-9)
    # the final code's run: its window's end, then the trim code's ends where they are visited
    assert iq.t_stop("fin", 2, False) == pytest.approx(20.0e-9)
    assert iq.t_stop("fin", 2, True) == pytest.approx(32.0e-9)
    with pytest.raises(ValueError):
        iq.t_stop("other", 2, False)
