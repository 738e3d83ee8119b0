"""Unit tests of benches/values_table.py on made-up values.csv files."""
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
import values_table  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def write(p, rows):
    p.write_text(HEAD + "".join(f"{r},{w},{v},{u},schematic\n" for r, w, v, u in rows))
    return p


def test_within_and_past(tmp_path):
    b = write(tmp_path / "b.csv", [("phase_margin", "tt", 55.0, "deg"), ("duty", "tt sample 1", 50.0, "%"),
                                   ("duty", "tt sample 1", 49.9, "%")])
    a = write(tmp_path / "a.csv", [("phase_margin", "tt", 55.4, "deg"), ("duty", "tt sample 1", 50.0, "%"),
                                   ("duty", "tt sample 1", 50.2, "%")])
    text = values_table.table(b, a, "run B", "run A")
    assert "| phase_margin | tt | 55 | 55.4 | +0.4 deg | 0.5 | yes |" in text
    assert "| duty | tt sample 1 | 49.9 | 50.2 | +0.3 % | 0.05 | **no** |" in text   # the second figure
    assert "3 figures; 2 within their bench's tolerance, 1 past it" in text


def test_a_row_missing_in_one_run_fails(tmp_path):
    b = write(tmp_path / "b.csv", [("phase_margin", "tt", 55.0, "deg"), ("phase_margin", "ss", 54.0, "deg")])
    a = write(tmp_path / "a.csv", [("phase_margin", "tt", 55.0, "deg")])
    p = subprocess.run([sys.executable, str(BENCHES / "values_table.py"), str(b), str(a)], capture_output=True, text=True)
    assert p.returncode == 1 and "rows differ" in p.stderr and not p.stdout


def test_every_row_has_a_tolerance():
    assert set(values_table.figures().values()) <= set(values_table.TOLERANCE)


def test_a_new_row_is_listed_and_a_lost_one_fails(tmp_path):
    b = write(tmp_path / "b.csv", [("phase_margin", "tt", 55.0, "deg")])
    a = write(tmp_path / "a.csv", [("phase_margin", "tt", 55.0, "deg"), ("duty", "tt sample 1", 50.0, "%")])
    text = values_table.table(b, a, "run B", "run A")
    assert "1 figures; 1 within" in text
    assert "- new row, not in the earlier run: duty (tt sample 1 50 %)" in text
    p = subprocess.run([sys.executable, str(BENCHES / "values_table.py"), str(a), str(b)], capture_output=True, text=True)
    assert p.returncode == 1 and "rows differ" in p.stderr
