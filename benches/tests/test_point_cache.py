"""Tests of benches/point_cache.py: the tuning points shared between the benches of one sign-off
run (keys, reads, a point another bench is running, a failed run, by hand)."""
import fcntl
import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import point_cache as PC  # noqa: E402

CELLS = """* a comment
.subckt top a b
xa a m leaf w=1
xb m b other
.ends
.subckt leaf p n w=1
r1 p n 1k
.ends
.subckt other p n
c1 p n 1f
.ends
.subckt unused p n
r1 p n 2k
.ends
"""


def job(tmp_path, bench, where="tt"):
    d = tmp_path / "run" / "spec" / bench / where
    d.mkdir(parents=True, exist_ok=True)
    return d


def test_reached_closure_and_missing_root():
    t = PC.reached(CELLS, ["top"])
    assert ".subckt leaf" in t and ".subckt other" in t and "unused" not in t
    assert "comment" not in t
    with pytest.raises(RuntimeError, match="no subcircuit nope"):
        PC.reached(CELLS, ["nope"])


def test_key_covers_each_part():
    base = ("deck", {"VC": "0.3000"}, CELLS, ["top"], "* tt")
    k = PC.point_key(*base)
    assert PC.point_key(*base) == k
    assert PC.point_key("deck2", *base[1:]) != k
    assert PC.point_key(base[0], {"VC": "0.4000"}, *base[2:]) != k
    assert PC.point_key(*base[:2], CELLS.replace("1k", "2k"), *base[3:]) != k     # a reached cell
    assert PC.point_key(*base[:2], CELLS.replace("r1 p n 2k", "r1 p n 3k"), *base[3:]) == k  # not reached
    assert PC.point_key(*base[:2], "* other comment\n" + CELLS, *base[3:]) == k            # a comment
    assert PC.point_key(*base[:4], "* ss") != k


def test_by_hand_runs_everything(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert PC.cache_dir() is None
    asked = []
    got = PC.shared({1.0: "k1", 2.0: "k2"}, lambda xs: asked.append(list(xs)) or {x: 10 * x for x in xs})
    assert got == {1.0: 10.0, 2.0: 20.0} and asked == [[1.0, 2.0]]


def test_not_a_job_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    with pytest.raises(RuntimeError, match="not a sign-off job folder"):
        PC.cache_dir()


def test_second_bench_reads_the_first_ones_points(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(job(tmp_path, "lock")))
    asked = []
    run = lambda xs: asked.append(list(xs)) or {x: 10 * x for x in xs}  # noqa: E731
    assert PC.shared({1.0: "k1", 2.0: "k2"}, run) == {1.0: 10.0, 2.0: 20.0}
    monkeypatch.setenv("SIGNOFF_DIR", str(job(tmp_path, "settle")))
    assert PC.shared({2.0: "k2", 3.0: "k3"}, run) == {2.0: 20.0, 3.0: 30.0}
    assert asked == [[1.0, 2.0], [3.0]]
    assert "1 run here, 1 read from spec/lock/tt" in capsys.readouterr().err
    assert (tmp_path / "run" / "point_cache" / "k2.json").exists()


def test_a_point_being_run_elsewhere_is_waited_for(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(job(tmp_path, "model")))
    cdir = PC.cache_dir()
    fd = os.open(cdir / "k1.lock", os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(fd, fcntl.LOCK_EX)                   # another bench is running k1

    def other_bench_finishes():
        time.sleep(0.3)
        PC._write(cdir, "k1", 123.0, "spec/lock/tt")
        os.close(fd)
    threading.Thread(target=other_bench_finishes).start()
    asked = []
    got = PC.shared({1.0: "k1", 2.0: "k2"}, lambda xs: asked.append(list(xs)) or {x: 10 * x for x in xs})
    assert got == {1.0: 123.0, 2.0: 20.0} and asked == [[2.0]]


def test_a_failed_run_elsewhere_is_run_here(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(job(tmp_path, "pfdcp")))
    cdir = PC.cache_dir()
    fd = os.open(cdir / "k1.lock", os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(fd, fcntl.LOCK_EX)
    threading.Timer(0.2, lambda: os.close(fd)).start()   # it ends with no figure written
    got = PC.shared({1.0: "k1"}, lambda xs: {x: 7.0 for x in xs})
    assert got == {1.0: 7.0}
    assert PC._read(cdir, "k1") == (7.0, "spec/pfdcp/tt")


def test_a_run_that_raises_leaves_no_figure_and_no_lock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(job(tmp_path, "lock")))

    def boom(xs):
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        PC.shared({1.0: "k1"}, boom)
    cdir = PC.cache_dir()
    assert PC._read(cdir, "k1") is None
    fd = PC._lock(cdir, "k1", wait=False)
    assert fd is not None
    os.close(fd)
