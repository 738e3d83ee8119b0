"""Unit tests of the benches' own tools: figure parsing, run failure detection, netlist
assembly under the sign-off run, the pump-window search and the tail map."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sqc_env  # noqa: E402
import pfdcp  # noqa: E402
import qvco_lib  # noqa: E402


def test_values_parses_only_figures():
    log = "x = 1.5\nnot a figure\nfmin_ghz = 3.9e0\nname = nan-ish\n  k_v = -2\nx = 2\n"
    v = sqc_env.values(log)
    assert v == {"x": 2.0, "fmin_ghz": 3.9, "k_v": -2.0}


def test_ngspice_failure_raises(tmp_path):
    (tmp_path / ".spiceinit").write_text(sqc_env.SPICEINIT)
    deck = "* a deck with an unknown model\nM1 d g 0 0 no_such_model w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.op\n.end\n"
    with pytest.raises(RuntimeError):
        sqc_env.ngspice(tmp_path, "bad.sp", deck)


def test_ngspice_runs_and_prints(tmp_path):
    (tmp_path / ".spiceinit").write_text(sqc_env.SPICEINIT)
    deck = "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    v = sqc_env.values(sqc_env.ngspice(tmp_path, "ok.sp", deck))
    assert v["vb"] == pytest.approx(1.0)


def test_netlist_under_signoff_refuses_unlisted_leaf(tmp_path, monkeypatch):
    sn = tmp_path / "cells.spice"
    sn.write_text(".subckt sqc_cp a b\nR1 a b 1\n.ends sqc_cp\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(sn))
    d = tmp_path / "run"
    d.mkdir()
    p = sqc_env.netlist(d, ["sqc_cp", "sqc_top"])          # a parent comes from spice/
    text = p.read_text()
    assert f".include {sn}" in text and ".subckt sqc_top" in text.lower().replace("  ", " ")
    with pytest.raises(RuntimeError, match="not in the bench's cell list"):
        sqc_env.netlist(d, ["sqc_pfd"])


def test_window_of_known_interval():
    v = np.linspace(0.2, 1.6, 281)
    iu = np.full_like(v, 150e-6)
    idn = 150e-6 * (1 + 0.04 * np.clip((0.5 - v) / 0.2, 0, None) + 0.04 * np.clip((v - 1.2) / 0.2, 0, None))
    lo, hi = pfdcp.window_of(v, iu, idn)
    # |iu - idn| = 2 % of the mean where the excess reaches ~2 %: 0.1 V inside each ramp's start
    assert lo == pytest.approx(0.4, abs=0.01)
    assert hi == pytest.approx(1.3, abs=0.01)


def test_window_of_none():
    v = np.linspace(0.2, 1.6, 50)
    with pytest.raises(RuntimeError):
        pfdcp.window_of(v, np.full_like(v, 1.0), np.full_like(v, 2.0))


def test_tail_map_shape_and_bad_file(tmp_path):
    m = qvco_lib.tail_map()
    assert len(m) == 16 and all(0 <= x <= 15 for x in m)
    bad = tmp_path / "map.txt"
    bad.write_text("0 0\n1 1\n")
    with pytest.raises(ValueError):
        qvco_lib.tail_map(bad)
