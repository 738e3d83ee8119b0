"""Unit tests of ron.py's drive path: sqc_qvco's netlist with only the drawn cells and coils kept
and every other instance replaced by its stated stand-in."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ron  # noqa: E402


def _model(line):
    """The model or subcircuit of an instance line: its last word before the parameters."""
    return [w for w in line.split(";")[0].split() if "=" not in w][-1]


def test_drive_holds_drawn_cells_coils_and_standins(monkeypatch):
    monkeypatch.setenv("SQC_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    text = ron.qvco_drive()
    lines = text.splitlines()
    assert lines[0].startswith(".subckt sqc_qvco_drive ") and lines[-1] == ".ends sqc_qvco_drive"
    models = {_model(l) for l in lines[1:-1] if l[0] in "Xx"}
    assert models <= {"sqc_qvco_core", "sqc_tail_bank", "sqc_trim_coarse", "sqc_coil"}
    assert {"sqc_qvco_core", "sqc_tail_bank", "sqc_trim_coarse"} <= models
    # the coils are opened at RF (1 H) and every stand-in names what it stands in for
    assert all(" l=1 " in l for l in lines if "sqc_coil" in l)
    assert all("stands in for" in l for l in lines[1:-1] if l[0] in "VvCcIi")
    taps, cvar, icore = ron.STANDIN["tt"]
    assert any(l.split()[3] == cvar for l in lines if l.startswith("CXvar"))


def test_drive_refuses_an_instance_without_standin(monkeypatch, tmp_path):
    monkeypatch.setenv("SQC_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    q = tmp_path / "sqc_qvco.spice"
    q.write_text(ron.QVCO.read_text().replace(".ends sqc_qvco",
                                              "Xnew a b sqc_something_new\n.ends sqc_qvco"))
    monkeypatch.setattr(ron, "QVCO", q)
    with pytest.raises(RuntimeError, match="no stand-in"):
        ron.qvco_drive()


def test_drive_refuses_a_corner_without_values(monkeypatch):
    monkeypatch.setenv("SQC_CORNER", "ss_cold")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(RuntimeError, match="no stand-in values"):
        ron.qvco_drive()
