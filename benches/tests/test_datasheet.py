"""Unit tests of the datasheet generator's parsing (doc/gen_datasheet.py) on the small inputs
of tests/cases/datasheet/: signoff's table.md, values.csv and report.json, the register map,
ports, the sequencer, the bring-up header, the pending list and a PNG's metadata."""
import json
import shutil
import struct
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import gen_datasheet as g  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


# ---------------------------------------------------------------- signoff's files
def test_table_md_reads_escaped_bars_and_empty_cells():
    t = g.parse_table_md((CASES / "run/spec/table.md").read_text())
    assert [r["Row"] for r in t][0] == "lowest output frequency | over all bands"
    assert t[2]["Worst"] == "" and t[2]["Status"] == "not measured (stretch)"
    assert t[3]["Status"] == "met on the schematic"


def test_table_md_missing_column_fails():
    text = "| Row | Limit | Worst | Unit | Where |\n|---|---|---|---|---|\n| a | at most 1 | 0 | V | tt |\n"
    with pytest.raises(g.SheetError, match="column 'Status' is missing"):
        g.parse_table_md(text)


def test_table_md_short_line_fails():
    text = "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n| a | 1 | 0 |\n"
    with pytest.raises(g.SheetError, match="3 cells against 6 columns"):
        g.parse_table_md(text)


def test_values_csv_reads_corners_and_samples():
    v = g.parse_values_csv((CASES / "run/spec/values.csv").read_text())
    duty = [(x["corner"], x["sample"], x["value"]) for x in v if x["row"] == "duty"]
    assert duty[0] == ("tt", 1, 49.8) and duty[-1] == ("ss", 2, 49.5)
    assert [x["sample"] for x in v if x["row"] == "range_low"] == [None] * 3


def test_values_csv_missing_column_and_bad_value_fail():
    with pytest.raises(g.SheetError, match="column 'netlist' is missing"):
        g.parse_values_csv("row,where,value,unit\nx,tt,1,V\n")
    with pytest.raises(g.SheetError, match="not a number"):
        g.parse_values_csv("row,where,value,unit,netlist\nx,tt,nan-ish,V,schematic\n")
    with pytest.raises(g.SheetError, match="cannot read where"):
        g.parse_values_csv("row,where,value,unit,netlist\nx,tt sample,1,V,schematic\n")


def test_where():
    assert g.parse_where("tt") == ("tt", None)
    assert g.parse_where("ss sample 10") == ("ss", 10)


def test_report_items_and_stretch_notes():
    r = g.parse_report((CASES / "run/report.json").read_text())
    assert r["verdict"] == "OPEN" and r["checks"]["spec"] == "open"
    assert r["items"]["duty"]["status"] == "fail"
    assert r["items"]["flow_setup"]["text"] == "there is no [[bench]] named flow yet"


def test_report_missing_key_fails():
    with pytest.raises(g.SheetError, match="key 'verdict' is missing"):
        g.parse_report(json.dumps({"name": "x", "checks": {"spec": {}}, "inputs": {}}))
    with pytest.raises(g.SheetError, match="no spec check"):
        g.parse_report(json.dumps({"name": "x", "verdict": "FAIL", "checks": {}, "inputs": {}}))


# ---------------------------------------------------------------- rows
def rows_of_case(run_dir=CASES / "run"):
    specs, corners, benches, drawn = g.spec_rows(CASES / "small.toml")
    run = g.Run(run_dir, "test run")
    return {r["name"]: r for r in g.char_rows(specs, run, benches, drawn, "1")}, corners


def test_rows_figures_samples_and_not_run():
    rows, corners = rows_of_case()
    assert [c["name"] for c in corners] == ["tt", "ss", "ff"]
    r = rows["range_low"]
    assert [r["cells"][c].text for c in g.CORNERS] == ["3.57", "3.436", "3.726"]
    assert r["limit"] == "<= 3.9 GHz" and r["status"] == "met"
    d = rows["duty"]
    assert d["cells"]["tt"].text == "49.8 to 50.4" and d["cells"]["tt"].why is None
    assert d["cells"]["ss"].text == "49.5 to 50.6 (2 of 3 samples)"
    assert "at ss sample 3" in d["cells"]["ss"].why
    # a corner with no figure is 'not run' with the run's reason, never a number
    assert d["cells"]["ff"].text == "not run"
    assert d["cells"]["ff"].why.startswith("at ff sample 1") and "at ff sample 3" in d["cells"]["ff"].why
    f = rows["flow_setup"]
    assert f["cells"]["tt"].text == "not run" and "no [[bench]] named flow" in f["cells"]["tt"].why
    assert f["cells"]["ss"].text == "-" and f["stretch"] and f["source"] == "no bench"


def test_rows_lock_time_note_counts_from_the_supply():
    # the model's lock time counts from reset: the note adds the bias bench's reset hold
    rows, _ = rows_of_case()
    hold = g.row_notes.reset_hold_us()
    n = rows["lock_time"]["note"]
    assert n.startswith("The figure counts from reset.")
    assert f"the {hold:g} us reset hold plus 8.408-8.896 us" in n
    assert n.endswith("from the supply the row fails." if hold + 8.896 > 20 else "from the supply the row holds.")
    assert rows["range_low"]["note"] is None
    assert g.row_notes.holds_from_supply("lock_time", 20.0, [5.0]) == (hold + 5.0 <= 20.0)
    assert g.row_notes.holds_from_supply("range_low", 3.9, [3.5]) is None


def test_row_notes_stress_names_the_amplitude_codes():
    codes = g.row_notes.amp_codes()
    assert {"tt", "ss", "ff"} <= set(codes)
    n = g.row_notes.note("device_stress", 1.95, [1.8])
    assert n.startswith("At the amplitude step's code") and f"tt {codes['tt']}," in n and n.endswith("not from reset.")


def test_rows_sources():
    rows, _ = rows_of_case()
    # the case run read no layout (no GDS among its inputs): its benches ran on schematics
    assert rows["range_low"]["source"] == "schematic"
    assert rows["lock_time"]["source"] == "model estimate, blocks schematic"


def test_rows_source_extraction(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    rep = json.loads((run / "report.json").read_text())
    rep["inputs"] = {"build/layout/sqc_qvco_core.gds": "0" * 64}
    (run / "report.json").write_text(json.dumps(rep))
    rows, _ = rows_of_case(run)
    assert rows["range_low"]["source"] == "extraction of the drawn core"
    assert rows["lock_time"]["source"] == "model estimate, blocks extracted"
    assert g.Run(run, "test").changed_inputs() == ["build/layout/sqc_qvco_core.gds"]


def test_rows_table_values_disagree_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    v = run / "spec/values.csv"
    v.write_text(v.read_text().replace("range_low,ff,3.726", "range_low,ff,3.8"))
    with pytest.raises(g.SheetError, match="table.md's worst 3.726 is not values.csv's 3.8"):
        rows_of_case(run)


def test_rows_value_of_no_row_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    v = run / "spec/values.csv"
    v.write_text(v.read_text() + "jitter,tt,0.3,ps,schematic\n")
    with pytest.raises(g.SheetError, match="row 'jitter' is no row of the configuration"):
        rows_of_case(run)


def test_rows_out_of_order_or_missing_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    t = run / "spec/table.md"
    lines = t.read_text().splitlines()
    t.write_text("\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n")
    with pytest.raises(g.SheetError, match="not where the configuration puts it"):
        rows_of_case(run)
    t.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(g.SheetError, match="3 rows against the configuration's 4"):
        rows_of_case(run)


def test_run_missing_file_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec/values.csv").unlink()
    with pytest.raises(g.SheetError, match="values.csv is missing"):
        g.Run(run, "test run")


def test_figure_text_worst_against_the_limit():
    assert g.figure_text({"max": 2}, [1.0, 1.5, 0.2], 3) == "1.5"
    assert g.figure_text({"min": 0}, [0.3, -0.1], 2) == "-0.1"
    assert g.figure_text({}, [6.2, 50.3], 10) == "6.2 to 50.3 (2 of 10 samples)"


def test_char_table_shares_reasons():
    rows, _ = rows_of_case()
    notes = {}
    text = g.char_table(list(rows.values()), notes)
    assert "not run [2]" in text and "(2 of 3 samples) [1]" in text
    assert "lowest output frequency \\| over all bands" in text
    assert len(notes) == 3 and notes[rows["flow_setup"]["cells"]["tt"].why] == ["flow_setup"]


# ---------------------------------------------------------------- sources of the other sections
def test_regs_parser_reads_the_map_and_checks_the_rtl():
    regs = g.parse_regs((CASES / "regs_small.sv").read_text())
    assert [(r["name"], r["addr"], r["access"]) for r in regs] == [("CTRL", 0, "rw"), ("STATUS", 8, "ro")]
    ctrl = {f["bits"]: f for f in regs[0]["fields"]}
    assert ctrl["[7:4]"]["text"] == "band (reset 5)" and ctrl["[7:4]"]["reset"] == "5"
    assert ctrl["[0]"]["signal"] == "ovr_en" and ctrl["[0]"]["reset"] == "0"
    st = {f["bits"]: f for f in regs[1]["fields"]}
    assert st["[1]"]["signal"] == "lol_st" and st["[1]"]["reset"] == "0"
    assert st["[4:2]"]["signal"] == "fail" and st["[4:2]"]["reset"] == "live"


def test_regs_parser_fails_on_a_map_the_rtl_does_not_have():
    text = (CASES / "regs_small.sv").read_text()
    with pytest.raises(g.SheetError, match="is at 0x04 in the map, 0x08 in the RTL"):
        g.parse_regs(text.replace("//   0x08 STATUS", "//   0x04 STATUS"))
    with pytest.raises(g.SheetError, match=r"CTRL\[7:4\] has no write decode"):
        g.parse_regs(text.replace("ovr_band <= pwdata[7:4];", "ovr_band <= pwdata[6:3];"))
    with pytest.raises(g.SheetError, match=r"STATUS\[5:2\] is not one signal"):
        g.parse_regs(text.replace("[4:2] failure", "[5:2] failure"))


def test_regs_parser_on_the_project():
    regs = g.parse_regs((ROOT / "rtl/sqc_regs.sv").read_text())
    assert {r["name"] for r in regs} >= {"CTRL", "OVR", "STATUS"}


def test_ports():
    text = ".subckt top ref i ib b1 b0\n+ d16 vdd vss w=1\n* comment\n"
    ports = g.spice_ports(text, "top")
    assert ports == ["ref", "i", "ib", "b1", "b0", "d16", "vdd", "vss"]
    assert g.group_buses(ports)[3] == ("b1..b0", ["b1", "b0"])
    assert ("d16", ["d16"]) in g.group_buses(ports)
    sv = g.sv_ports((CASES / "regs_small.sv").read_text(), "regs_small")
    assert ("input", 8, "paddr") in sv and ("output", 1, "ovr_en") in sv


def test_sequencer_states_and_codes():
    seq = (ROOT / "rtl/sqc_seq.sv").read_text()
    states = dict(g.seq_states(seq))
    assert states["RESET"] == 0 and "READY" in states and "FAIL" in states
    assert g.fail_codes(seq)["TRIM_RANGE"] > 0


def test_bringup_codes_enum_and_define():
    c = g.bringup_codes((CASES / "bringup_enum.h").read_text())
    assert c["SQC_OK"] == (0, "ready") and c["SQC_ERR_LOCK_TIMEOUT"] == (2, "no lock in time")
    assert c["SQC_ERR_TRIM_RANGE"] == (3, "")
    with pytest.raises(g.SheetError, match="no value for SQC_ERR_TRIM_RANGE"):
        g.bringup_codes((CASES / "bringup_define.h").read_text())
    text = (CASES / "bringup_define.h").read_text() + "#define SQC_ERR_TRIM_RANGE (-3) /* out */\n"
    assert g.bringup_codes(text)["SQC_ERR_BAND"] == (-1, "no band")


def test_bringup_codes_by_position_and_the_hosts_own():
    c = g.bringup_codes((CASES / "bringup_implicit.h").read_text())
    assert list(c) == ["SQC_OK", "SQC_ERR_BAND", "SQC_ERR_LOCK_TIMEOUT", "SQC_ERR_TRIM_RANGE",
                       "SQC_ERR_SENSE", "SQC_ERR_BUS"]
    assert [v for v, _ in c.values()] == [0, 1, 2, 3, 4, 9]
    assert c["SQC_ERR_TRIM_RANGE"][1] == "out of reach"


def test_pending_and_first_sentence():
    p = g.parse_pending((CASES / "pending_small").read_text())
    assert [k for k, _ in p] == ["small:spec:duty", "small:spec:flow_*", "datasheet"]
    assert g.first_sentence(p[0][1]) == "fails at ff: 3 of 3 samples gave no value (the bench's time-out)."
    assert g.first_sentence("met at 0.5 V. (1) next") == "met at 0.5 V."
    assert g.first_sentence("a (b. C) d") == "a (b. C) d"
    with pytest.raises(g.SheetError, match="no reason"):
        g.parse_pending("key_alone\n")


def test_png_text(tmp_path):
    def chunk(t, d):
        return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d))
    png = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
           + chunk(b"tEXt", b"sqc-run\0python3 benches/x.py, commit abc")
           + chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b""))
    f = tmp_path / "x.png"
    f.write_bytes(png)
    assert g.png_text(f) == {"sqc-run": "python3 benches/x.py, commit abc"}
    f.write_bytes(b"not a png")
    with pytest.raises(g.SheetError, match="not a PNG"):
        g.png_text(f)


# ---------------------------------------------------------------- the whole datasheet
def args(tmp_path, *extra):
    return ["--config", str(CASES / "small.toml"), "--run", str(CASES / "run"), "--core-run",
            str(tmp_path / "no_core_run"), "--pending", str(CASES / "pending_small"),
            "--out", str(tmp_path / "ds.md"), *extra]


def test_datasheet_from_the_case_run(tmp_path, capsys):
    missing = [n for n, _, _ in g.PLOTS if not (ROOT / "doc/img" / n).exists()]
    flags = [f"--allow-missing-plot={n}" for n in missing]
    assert g.main(args(tmp_path, *flags)) == 0, capsys.readouterr().err
    text = (tmp_path / "ds.md").read_text()
    head = text.splitlines()[2]
    assert head.startswith("Generated by doc/gen_datasheet.py") and "verdict SIGNOFF OPEN" in head
    assert g.git("rev-parse", "HEAD")[:10] in head
    for n in range(1, 10):
        assert f"\n## {n} " in text
    assert "not run [2]" in text and "| duty |" in text
    # the pending list covers duty and flow_setup (a pattern): no row is left loose
    assert "not on the pending list" not in text


def test_datasheet_missing_plot_fails_without_the_flag(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(g, "PLOTS", g.PLOTS + [("no_such_plot.png", "A plot.", "make nothing")])
    assert g.main(args(tmp_path, *[f"--allow-missing-plot={n}" for n, _, _ in g.PLOTS[:-1]])) == 1
    assert "doc/img/no_such_plot.png is missing" in capsys.readouterr().err
    assert g.main(args(tmp_path, *[f"--allow-missing-plot={n}" for n, _, _ in g.PLOTS])) == 0
    assert "Not drawn yet: doc/img/no_such_plot.png" in (tmp_path / "ds.md").read_text()


def test_datasheet_missing_run_fails(tmp_path, capsys):
    a = args(tmp_path)
    a[a.index("--run") + 1] = str(tmp_path / "no_run")
    assert g.main(a) == 1
    assert "report.json" in capsys.readouterr().err and not (tmp_path / "ds.md").exists()
