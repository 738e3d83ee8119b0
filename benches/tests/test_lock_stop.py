"""The lock bench's stop time (design review U9): the closed and drift runs end after the source's
last expected reference edge, with margin, and before the next one, for late steps past the
0.6 ns margin as well as early ones."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import lock  # noqa: E402
import loop_lib as L  # noqa: E402


def source_edges(td, step, n):
    """lock.sp's reference source: edge k at td, from edge K_TR on step early (step < 0: late)."""
    return [td + k / L.F_REF - (step if k >= lock.K_TR else 0.0) for k in range(n)]


@pytest.mark.parametrize("step_ps", [-1500.0, -900.0, -600.0, -250.0, 0.0, 400.0, 900.0])
def test_stop_after_last_edge_and_before_next(step_ps):
    td, n_tr, step = 3.7e-9, lock.N_TR, step_ps * 1e-12
    tstop = lock.tr_stop_time(td, n_tr, step)
    edges = source_edges(td, step, lock.K_TR + n_tr + 2)
    last, nxt = edges[lock.K_TR + n_tr], edges[lock.K_TR + n_tr + 1]
    assert tstop >= last + 0.6e-9 - 1e-15        # the receiver's delay and the feedback edge after it
    assert tstop < nxt - 0.5 / L.F_REF           # the next edge stays out of the run


def test_late_step_padded_by_its_size():
    """The case of U9: -600 ps at the old pad of max(step, 0) left the last edge 0.6 ns closer to the end."""
    td = 2e-9
    assert lock.tr_stop_time(td, lock.N_TR, -600e-12) - lock.tr_stop_time(td, lock.N_TR, 0.0) == pytest.approx(600e-12)
