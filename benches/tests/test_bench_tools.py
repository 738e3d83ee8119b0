"""Unit tests of the benches' own tools: figure parsing, run failure detection, netlist
assembly under the sign-off run, the pump-window search and the tail map."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sqc_env  # noqa: E402
import pfdcp_lib  # noqa: E402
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
    lo, hi = pfdcp_lib.window_of(v, iu, idn)
    # |iu - idn| = 2 % of the mean where the excess reaches ~2 %: 0.1 V inside each ramp's start
    assert lo == pytest.approx(0.4, abs=0.01)
    assert hi == pytest.approx(1.3, abs=0.01)


def test_window_of_none():
    v = np.linspace(0.2, 1.6, 50)
    with pytest.raises(RuntimeError):
        pfdcp_lib.window_of(v, np.full_like(v, 1.0), np.full_like(v, 2.0))


def test_tail_map_shape_and_bad_file(tmp_path):
    m = qvco_lib.tail_map()
    assert len(m) == 16 and all(0 <= x <= 15 for x in m)
    bad = tmp_path / "map.txt"
    bad.write_text("0 0\n1 1\n")
    with pytest.raises(ValueError):
        qvco_lib.tail_map(bad)


# A flat extraction as Magic writes it: a device a finger (drain and source swapped on every
# other one), a MIM unit a device, parasitic capacitors, nets that Magic named itself.
FLAT = """* flat extraction
.subckt sqc_qvco_core ip in cm1 cm3 vdd vss
X0 ip in cm1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X1 cm1 in ip vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X2 ip in cm1 vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X3 cm3 in ip vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.6 as=0.8 ps=5.9 w=5 l=0.15
X4 ip a_12_n40# sky130_fd_pr__cap_mim_m3_1 w=3 l=3.1
X5 ip a_12_n40# sky130_fd_pr__cap_mim_m3_1 w=3 l=3.1
X6 a_12_n40# bb0 vss sky130_fd_pr__res_high_po_0p35 l=200
C0 ip vss 12.5f
C1 a_12_n40# vss 0.4f
.ends
.subckt other a b
X0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1
X1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_merge_parallel_is_exact():
    m = sqc_env.merge_parallel(FLAT, ["sqc_qvco_core"])
    dev = [l.split() for l in m.splitlines() if l[:1] in "xX"]
    n = [t for t in dev if "sky130_fd_pr__nfet_01v8_lvt" in t]
    assert len(n) == 1 and "m=3" in n[0] and n[0][1:5] == ["cm1", "in", "ip", "vss"]
    mim = [t for t in dev if "sky130_fd_pr__cap_mim_m3_1" in t]
    assert len(mim) == 1 and "m=2" in mim[0]
    p = [t for t in dev if "sky130_fd_pr__pfet_01v8" in t]
    assert len(p) == 1 and "ad=0.7" in p[0] and "as=0.8" in p[0]      # already in order: unchanged
    assert "C0 ip vss 12.5f" in m and "C1 a_12_n40# vss 0.4f" in m
    assert sum(1 for t in dev if "sky130_fd_pr__nfet_01v8" in t) == 2  # another subcircuit kept


def test_swapped_finger_keeps_its_junctions():
    text = (".subckt c d s g\nX0 d g s 0 sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=0.15\n"
            "X1 s g d 0 sky130_fd_pr__nfet_01v8 ad=2 as=1 pd=4 ps=3 w=1 l=0.15\n.ends\n")
    dev = [l.split() for l in sqc_env.merge_parallel(text, ["c"]).splitlines() if l[:1] == "X"]
    assert len(dev) == 1 and "m=2" in dev[0]
    # canonical order d < s: drain d keeps area 1, source s area 2
    assert dev[0][1:4] == ["d", "g", "s"] and "ad=1" in dev[0] and "as=2" in dev[0]


def test_fingers_of_other_diffusion_merge_with_their_total_junctions():
    # an outer finger (its own source) and two inner ones (shared): one device, m=3, whose mean
    # areas and perimeters times m give the three fingers' sums; w and l unchanged
    text = (".subckt c d s g\n"
            "X0 d g s 0 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.9 pd=3 ps=6 w=3 l=0.15\n"
            "X1 d g s 0 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.6 pd=3 ps=3 w=3 l=0.15\n"
            "X2 d g s 0 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.6 pd=3 ps=3 w=3 l=0.15\n"
            "X3 d g s 0 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.6 pd=3 ps=3 w=2 l=0.15\n.ends\n")
    dev = [l.split() for l in sqc_env.merge_parallel(text, ["c"]).splitlines() if l[:1] == "X"]
    assert len(dev) == 2                                   # the w=2 finger is a device of its own
    kv = dict(t.split("=") for t in dev[0] if "=" in t)
    assert kv["m"] == "3" and kv["w"] == "3" and kv["l"] == "0.15"
    assert kv["mult"] == "3"                       # the kit's mismatch sigma of three fingers
    assert abs(3 * float(kv["as"]) - 2.1) < 1e-9 and abs(3 * float(kv["ps"]) - 12) < 1e-9
    assert abs(float(kv["ad"]) - 0.5) < 1e-9


def test_stress_and_pairs_on_a_flat_extraction():
    text = FLAT + ".subckt sqc_qvco ip in vdd vss\nXcore ip in cm1 cm3 vdd vss sqc_qvco_core\n.ends\n"
    devs = qvco_lib.stress_devices(text, port_map={"ip": "ip", "in": "in", "vdd": "vddq", "vss": "0"})
    assert len(devs) == 7                                   # every kit device, parasitics not
    assert ("xq.xcore.x6", ["xq.xcore.a_12_n40#", "xq.xcore.bb0", "0"], "sky130_fd_pr__res_high_po_0p35") in devs
    n = qvco_lib.pair_devices(devs, "in", ("ip", "xq.cm1"), "sky130_fd_pr__nfet_01v8_lvt")
    assert n == ["xq.xcore.x0", "xq.xcore.x1", "xq.xcore.x2"]
    assert qvco_lib.gm_expr(n[:1], "sky130_fd_pr__nfet_01v8_lvt") == \
        "@m.xq.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[gm]"
    with pytest.raises(RuntimeError):
        qvco_lib.gm_expr([], "sky130_fd_pr__pfet_01v8")


def test_cell_source_takes_a_fresh_extraction_only(tmp_path, monkeypatch):
    import os
    monkeypatch.setattr(sqc_env, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setattr(sqc_env, "LAYOUT", tmp_path / "layout")
    monkeypatch.delenv("SQC_SCHEMATIC", raising=False)
    sch = sqc_env.ROOT / "spice" / "sqc_qvco_core.spice"
    assert sqc_env.cell_source("sqc_qvco_core") == (sch, "schematic")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "layout").mkdir()
    ext = tmp_path / "extracted" / "sqc_qvco_core.spice"
    ext.write_text(".subckt sqc_qvco_core\n.ends\n")
    tcl = tmp_path / "layout" / "sqc_qvco_core.tcl"
    tcl.write_text("# script\n")
    t = sch.stat().st_mtime
    os.utime(tcl, (t, t))
    os.utime(ext, (t + 10, t + 10))
    assert sqc_env.cell_source("sqc_qvco_core") == (ext, "extraction")
    monkeypatch.setenv("SQC_SCHEMATIC", "1")
    assert sqc_env.cell_source("sqc_qvco_core")[0] == sch
    monkeypatch.delenv("SQC_SCHEMATIC")
    os.utime(tcl, (t + 20, t + 20))                         # the script edited after extraction
    src, what = sqc_env.cell_source("sqc_qvco_core")
    assert src == sch and "older than" in what


def test_crossings_select_by_name_and_leave_the_corners(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert sqc_env.CORNERS == {"tt": ("tt", 1.80, 27, "nom", "nom"), "ss": ("ss", 1.71, 125, "high", "high"),
                               "ff": ("ff", 1.89, -40, "low", "low")}
    monkeypatch.setenv("SQC_CORNER", "ss_cold")
    assert (sqc_env.vdd(), sqc_env.temp()) == (1.71, -40)
    h = sqc_env._own_header("ss_cold")
    assert "parameters_fet_ss.spice" in h and "res_high__cap_high.spice" in h and ".temp -40" in h
    h = sqc_env._own_header("ff_hot")
    assert "parameters_fet_ff.spice" in h and "res_low__cap_low.spice" in h and ".param vdd=1.71" in h
    monkeypatch.setenv("SQC_CORNER", "nokit_corner")
    with pytest.raises(KeyError):
        sqc_env.vdd()
    # under the sign-off run a crossing is no corner, and the by-hand current is not taken: the
    # stand-in's current is measured at the corner, and a crossing's name is refused before any run
    monkeypatch.setenv("SQC_IBIAS_UA", "31.8")
    assert sqc_env.unit_bias() == "31.8u"
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    with pytest.raises(KeyError):
        sqc_env.vdd()
    with pytest.raises(KeyError):
        sqc_env.unit_bias()


def test_quad_scale_coils_apart():
    import quad
    text = ("Xltn cm1 cm2 ctn vss sqc_coil l=2.89n q=11 fq=8g k=0.5 cox=33f rsub=400\n"
            "Xltp cm3 cm4 ctp vss sqc_coil l=1.52n q=11 fq=8g k=0.5 cox=24f rsub=400\n"
            "Xchn ctn nbot chnct vss sqc_coil l=0.46n q=10 fq=8g k=0.5 cox=8f rsub=400\n"
            "Xli ip in lict vss sqc_coil l=4.4n q=11 fq=4g k=0.5 cox=46f rsub=400\n")
    out = quad.scale_coils(text, {"Xltp": 0.5, "Xchn": 2.0}).splitlines()
    assert "l=2.89n" in out[0] and "l=0.76n" in out[1] and "l=0.92n" in out[2] and "l=4.4n" in out[3]
    assert all("cox=" in x and "q=" in x for x in out)
