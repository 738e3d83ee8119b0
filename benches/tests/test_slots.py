"""Unit tests of the machine-wide cap on runs (sqc_env.cpu_slot): dummy holders (a short sleep
process each, never ngspice) in processes of their own, as signoff's benches are, on a slot
folder of the test's own."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
import sqc_env  # noqa: E402

# One holder: waits for a slot at its priority, notes when it got it and when it let it go (wall
# clock, into its own file), holding it for a sleep process of the given length.
HOLDER = """
import subprocess, sys, time
sys.path.insert(0, sys.argv[1])
import sqc_env
out, prio, hold = sys.argv[2], int(sys.argv[3]), sys.argv[4]
with sqc_env.cpu_slot(prio, what="test holder") as slot:
    t0 = time.time()
    run = subprocess.Popen(["sleep", hold], pass_fds=slot.fds)
    open(out + ".running", "w").write(f"{time.time()!r}\\n")   # the sleep holds the slot too now
    assert run.wait() == 0
    t1 = time.time()
open(out, "w").write(f"{t0!r} {t1!r}\\n")
"""


def _env(tmp_path, cores):
    env = dict(os.environ, SQC_SLOTS=str(tmp_path / "slots"), SQC_CORES=str(cores))
    return env


def _start(tmp_path, env, tag, prio, hold):
    out = tmp_path / f"{tag}.txt"
    p = subprocess.Popen([sys.executable, "-c", HOLDER, str(BENCHES), str(out), str(prio), str(hold)],
                         env=env, stderr=subprocess.PIPE, text=True, start_new_session=True)
    return p, out


def _times(out):
    a, b = out.read_text().split()
    return float(a), float(b)


def _queued(tmp_path, n, timeout=10.0):
    """Wait until n tickets stand in the queue."""
    q = tmp_path / "slots" / "queue"
    t_end = time.time() + timeout
    while time.time() < t_end:
        if q.is_dir() and len([x for x in os.listdir(q) if not x.startswith(".")]) >= n:
            return
        time.sleep(0.02)
    raise AssertionError(f"{n} waiters never queued")


def _holding(tmp_path, n, timeout=10.0):
    """Wait until n slot files are locked by someone."""
    import fcntl
    t_end = time.time() + timeout
    while time.time() < t_end:
        held = 0
        for f in (tmp_path / "slots").glob("slot*"):
            fd = os.open(f, os.O_RDWR)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                held += 1
            finally:
                os.close(fd)
        if held >= n:
            return
        time.sleep(0.02)
    raise AssertionError(f"{n} slots never held")


def _line_up(tmp_path, env, holders):
    """Start holders (tag, priority, hold) on one slot one after another: the first once it holds
    the slot, each next once it stands in the queue. Returns (process, output file) of each."""
    out = []
    for k, (tag, prio, hold) in enumerate(holders):
        out.append(_start(tmp_path, env, tag, prio, hold))
        if k == 0:
            _holding(tmp_path, 1)
        else:
            _queued(tmp_path, k)
    return out


def test_core_count_takes_the_lower(monkeypatch):
    monkeypatch.setenv("SQC_CORES", "1")
    assert sqc_env.core_count() == 1
    monkeypatch.setenv("SQC_CORES", str(10 * (os.cpu_count() or 1)))
    assert sqc_env.core_count() == (os.cpu_count() or 1)
    monkeypatch.setenv("SQC_CORES", "0")
    with pytest.raises(ValueError):
        sqc_env.core_count()


def test_no_more_holders_than_slots(tmp_path):
    env = _env(tmp_path, 2)
    procs = [_start(tmp_path, env, f"h{k}", 0, 0.4) for k in range(6)]
    for p, _ in procs:
        assert p.wait(timeout=60) == 0, p.stderr.read()
    spans = [_times(out) for _, out in procs]
    events = sorted([(a, 1) for a, _ in spans] + [(b, -1) for _, b in spans], key=lambda e: (e[0], e[1]))
    now = most = 0
    for _, step in events:
        now += step
        most = max(most, now)
    assert most == 2                      # never more than the slots, and both slots used
    # six holders of 0.4 s on two slots: three rounds, never one at a time
    assert max(b for _, b in spans) - min(a for a, _ in spans) < 6 * 0.4


def test_priority_then_age(tmp_path):
    (first, _), (low_a, out_a), (low_b, out_b) = _line_up(
        tmp_path, _env(tmp_path, 1), [("first", 0, 1.0), ("low_a", 0, 0.1), ("low_b", 0, 0.1)])
    high, out_h = _start(tmp_path, _env(tmp_path, 1), "high", 10, 0.1)
    for p in (first, low_a, low_b, high):
        assert p.wait(timeout=60) == 0, p.stderr.read()
    t_h, t_a, t_b = _times(out_h)[0], _times(out_a)[0], _times(out_b)[0]
    assert t_h < t_a < t_b                # the latest but highest first; then the oldest


def test_a_dead_holder_and_a_dead_waiter_free_the_way(tmp_path):
    """A waiter killed in the queue, and a holder killed with the process it runs (as a time-out
    kills a bench's group): the next waiter runs at once."""
    (stuck, _), (dead_waiter, _), (after, out) = _line_up(
        tmp_path, _env(tmp_path, 1), [("stuck", 0, 60), ("dead_waiter", 50, 60), ("after", 0, 0.1)])
    os.killpg(dead_waiter.pid, signal.SIGKILL)   # its ticket stays, locked by nobody
    dead_waiter.wait()
    t_kill = time.time()
    os.killpg(stuck.pid, signal.SIGKILL)         # holder and its sleep: the kernel drops the lock
    stuck.wait()
    assert after.wait(timeout=20) == 0, after.stderr.read()
    assert _times(out)[0] - t_kill < 5.0
    q = tmp_path / "slots" / "queue"
    assert not [x for x in os.listdir(q) if not x.startswith(".")]


def test_priority_out_of_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SQC_SLOTS", str(tmp_path / "slots"))
    with pytest.raises(ValueError):
        with sqc_env.cpu_slot(sqc_env.PRIORITY_MAX + 1):
            pass


def test_the_run_keeps_its_slot_after_its_bench_dies(tmp_path):
    """The slot's lock is passed to the process that runs: a bench killed alone leaves its run
    going, and the slot stays taken until the run ends too."""
    env = _env(tmp_path, 1)
    orphan, out_orphan = _start(tmp_path, env, "orphan", 0, 1.5)
    running = Path(str(out_orphan) + ".running")
    for _ in range(1000):                        # the sleep started (not only the slot taken):
        if running.is_file() and running.read_text().endswith("\n"):   # killing the holder
            break                                # before it forks would free the slot rightly
        time.sleep(0.01)
    else:
        raise AssertionError("the holder's run never started")
    t_run = float(running.read_text())
    os.kill(orphan.pid, signal.SIGKILL)          # the holder alone; its sleep goes on
    orphan.wait()
    after, out = _start(tmp_path, env, "after", 0, 0.1)
    assert after.wait(timeout=20) == 0, after.stderr.read()
    assert _times(out)[0] - t_run > 1.4          # not before the 1.5 s sleep has ended
