#!/usr/bin/env python3
# ==========================================================================
# gen_datasheet.py: doc/datasheet.md from the last sign-off run
# ==========================================================================
# Usage: python3 doc/gen_datasheet.py [--run DIR] [--core-run DIR] [--out FILE]
#                                     [--allow-missing-plot NAME ...]
# Reads the whole IP's sign-off run (build/signoff/sanquadclock: report.json, spec/table.md,
# spec/values.csv), the drawn core's run where it exists (build/signoff/sqc_qvco_core), the
# configurations and limits, the README's block diagram, the top's ports (spice/sqc_top.spice,
# rtl/sqc_logic.sv), the register map (rtl/sqc_regs.sv), the sequencer (rtl/sqc_seq.sv and the
# blocks it starts), the stated assumptions (the benches' constants), the bring-up codes
# (fw/sqc_bringup.h where it exists), signoff/pending and the plots in doc/img. Every figure of
# the datasheet comes from those files; the words around them are this script's.
# A file, column, row or section it needs that is missing stops it with a message and exit 1.
# A plot that is missing stops it too, unless --allow-missing-plot names it (a plot another
# branch draws); the datasheet then says it is not drawn yet.
import argparse
import csv
import fnmatch
import io
import json
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from datetime import datetime
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import row_notes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


class SheetError(Exception):
    """Something the datasheet needs is missing or does not parse."""


def need(cond, msg):
    if not cond:
        raise SheetError(msg)


def read(path, what):
    p = Path(path)
    need(p.is_file(), f"{what}: {p} is missing")
    return p.read_text()


# ---------------------------------------------------------------- the sign-off run's files
TABLE_COLS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
VALUES_COLS = ("row", "where", "value", "unit", "netlist")


def parse_table_md(text, path="table.md"):
    """signoff's spec/table.md: a Markdown table, one line a row. Returns a list of dicts keyed
    by the header's columns; the columns in TABLE_COLS must be there."""
    lines = [l.strip() for l in text.splitlines() if l.strip().startswith("|")]
    need(len(lines) >= 2, f"{path}: no table")
    # cells split at each '|' that is not escaped ('\|' stands for a '|' inside a cell)
    cells = lambda l: [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", l.strip()[1:-1])]
    head = cells(lines[0])
    for c in TABLE_COLS:
        need(c in head, f"{path}: column '{c}' is missing (columns: {', '.join(head)})")
    need(set(lines[1].replace("|", "").replace(" ", "")) <= set("-:"), f"{path}: no rule under the header")
    out = []
    for l in lines[2:]:
        c = cells(l)
        need(len(c) == len(head), f"{path}: a line with {len(c)} cells against {len(head)} columns: {l}")
        out.append(dict(zip(head, c)))
    return out


def parse_values_csv(text, path="values.csv"):
    """signoff's spec/values.csv: row, where ('tt', or 'ss sample 3'), value, unit, netlist."""
    r = csv.DictReader(io.StringIO(text))
    need(r.fieldnames is not None, f"{path}: empty")
    for c in VALUES_COLS:
        need(c in r.fieldnames, f"{path}: column '{c}' is missing (columns: {', '.join(r.fieldnames)})")
    out = []
    for i, x in enumerate(r, start=2):
        corner, sample = parse_where(x["where"], f"{path} line {i}")
        try:
            v = float(x["value"])
        except ValueError:
            raise SheetError(f"{path} line {i}: value '{x['value']}' is not a number")
        out.append({"row": x["row"], "corner": corner, "sample": sample, "value": v,
                    "unit": x["unit"], "netlist": x["netlist"]})
    return out


def parse_where(w, what="where"):
    """'tt' -> ('tt', None); 'ss sample 3' -> ('ss', 3)."""
    m = re.fullmatch(r"\s*(\w+)(?:\s+sample\s+(\d+))?\s*", w)
    need(m is not None, f"{what}: cannot read where '{w}'")
    return m.group(1), int(m.group(2)) if m.group(2) else None


def parse_report(text, path="report.json"):
    """report.json: verdict, release, the checks' statuses and the spec check's items."""
    try:
        r = json.loads(text)
    except json.JSONDecodeError as e:
        raise SheetError(f"{path}: not JSON ({e})")
    for k in ("name", "verdict", "checks", "inputs"):
        need(k in r, f"{path}: key '{k}' is missing")
    need("spec" in r["checks"], f"{path}: no spec check")
    items = {}
    for it in r["checks"]["spec"].get("items", []):
        need("name" in it and "status" in it, f"{path}: a spec item without name or status")
        items[it["name"]] = it
    # a stretch row is no item: its note says why it has no figure
    for n in r["checks"]["spec"].get("notes", []):
        m = re.match(r"stretch row (\w+), not measured: (.*)$", n, re.S)
        if m:
            items.setdefault(m.group(1), {"name": m.group(1), "status": "stretch", "text": m.group(2)})
    faults = [(it.get("name", "?"), it.get("status", "?"), it.get("text", ""))
              for it in r["checks"].get("faults", {}).get("items", [])]
    return {"name": r["name"], "verdict": r["verdict"], "release": r.get("release", False),
            "not_run": r.get("not_run", []), "version": r.get("version", "?"),
            "checks": {k: v.get("status", "?") for k, v in r["checks"].items()},
            "items": items, "inputs": r["inputs"], "figures": r.get("figures", {}), "faults": faults}


class Run:
    """One sign-off run's folder: report.json, spec/table.md, spec/values.csv."""

    def __init__(self, folder, label):
        self.dir = Path(folder)
        self.label = label
        rep = self.dir / "report.json"
        self.report = parse_report(read(rep, f"the {label}'s report"), str(rep))
        self.date = datetime.fromtimestamp(rep.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
        t = self.dir / "spec" / "table.md"
        v = self.dir / "spec" / "values.csv"
        self.table = parse_table_md(read(t, f"the {label}'s table"), str(t))
        self.values = parse_values_csv(read(v, f"the {label}'s values"), str(v))

    def verdict(self):
        return "SIGNOFF " + self.report["verdict"].upper() + (" (release)" if self.report["release"] else "")

    def changed_inputs(self, root=ROOT):
        """The run's hashed inputs that differ from (or are missing in) the tree now."""
        import hashlib
        out = []
        for f, h in sorted(self.report["inputs"].items()):
            p = root / f
            if not p.is_file() or hashlib.sha256(p.read_bytes()).hexdigest() != h:
                out.append(f)
        return out


# ---------------------------------------------------------------- rows, limits and sources
def spec_rows(config_path):
    """The rows of a configuration: its included limits' [[spec]] and its own, in that order,
    with the configuration's [[bench]] and [[cell]] tables."""
    cfg = tomllib.loads(read(config_path, "configuration"))
    inc = cfg.get("include", [])
    inc = [inc] if isinstance(inc, str) else inc
    specs, corners, benches = [], [], {}
    for f in inc:
        lim = tomllib.loads(read(ROOT / f, "limits"))
        specs += lim.get("spec", [])
        corners += lim.get("corner", [])
        benches.update({b["name"]: b for b in lim.get("bench", [])})
    specs += cfg.get("spec", [])
    corners += cfg.get("corner", [])
    benches.update({b["name"]: b for b in cfg.get("bench", [])})
    drawn = {c["name"] for c in cfg.get("cell", []) if c.get("layout")}
    return specs, corners, benches, drawn


def limit_text(s):
    unit = s.get("unit", "")
    parts = []
    if "min" in s:
        parts.append(f">= {s['min']:g}")
    if "max" in s:
        parts.append(f"<= {s['max']:g}")
    t = " and ".join(parts) if parts else "reported"
    t = (t + " " + unit).strip()
    if s.get("samples"):
        t += f", {s['samples']} samples"
    return t


def source(s, benches, drawn, run):
    """What the row's figure stands on: the model (fed by the blocks measured at the corner), the
    RTL, the routed logic, or transistor benches with the drawn core's extraction (a bench that
    holds a drawn cell whose layout the run read) or schematics only."""
    bench = s["figure"].split(".")[0]
    if bench not in benches:
        return "no bench"
    if bench == "model":
        return "model estimate, blocks extracted" if drawn & set(_cells(benches[bench])) and _read_layout(run) \
            else "model estimate, blocks schematic"
    if bench == "rtl":
        return "RTL simulation"
    if bench == "flow":
        return "routed logic (flow)"
    if drawn & set(_cells(benches[bench])) and _read_layout(run):
        return "extraction of the drawn core"
    return "schematic"


def _cells(b):
    c = b.get("cell", [])
    return [c] if isinstance(c, str) else c


def _read_layout(run):
    return any(f.endswith(".gds") for f in run.report["inputs"])


def fmt(x):
    return f"{x:.4g}"


def figure_text(s, xs, n_expected):
    """A corner's figure: the worst sample against the limit, the range where the row has two
    limits or none; '(n of N samples)' when fewer ran than the row asks."""
    if ("min" in s) == ("max" in s) and len(xs) > 1:
        t = f"{fmt(min(xs))} to {fmt(max(xs))}"
    elif "min" in s and "max" not in s:
        t = fmt(min(xs))
    else:
        t = fmt(max(xs))
    if n_expected > 1 and len(xs) < n_expected:
        t += f" ({len(xs)} of {n_expected} samples)"
    return t


def char_rows(specs, run, benches, drawn, tag):
    """One line a row: name, parameter, limit, tt, ss, ff, status, source, bench and run.
    signoff's table lists the rows in the configuration's order (limits first), each by its
    'about' text, which two rows may share: the i-th line must be the i-th row's. A table's
    worst figure must be the one values.csv gives, so the two files are of one run."""
    need(len(run.table) == len(specs),
         f"{run.dir}/spec/table.md: {len(run.table)} rows against the configuration's {len(specs)}")
    vals = {}
    names = {s["name"] for s in specs}
    for v in run.values:
        need(v["row"] in names, f"{run.dir}/spec/values.csv: row '{v['row']}' is no row of the configuration")
        need(v["corner"] in CORNERS, f"{run.dir}/spec/values.csv: row '{v['row']}' at an unknown corner '{v['corner']}'")
        vals.setdefault((v["row"], v["corner"]), []).append(v["value"])
    out = []
    for s, t in zip(specs, run.table):
        name = s["name"]
        about = s.get("about", name)
        need(t["Row"] in (about, name),
             f"{run.dir}/spec/table.md: row '{name}' ('{about}') is not where the configuration puts it "
             f"(found '{t['Row']}')")
        status = t["Status"]
        corners = s.get("corners", list(CORNERS))
        item = run.report["items"].get(name, {})
        cells, every = {}, []
        n = s.get("samples", 1)
        for c in CORNERS:
            xs = vals.get((name, c), [])
            if c in corners:
                every += xs
            if c not in corners:
                cells[c] = Cell("-")
            elif not xs:
                cells[c] = Cell("not run", reason(item, status, c))
            else:
                cells[c] = Cell(figure_text(s, xs, n), reason(item, status, c) if len(xs) < n else None)
        check_worst(s, t, every, run)
        pick = min if "min" in s and "max" not in s else max
        figs = [pick(vals[(name, c)]) for c in corners if vals.get((name, c))]
        try:
            note = row_notes.note(name, s.get("max"), figs)
        except row_notes.NoteError as e:
            raise SheetError(str(e))
        out.append({"name": name, "about": about, "note": note, "limit": limit_text(s),
                    "stretch": bool(s.get("stretch")), "status": status, "cells": cells,
                    "source": source(s, benches, drawn, run),
                    "bench": s["figure"].split(".")[0], "run": tag})
    return out


class Cell:
    """A corner's entry: its text (a figure, '-' or 'not run') and, where the run gave no figure
    or fewer samples than the row asks, the run's reason."""

    def __init__(self, text, why=None):
        self.text, self.why = text, why

    def __str__(self):
        return self.text


def table_with_notes(w, rows):
    """A characteristics table, then the reasons of its figures not run or short of samples."""
    notes = {}
    w(char_table(rows, notes))
    w("")
    if notes:
        w("Figures not run or short of samples, with the run's reason (report.json):")
        w("")
        for l in note_lines(notes):
            w(f"- {l}")
        w("")


def char_table(rows, notes):
    """The characteristics table; a corner with a reason reads 'not run [k]' (or its figure and
    [k]), k the index of the reason in notes (shared by every cell with the same reason)."""
    def cell(x, name):
        if x.why is None:
            return x.text
        if x.why not in notes:
            notes[x.why] = []
        if name not in notes[x.why]:
            notes[x.why].append(name)
        return f"{x.text} [{list(notes).index(x.why) + 1}]"
    return table(("row", "parameter", "limit", "tt", "ss", "ff", "holds", "source", "bench, run"),
                 [(r["name"] + (" (stretch)" if r["stretch"] else ""),
                   r["about"] + (f". {r['note']}" if r.get("note") else ""), r["limit"],
                   *(cell(r["cells"][c], r["name"]) for c in CORNERS), r["status"], r["source"],
                   f"{r['bench']}, {r['run']}") for r in rows])


def note_lines(notes):
    return [f"[{i}] {', '.join(names)}: {why}" + ("" if why.endswith(".") else ".")
            for i, (why, names) in enumerate(notes.items(), start=1)]


def check_worst(s, t, xs, run):
    """The table's Worst (a one-limit row) against the values' worst; a table figure with no
    value behind it, or values under an empty Worst, stop the generator."""
    w = t.get("Worst", "").strip()
    if not w:
        need(not xs or ("min" in s) == ("max" in s),
             f"{run.dir}: row {s['name']} has values in values.csv but no worst figure in table.md")
        return
    need(xs, f"{run.dir}: row {s['name']} has a worst figure in table.md ({w}) but no value in values.csv")
    if ("min" in s) == ("max" in s):
        return
    mine = min(xs) if "min" in s else max(xs)
    try:
        theirs = float(w)
    except ValueError:
        raise SheetError(f"{run.dir}/spec/table.md: row {s['name']}: worst '{w}' is not a number")
    need(abs(mine - theirs) <= 1e-4 * max(1.0, abs(theirs)),
         f"{run.dir}: row {s['name']}: table.md's worst {w} is not values.csv's {mine:g}")


def reason(item, status, corner):
    """Why a row has no figure at a corner, in the run's own words: its spec item (or, for a
    stretch row, its note), else the table's status; where the text names corners ('at tt, ...'),
    the part about this one. Long texts are cut at 240 characters (report.json has them whole)."""
    text = re.sub(r"\s+", " ", item.get("text") or status or "the run gave no value").strip()
    parts = [p.strip() for p in re.split(r";\s+(?=at \w+\b)", text)]
    mine = [p for p in parts if re.match(rf"(?:.*:\s+)?at {corner}\b", p)]
    text = "; ".join(mine) if mine else text
    return text if len(text) <= 240 else text[:237].rstrip() + "..."


# ---------------------------------------------------------------- the README's block diagram
def block_diagram(readme):
    m = re.search(r"^## Block diagram\s*\n+```[^\n]*\n(.*?)\n```", readme, re.S | re.M)
    need(m is not None, "README.md: no code block under '## Block diagram'")
    return m.group(1)


# ---------------------------------------------------------------- ports
def spice_ports(text, name):
    """The ports of .subckt NAME (continuation lines joined), in order."""
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    need(m is not None, f".subckt {name} not found")
    words = (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()
    return [w for w in words if "=" not in w]


def sv_ports(text, module):
    """(direction, width, name) of each port of an ANSI-style SystemVerilog module."""
    m = re.search(rf"\bmodule\s+{module}\b[^;]*?\((.*?)\);", text, re.S)
    need(m is not None, f"module {module} not found")
    body = re.sub(r"//[^\n]*", "", m.group(1))
    out = []
    for d in re.finditer(r"\b(input|output|inout)\s+(?:logic|wire)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)", body):
        w = abs(int(d.group(2)) - int(d.group(3))) + 1 if d.group(2) else 1
        out.append((d.group(1), w, d.group(4)))
    need(out, f"module {module}: no ports")
    return out


def group_buses(ports):
    """Consecutive ports NAMEk..NAMEj of one stem as one bus: [(label, [ports])]."""
    out = []
    for p in ports:
        m = re.fullmatch(r"([a-z_]*[a-z])(\d+)", p)
        if m and out and out[-1][2] == m.group(1):
            out[-1][1].append(p)
            out[-1][0] = f"{out[-1][1][0]}..{p}"
        else:
            out.append([p, [p], m.group(1) if m else None])
    return [(label, ps) for label, ps, _ in out]


# ---------------------------------------------------------------- registers
def parse_regs(text):
    """The register map of sqc_regs.sv: its header comment (address, name, access, fields) read
    and checked against the RTL: each address against its localparam, each field of a rw
    register against its write decode (whose reset value it takes), each field against the read
    word's concatenation. Returns [{addr, name, access, fields: [{bits, hi, lo, text, reset}]}]."""
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if "Map (byte addresses)" in l), None)
    need(start is not None, "sqc_regs.sv: no 'Map (byte addresses)' comment")
    regs = []
    for l in lines[start + 1:]:
        m = re.match(r"^\s*//\s+0x([0-9A-Fa-f]+)\s+(\w+)\s+(rw|ro|wo)\s+(.*)$", l)
        if m:
            regs.append({"addr": int(m.group(1), 16), "name": m.group(2), "access": m.group(3),
                         "desc": m.group(4).strip()})
            continue
        c = re.match(r"^\s*//(\s{8,})(\S.*)$", l)
        if c and regs:
            regs[-1]["desc"] += " " + c.group(2).strip()
            continue
        break
    need(regs, "sqc_regs.sv: the map lists no register")
    local = {m.group(1): int(m.group(2), 16)
             for m in re.finditer(r"\bA_(\w+)\s*=\s*\d+'h([0-9A-Fa-f]+)", text)}
    widths = _sv_widths(text)
    resets = _reset_values(text)
    for r in regs:
        need(r["name"] in local, f"sqc_regs.sv: register {r['name']} has no localparam A_{r['name']}")
        need(local[r["name"]] == r["addr"],
             f"sqc_regs.sv: {r['name']} is at 0x{r['addr']:02X} in the map, 0x{local[r['name']]:02X} in the RTL")
        r["fields"] = _fields(r["desc"], r["name"])
        writes = _write_decode(text, r["name"])
        reads = _read_word(text, r["name"], widths)
        for f in r["fields"]:
            rd = reads.get((f["hi"], f["lo"]))
            if r["access"] == "rw":
                sig = writes.get((f["hi"], f["lo"]))
                need(sig is not None, f"sqc_regs.sv: {r['name']}{f['bits']} has no write decode pwdata{f['bits']}")
                need(rd in (sig, "0"), f"sqc_regs.sv: {r['name']}{f['bits']} reads {rd}, is written to {sig}")
                f["signal"] = sig
            else:
                need(rd not in (None, "0"), f"sqc_regs.sv: {r['name']}{f['bits']} is not one signal of the read word")
                f["signal"] = rd
            f["reset"] = resets.get(f["signal"], "live")
    extra = set(local) - {r["name"] for r in regs}
    need(not extra, f"sqc_regs.sv: localparams with no register in the map: {', '.join(sorted(extra))}")
    return regs


def _fields(desc, reg):
    out = []
    for m in re.finditer(r"\[(\d+)(?::(\d+))?\]\s+(.*?)(?=\s+\[\d+(?::\d+)?\]\s|$)", desc):
        hi = int(m.group(1))
        lo = int(m.group(2)) if m.group(2) else hi
        out.append({"bits": f"[{m.group(1)}" + (f":{m.group(2)}]" if m.group(2) else "]"),
                    "hi": hi, "lo": lo, "text": m.group(3).strip()})
    need(out, f"sqc_regs.sv: register {reg} lists no field")
    return out


def _sv_widths(text):
    w = {}
    body = re.sub(r"//[^\n]*", "", text)
    for m in re.finditer(r"\blogic\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+(?:\s*,\s*\w+)*)", body):
        n = abs(int(m.group(1)) - int(m.group(2))) + 1 if m.group(1) else 1
        for name in re.split(r"\s*,\s*", m.group(3)):
            w.setdefault(name, n)
    return w


def _reset_values(text):
    """signal -> reset value, from the 'if (!rst_n) begin ... end' block."""
    m = re.search(r"if\s*\(\s*!rst_n\s*\)\s*begin(.*?)\bend\b", text, re.S)
    need(m is not None, "sqc_regs.sv: no reset block")
    out = {}
    for a in re.finditer(r"(\w+)\s*<=\s*(\d+)'([bdh])([0-9A-Fa-f_]+)\s*;", m.group(1)):
        out[a.group(1)] = str(int(a.group(4).replace("_", ""), {"b": 2, "d": 10, "h": 16}[a.group(3)]))
    return out


def _write_decode(text, reg):
    """(hi, lo) -> signal for 'if (wr && paddr == A_REG) begin sig <= pwdata[hi:lo]; ... end'."""
    m = re.search(rf"if\s*\(\s*wr\s*&&\s*paddr\s*==\s*A_{reg}\s*\)\s*begin(.*?)\bend\b", text, re.S)
    out = {}
    if m:
        for a in re.finditer(r"(\w+)\s*<=\s*pwdata\[(\d+)(?::(\d+))?\]\s*;", m.group(1)):
            hi = int(a.group(2))
            out[(hi, int(a.group(3)) if a.group(3) else hi)] = a.group(1)
    return out


def _read_word(text, reg, widths):
    """(hi, lo) -> signal (or '0' for a constant) of 'A_REG: prdata = {...};'."""
    m = re.search(rf"A_{reg}\s*:\s*prdata\s*=\s*\{{(.*?)\}}\s*;", text, re.S)
    need(m is not None, f"sqc_regs.sv: no read word for {reg}")
    parts = [p.strip() for p in m.group(1).split(",")]
    out, bit = {}, 0
    for p in reversed(parts):
        c = re.fullmatch(r"(\d+)'[bdh][0-9A-Fa-f_]+", p)
        if c:
            n, sig = int(c.group(1)), "0"
        else:
            need(p in widths, f"sqc_regs.sv: width of {p} (read word of {reg}) unknown")
            n, sig = widths[p], p
        out[(bit + n - 1, bit)] = sig
        bit += n
    need(bit == 32, f"sqc_regs.sv: the read word of {reg} has {bit} bits")
    return out


# ---------------------------------------------------------------- sequencer
def sv_params(text):
    """parameter int NAME = value of a module."""
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}


def seq_states(text):
    """[(name, code)] of the sequencer's state enum."""
    m = re.search(r"typedef\s+enum\s+logic\s*\[[^\]]*\]\s*\{(.*?)\}\s*state_t\s*;", text, re.S)
    need(m is not None, "sqc_seq.sv: no state enum")
    out = [(a.group(1), int(a.group(2))) for a in re.finditer(r"(\w+)\s*=\s*\d+'d(\d+)", m.group(1))]
    need(out, "sqc_seq.sv: the state enum has no coded state")
    return out


def fail_codes(text):
    """{code name: value} of the sequencer's failure codes (F_BAND = 3'd1 ...)."""
    out = {a.group(1): int(a.group(2)) for a in re.finditer(r"\bF_(\w+)\s*=\s*\d+'d(\d+)", text)}
    need(out, "sqc_seq.sv: no failure codes F_*")
    return out


# ---------------------------------------------------------------- bring-up codes
BRINGUP = ("SQC_OK", "SQC_ERR_BAND", "SQC_ERR_LOCK_TIMEOUT", "SQC_ERR_TRIM_RANGE", "SQC_ERR_SENSE")


def bringup_codes(text):
    """{name: (value, comment)} of the return codes SQC_OK and SQC_ERR_* of a C header, in its
    order: the entries of the enum that holds SQC_OK (a value written or one more than the
    last; the comment after it), else #define SQC_... value lines. The five codes of BRINGUP
    must be there."""
    out = {}
    for body in re.findall(r"\benum\b[^{;]*\{(.*?)\}", text, re.S):
        if not re.search(r"\bSQC_OK\b", body):
            continue
        last = -1
        for l in body.splitlines():
            m = re.match(r"^\s*(SQC_\w+)\s*(?:=\s*\(?\s*(-?(?:0[xX][0-9A-Fa-f]+|\d+))[uU]?\s*\)?)?\s*,?\s*"
                         r"(?:/\*(.*?)\*/|//(.*))?\s*$", l)
            if not m:
                need(not re.search(r"\bSQC_\w+", re.sub(r"/\*.*?\*/|//.*", "", l)),
                     f"fw/sqc_bringup.h: cannot read the enum line '{l.strip()}'")
                continue
            last = int(m.group(2), 0) if m.group(2) else last + 1
            out[m.group(1)] = (last, re.sub(r"\s+", " ", (m.group(3) or m.group(4) or "").strip()))
        break
    if not out:
        for m in re.finditer(r"^\s*#\s*define\s+(SQC_(?:OK|ERR_\w+))\s+\(?\s*(-?(?:0[xX][0-9A-Fa-f]+|\d+))[uU]?\s*\)?"
                             r"[ \t]*(?:/\*(.*?)\*/|//([^\n]*))?", text, re.M):
            out[m.group(1)] = (int(m.group(2), 0), re.sub(r"\s+", " ", (m.group(3) or m.group(4) or "").strip()))
    missing = [n for n in BRINGUP if n not in out]
    need(not missing, f"fw/sqc_bringup.h: no value for {', '.join(missing)}")
    return out


# ---------------------------------------------------------------- pending
def parse_pending(text):
    """[(key, reason)] of signoff/pending: a row each, KEY then its reason; '#' comments."""
    out = []
    for l in text.splitlines():
        if not l.strip() or l.lstrip().startswith("#"):
            continue
        parts = l.strip().split(None, 1)
        need(len(parts) == 2, f"signoff/pending: a row with no reason: {l.strip()}")
        out.append((parts[0], parts[1]))
    return out


def first_sentence(s):
    """Up to the first full stop outside brackets that ends a sentence (followed by a space
    and a capital, or the end)."""
    depth = 0
    for i, ch in enumerate(s):
        if ch in "([":
            depth += 1
        elif ch in ")]":
            depth = max(0, depth - 1)
        elif ch == "." and depth == 0:
            rest = s[i + 1:]
            if rest == "" or re.match(r"\s+[A-Z(]", rest):
                return s[:i + 1]
    return s


# ---------------------------------------------------------------- plots
def png_text(path):
    """The tEXt chunks of a PNG, as a dict."""
    b = Path(path).read_bytes()
    need(b[:8] == b"\x89PNG\r\n\x1a\n", f"{path}: not a PNG")
    out, i = {}, 8
    while i + 8 <= len(b):
        n, t = struct.unpack(">I4s", b[i:i + 8])
        d = b[i + 8:i + 8 + n]
        if t == b"tEXt":
            k, _, v = d.partition(b"\0")
            out[k.decode("latin-1")] = v.decode("latin-1")
        elif t == b"zTXt":
            k, _, v = d.partition(b"\0")
            out[k.decode("latin-1")] = zlib.decompress(v[1:]).decode("latin-1")
        if t == b"IEND":
            break
        i += 12 + n
    return out


def git(*args):
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else ""


# ---------------------------------------------------------------- the project's words
DESCRIPTION = """\
sanquadclock is a 4.0 GHz quadrature clock generator for the forwarded clock of a die-to-die
chiplet link, on SKY130 at 1.8 V +-5 % from -40 to 125 C. From a 125 MHz reference it makes I,
Q, Ib and Qb at 4.0 GHz for four 16 Gb/s quarter-rate transmitters.

- Loop: integer-N charge-pump PLL, divide by 32, a TSPC phase-frequency detector, a cascoded
  charge pump whose current is set by k VDD over a replica of the filter's resistor, a
  second-order passive filter (res_high_po, cap_mim_m3_1).
- Oscillator: an energy-circulating quadrature LC VCO: two complementary cross-coupled cores
  (nfet_01v8_lvt and pfet_01v8 pairs) joined at their tail nodes by tail tanks at 8 GHz, which
  hold the two cores 90 deg apart (after Yao and Willson, "A Phase-Noise Reduction Technique for
  Quadrature LC-VCO with Phase-to-Amplitude Noise Conversion", ISSCC 2006, paper 11.3). 16 bands
  of a 4-bit MIM bank in each main tank, the tail banks following by a fixed map, MOS varactors
  for the fine tuning, a differential 6-bit trim bank across the two main tanks for the I/Q
  error. Both cores run on VDD with their current from a 5-bit core-current DAC, which the
  logic's amplitude step sets at start-up: a binary search for the largest code whose swing
  keeps the peak detector on the tanks at pk = 0, its target set for the device-stress margin.
  On transistors at the AMP register's default wait (8 cycles) the step can end below that
  code, because the tanks' swing and the detector's held peak are still falling from the trial
  before; that case fails. From reset to the end of the step's first trial the core runs at
  code 16, whose stress is above 1.95 V at tt and ff (failing). The core (switching pairs, main
  banks, trim bank) and the tail tanks' bank are drawn; their extraction stands in for their
  schematics in every transistor bench that holds them.
- Bias: a bandgap on the kit's pnp; the CML tails' unit current is the bandgap voltage over a
  replica of the CML loads, so every CML swing I R_load holds over corners; the varactor taps
  are the same current over a resistor ladder.
- Outputs: CML buffers with a Q polarity select; an I/Q detector (chopped Gilbert multiplier,
  RC average, clocked comparator) on the outputs, a rotation-sense flip-flop on the tanks.
- Calibration: SystemVerilog logic on the reference clock with an APB register block: start-up
  sequencer, amplitude step, counter-based band search, rotation sense, I/Q trim, lock and
  loss-of-lock detection; C bring-up code (fw/) drives it through the registers.
"""

TOP_PINS = {
    "ref": ("in", "125 MHz reference (the PFD's input and the detector's clock)"),
    "i": ("out", "I, CML, 4.0 GHz"), "ib": ("out", "Ib, CML"),
    "q": ("out", "Q, CML (polarity set by qflip)"), "qb": ("out", "Qb, CML"),
    "b": ("in", "main bank code (band)"), "tb": ("in", "tail bank code (the fixed tail map)"),
    "c": ("in", "I/Q trim, coarse code: c units on core I's tank, 15 - c on core Q's (sqc_trim_coarse)"),
    "t": ("in", "I/Q trim, fine code: t on core I's tank, 63 - t on core Q's"),
    "a": ("in", "oscillator's amplitude code: the core-current DAC, 24 + 2 a units of the bias current"),
    "qflip": ("in", "Q polarity: the logic sets qflip = not sense"),
    "force": ("in", "vc forced to mid-window (band search)"),
    "cp_en": ("in", "charge pump on"), "ic": ("in", "pump current code"),
    "chop": ("in", "detector's Q/Qb swap"),
    "dec": ("out", "I/Q detector's decision, one a reference edge"),
    "sense": ("out", "rotation sense (1: Q lags I at the tanks)"),
    "pk": ("out", "peak detector's decision (1: the tanks' swing over its target)"),
    "near_lo": ("out", "vc near the window's low end"), "near_hi": ("out", "vc near the window's high end"),
    "d16": ("out", "divide-by-16 tap (band-search counter)"), "fb": ("out", "feedback, divide by 32"),
    "vc": ("node", "control voltage (observation)"),
    "vdd": ("supply", "1.8 V +-5 %"), "vss": ("supply", "ground"),
}

# (a tuple: the logic's port split over sqc_top's buses, high bits first: the trim's coarse code
# c3..c0 and fine code t5..t0)
LOGIC_TO_TOP = {"band": "b", "tband": "tb", "trim": ("c", "t"), "icp": "ic", "force_vc": "force"}

LOGIC_PINS = {
    "clk_ref": "the 125 MHz reference; also APB's pclk", "rst_n": "reset, active low (APB's presetn)",
    "d16": "divide-by-16 tap: the band search counts it", "fb": "feedback: the lock detector counts it",
    "up": "PFD up (lock detector's up XOR dn)", "dn": "PFD down",
    "sense": "rotation sense", "dec": "I/Q detector's decision", "near_lo": "vc near its low end",
    "near_hi": "vc near its high end", "psel": "APB select", "penable": "APB enable",
    "pwrite": "APB write", "paddr": "APB byte address", "pwdata": "APB write data",
    "prdata": "APB read data", "pready": "APB ready (no wait states)", "pslverr": "APB error (unmapped address)",
    "band": "main bank code", "tband": "tail bank code (map, or override)", "trim": "I/Q trim code {coarse c[3:0], fine f[5:0]}",
    "qflip": "Q polarity", "force_vc": "vc to mid-window", "cp_en": "pump on", "icp": "pump current code",
    "chop": "detector's Q/Qb swap", "det_en": "detector powered", "ready": "calibrated and locked",
    "pk": "peak detector's decision (1: the tanks' swing above its target)",
    "amp_code": "core-current DAC code (amplitude step, or override)",
}

STATES = {
    "RESET": ("vc forced to mid-window, pump off", "-", "rtl: seq (the state order)"),
    "BIAS_WAIT": ("the bias settles: BIAS_CYC reference cycles", "1 us", "rtl: seq (1 us bias wait)"),
    "SENSE": ("rotation sense read twice, GAP cycles apart; must agree (else SENSE); qflip = not sense",
              "10 cycles (model)", "rtl: seq (both senses; reads that disagree end in SENSE)"),
    "BAND_SEARCH": ("vc forced, pump off; binary search over 16 bands, then the nearer of the last two; each "
                    "step: SETTLE cycles, a count of the divide-by-16 tap over WIN cycles (TARGET at 4.0 GHz), "
                    "the sense read again; no band within TOL counts: BAND", "<= 6 us",
                    "rtl: band (search within 6 us; BAND cases)"),
    "LOOP_ACQ": ("pump on, force off; the lock detector armed; no lock within LOCK_TMO cycles: LOCK_TIMEOUT",
                 "lock <= 10 us from reset", "model: lock_time (section 4); rtl: lock (LOCK_TIMEOUT case)"),
    "LOCKED": ("fb - ref count unchanged and no up XOR dn pulse wider than DELAY_PS for STEADY cycles",
               "-", "rtl: lock (jitter, offset and loss-of-lock cases)"),
    "IQ_TRIM": ("the coarse code once, from both chop phases (a 4-trial binary search at fine code 32 + H, "
                "each trial judged against the design's polarity below the null); then the fine flip code "
                "in each chop phase at that coarse code (fine codes 0 and 63 read, then a binary search); NDEC decisions after SETTLE cycles a "
                "reading; the fine midpoint kept; no flip: TRIM_RANGE; the sense read again",
                "<= 6 us", "rtl: trim (within 6 us; TRIM_RANGE past the range)"),
    "READY": ("ready high; loss of lock (the count moved by TRIP) drops it and searches again from BAND_SEARCH",
              "ready <= 16 us from reset", "rtl: seq (ready within 16 us), lock (loss of lock)"),
    "FAIL": ("stopped with a failure code in STATUS[10:8] until a restart", "-",
             "rtl: regs (a failure's code in STATUS, restart)"),
    "AMP_CAL": ("after BIAS_WAIT, before SENSE: band at mid code; binary search of the core-current DAC's "
                "code for the largest whose swing keeps the peak detector's pk at 0 (pk read after the AMP "
                "register's wait and a synchroniser); on transistors at the default wait it can end below "
                "that code, the swing and the detector's hold still falling from the trial before (failing); "
                "even code 0 above the target: AMP_RANGE; code 31 "
                "below it: a warning (STATUS[13]), not a failure", "<= 2 us",
                "rtl: amp (tt, ss, ff tables; AMP_RANGE; warning; override; wait 31 within 2 us)"),
}

FAIL_MEANING = {
    "OK": "calibrated: READY, locked, trimmed",
    "BAND": "no band within TOL counts of the target, or the divide-by-16 tap does not run",
    "LOCK_TIMEOUT": "no lock within LOCK_TMO reference cycles of the pump's start",
    "TRIM_RANGE": "a chop phase reads the same decision at fine codes 0 and 63 at the chosen coarse code: the I/Q error, or a chop phase's flip, is past the trim's reach",
    "SENSE": "two reads of the rotation sense disagree",
    "AMP_RANGE": "even the core-current DAC's code 0 gives a swing above the peak detector's target",
}

# (file, caption, the run where the PNG does not name one)
PLOTS = [
    ("tuning_tt.png", "Tuning curves: the 16 bands' output frequency against vc at tt, with the control "
     "window (the pump's 2 %-match window at every current code) and the range limits.",
     "python3 benches/plot_tuning.py at tt, core extraction, commit 976cd28 (the circuits of f3be2de), as its "
     "title says"),
    ("lock_tt.png", "Lock transient: vc and the fb - ref edge offset after a 400 ps reference phase step, "
     "the whole transistor top against the phase-domain model (lock bench).",
     None),
    ("settle_tt.png", "Acquisition from the band search's worst residue: vc and the fb - ref edge offset "
     "(settle bench: behavioural oscillator and divider fitted to the transistor blocks, transistor PFD, "
     "pump and filter).", None),
    ("phase_noise_tt.png", "Phase noise by source at tt (model estimates), 1 kHz to 100 MHz from 4.0 GHz; "
     "the shaded band is the jitter integration range, 10 kHz to 40 MHz.", None),
    ("layout_qvco_core.png", "The drawn oscillator core sqc_qvco_core (Magic, the kit's device generators): "
     "switching pairs, main banks and trim bank; core Q the mirror image of core I.",
     "python3 layout/plot_layout.py from the GDS of make layout"),
    ("logic_routed.png", "The calibration logic routed by the kit's stock OpenROAD flow (sky130hd).",
     "make flow"),
]


# ---------------------------------------------------------------- writing
def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c).replace("|", "\\|") for c in r) + " |" for r in rows]
    return "\n".join(out)


def corner_text(corners):
    out = []
    for c in corners:
        t = f"{c['name']} ({c['process']}, {c['vdd']:.2f} V, {c['temp']} C"
        if c.get("res"):
            t += f", res and cap {c['res']}"
        out.append(t + ")")
    return "; ".join(out)


def assumptions():
    """The stated assumptions, each read from the bench or netlist that uses it."""
    model = read(ROOT / "benches/model.py", "model bench")
    m = re.search(r"^REF_PN\s*=\s*\[(.*?)\]", model, re.M)
    need(m, "benches/model.py: REF_PN not found")
    pts = [(float(a), float(b)) for a, b in re.findall(r"\(\s*([\d.e+-]+)\s*,\s*([\d.e+-]+)\s*\)", m.group(1))]
    need(len(pts) >= 2, "benches/model.py: REF_PN has fewer than two points")
    ref = ", ".join(f"{b:g} dBc/Hz at {_hz(a)}" for a, b in pts) + " (flat beyond the last point)"
    osc = read(ROOT / "benches/osc.py", "osc bench")
    rv = re.search(r"^RIPPLE_V\s*=\s*([\d.e+-]+)", osc, re.M)
    rf = re.search(r"^F_RIPPLE\s*=\s*([\d.e+-]+)", osc, re.M)
    need(rv and rf, "benches/osc.py: RIPPLE_V or F_RIPPLE not found")
    ll = read(ROOT / "benches/loop_lib.py", "loop library")
    cs = re.search(r"^C_SER\s*=\s*([\d.e+-]+)", ll, re.M)
    need(cs, "benches/loop_lib.py: C_SER not found")
    iq = read(ROOT / "benches/iq.py", "iq bench")
    sl = re.search(r"^SIGMA_L\s*=\s*([\d.e+-]+)", iq, re.M)
    need(sl, "benches/iq.py: SIGMA_L not found")
    hold = _reset_hold()
    qv = read(ROOT / "spice/sqc_qvco.spice", "sqc_qvco")
    coils = re.findall(r"^(X\w+)\s.*\bsqc_coil\b.*\bl=([\d.]+n)\s+q=([\d.]+)\s+fq=(\w+)", qv, re.M)
    need(coils, "spice/sqc_qvco.spice: no sqc_coil instance with l, q and fq")
    qs = sorted({float(q) for _, _, q, _ in coils})
    si = {"n": " nH", "g": " GHz", "m": " MHz"}
    unit = lambda x: re.sub(r"([\d.]+)([a-z])$", lambda m: m.group(1) + si.get(m.group(2), m.group(2)), x)
    coil_txt = ", ".join(f"{n} {unit(l)}, Q {q} at {unit(f)}" for n, l, q, f in coils)
    return [
        ("reference phase noise", f"125 MHz source: {ref}", "jitter (model bench: the reference source, times N = 32)",
         "benches/model.py REF_PN; architecture, noise and jitter budget"),
        ("supply ripple", f"{float(rv.group(1)) * 1e3:g} mV at {float(rf.group(1)) / 1e6:g} MHz on vdd",
         "supply_spur (osc bench: narrow-band FM through the measured df/dVDD)", "benches/osc.py RIPPLE_V, F_RIPPLE"),
        ("serialiser load", f"{float(cs.group(1)) * 1e15:g} fF on each of I, Ib, Q, Qb (clock input and its wire)",
         "iq_error, duty, rotation_sense, the lock and model benches' buffers", "benches/loop_lib.py C_SER; architecture, blocks"),
        ("coil Q", f"{qs[0]:g} to {qs[-1]:g} (pi models outside the drawn core: {coil_txt})",
         "every bench that holds the oscillator", "spice/sqc_qvco.spice; the specification: Q of 10 to 12"),
        ("coil mismatch", f"{float(sl.group(1)) * 100:g} % sigma on each main coil's L, drawn from the sample's seed "
         "(the kit gives coils none)", "iq_error, iq_error_untrimmed, duty (10 samples a corner)",
         "benches/iq.py SIGMA_L; architecture, quadrature"),
        ("reset after power-up", f"reset held at least {hold:g} us after vdd is within its range "
         "(the bandgap and the bias start in up to 9.3 us from a supply ramp; the sequencer's BIAS_WAIT is 1 us "
         "from reset)", "the amplitude step, the band search and the lock time (the model counts BIAS_WAIT from reset)",
         "benches/bias.py RESET_AFTER_SUPPLY_US; signoff/pending plan-bias-wait"),
    ]


def _reset_hold():
    """The reset hold after the supply (benches/bias.py RESET_AFTER_SUPPLY_US, via row_notes)."""
    try:
        return row_notes.reset_hold_us()
    except row_notes.NoteError as e:
        raise SheetError(str(e))


def _hz(f):
    return f"{f / 1e6:g} MHz" if f >= 1e6 else f"{f / 1e3:g} kHz"


def generate(args):
    out = []
    w = out.append
    run = Run(args.run, "whole IP's sign-off run")
    core = Run(args.core_run, "core configuration's run") if args.core_run and Path(args.core_run).exists() else None
    head = git("rev-parse", "HEAD")
    need(head, "git rev-parse HEAD gave no commit")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    changed = run.changed_inputs()

    w("# sanquadclock: datasheet")
    w("")
    w(f"Generated by doc/gen_datasheet.py (`make datasheet`) on commit {head[:10]}"
      + (" with local changes" if dirty else "") + f" from the sign-off run in {_rel(run.dir)} "
      f"(`signoff run {_rel(args.config)}`, signoff {run.report['version']}; report.json written {run.date}; "
      f"verdict {run.verdict()})" + (f" and the core configuration's run in {_rel(core.dir)} "
      f"(`signoff run {_rel(args.core_config)}`, report.json written {core.date}; verdict {core.verdict()})"
      if core else "")
      + ". Do not edit: change the generator or its sources and run `make datasheet` again.")
    w("")
    if changed:
        w(f"The run's inputs differ from this tree's in {len(changed)} file(s) "
          f"({', '.join(changed[:8])}{', ...' if len(changed) > 8 else ''}): its figures are of the files as "
          "they were at the run, not of this commit.")
    else:
        w(f"Each of the run's {len(run.report['inputs'])} hashed inputs (report.json) equals this tree's file.")
    w("")
    if not core:
        w(f"The core configuration's run ({_rel(args.core_config)}) is not in the build: section 4.2 is left out.")
        w("")

    # 1
    w("## 1 Description")
    w("")
    w(DESCRIPTION)

    # 2
    readme = read(ROOT / "README.md", "README")
    w("## 2 Block diagram")
    w("")
    w("The blocks and their signals, as the README draws them:")
    w("")
    w("```")
    w(block_diagram(readme))
    w("```")
    w("")

    # 3
    top = spice_ports(read(ROOT / "spice/sqc_top.spice", "sqc_top"), "sqc_top")
    logic_sv = read(ROOT / "rtl/sqc_logic.sv", "sqc_logic")
    lports = sv_ports(logic_sv, "sqc_logic")
    w("## 3 Pins and registers")
    w("")
    w("### 3.1 Analog top (sqc_top)")
    w("")
    w("The ports of the transistor-level top, spice/sqc_top.spice, in its order:")
    w("")
    rows, known = [], set()
    for label, ps in group_buses(top):
        key = re.sub(r"\d+$", "", ps[0]) if len(ps) > 1 else ps[0]
        need(key in TOP_PINS, f"sqc_top: port {label} has no description in the generator")
        known.add(key)
        d, text = TOP_PINS[key]
        rows.append((label, d, len(ps), text))
    stale = set(TOP_PINS) - known
    need(not stale, f"the generator describes sqc_top ports that are not there: {', '.join(sorted(stale))}")
    w(table(("pin", "direction", "width", "function"), rows))
    w("")
    w("### 3.2 Calibration logic (sqc_logic)")
    w("")
    w("The ports of the logic's top, rtl/sqc_logic.sv, and the sqc_top port each one meets:")
    w("")
    rows = []
    topset = {re.sub(r"\d+$", "", p) for p in top} | set(top)
    for d, width, name in lports:
        need(name in LOGIC_PINS, f"sqc_logic: port {name} has no description in the generator")
        t = LOGIC_TO_TOP.get(name, name)
        if isinstance(t, tuple):
            parts = []
            for b in t:
                n = sum(1 for p in top if re.fullmatch(rf"{b}\d+", p))
                parts.append(f"{b}{n - 1}..{b}0" if n else f"{b}: not a port of sqc_top")
            meets = ", ".join(parts)
        else:
            meets = t if t in topset else ("-" if name.startswith("p") or name in ("clk_ref", "rst_n", "ready")
                                           else "not a port of sqc_top")
            if t in topset and width > 1:
                meets = f"{t}{width - 1}..{t}0"
        rows.append((name, d, width, LOGIC_PINS[name], meets))
    stale = set(LOGIC_PINS) - {n for _, _, n in lports}
    need(not stale, f"the generator describes sqc_logic ports that are not there: {', '.join(sorted(stale))}")
    w(table(("port", "direction", "width", "function", "sqc_top port"), rows))
    w("")
    w("'-': a port of the IP itself (reference clock, reset, APB, ready). 'not a port of sqc_top': a "
      "signal the transistor top keeps inside (the PFD's up and dn, the detector's power).")
    w("")
    regs = parse_regs(read(ROOT / "rtl/sqc_regs.sv", "register block"))
    w("### 3.3 Registers")
    w("")
    w("APB3 slave on the reference clock (pclk = ref), no wait states; any other address answers "
      "with PSLVERR and reads 0. The table is read from rtl/sqc_regs.sv by this generator: the map "
      "in its header, each field checked against the RTL's address, write decode and read word; "
      "reset values from its reset block ('live': the field reads a signal of the logic).")
    w("")
    rows = []
    for r in regs:
        for f in r["fields"]:
            rows.append((f"0x{r['addr']:02X}", r["name"], r["access"], f["bits"], f["text"], f["reset"]))
    w(table(("address", "register", "access", "bits", "field", "reset"), rows))
    w("")

    # 4
    specs, corners, benches, drawn = spec_rows(args.config)
    rows4 = char_rows(specs, run, benches, drawn, "1")
    w("## 4 Electrical characteristics")
    w("")
    w(f"Corners: {corner_text(corners)}. A corner's figure is its worst sample or printed value "
      "against the limit (a range where the row has two limits or none); '-': the row is not "
      "specified at that corner; 'not run': the run gave no figure there, with its reason. 'holds' is "
      "signoff's status of the row in the run. Source: 'extraction of the drawn core' for a transistor "
      "bench that holds sqc_qvco_core (its capacitance-only extraction; the blocks not drawn yet as "
      "schematics, which is why signoff labels such runs 'schematic' in values.csv); 'model estimate, "
      "blocks extracted' for the phase-domain model fed by blocks measured on those netlists; 'RTL "
      "simulation' for the logic's cocotb benches; 'routed logic' for the flow. Run 1 is the whole IP's "
      "sign-off run named at the top"
      + (", run 2 the core configuration's." if core else "."))
    w("")
    w(f"### 4.1 Rows of the whole IP ({_rel(args.config)})")
    w("")
    w("Every row of the specification and the project's own rows, in the limits file's order:")
    w("")
    table_with_notes(w, rows4)
    if core:
        cs, cc, cb, cd = spec_rows(args.core_config)
        rowsc = char_rows(cs, core, cb, cd, "2")
        w(f"### 4.2 Rows of the drawn core alone ({_rel(args.core_config)})")
        w("")
        w("The drawn core's own configuration judges its DRC, LVS and extraction and this row:")
        w("")
        table_with_notes(w, rowsc)
    for tag, r in (("1", run), ("2", core)):
        if r is None:
            continue
        w(f"Run {tag}, every check and its status: "
          + ", ".join(f"{k} {v}" for k, v in r.report["checks"].items()) + ".")
        w("")
        if r.report["not_run"]:
            w(f"Run {tag} left out: {', '.join(map(str, r.report['not_run']))}.")
            w("")
        figs = {k: v for k, v in r.report["figures"].items() if not k.startswith("spec.")}
        if figs:
            w(f"Other figures of run {tag}: " + ", ".join(
                f"{k} = {(v['value'] if isinstance(v, dict) else v):.6g}" for k, v in figs.items()) + ".")
            w("")
        for name, st, text in r.report["faults"]:
            w(f"- Planted fault {name} (run {tag}, fault check {st}): {text.split(';')[0].rstrip('.')}.")
        if r.report["faults"]:
            w("")

    # 5
    w("## 5 Assumptions")
    w("")
    w("The figures above rest on these stated conditions outside the IP; each is read from the bench "
      "or netlist that applies it:")
    w("")
    w(table(("assumption", "value", "enters", "stated in"), assumptions()))
    w("")

    # 6
    seq = read(ROOT / "rtl/sqc_seq.sv", "sequencer")
    states = seq_states(seq)
    params = {}
    for f in ("sqc_seq", "sqc_band_search", "sqc_trim", "sqc_lock_det", "sqc_sense_chk"):
        params[f] = sv_params(read(ROOT / f"rtl/{f}.sv", f))
    w("## 6 Calibration sequence")
    w("")
    p = params
    w("From reset the sequencer (rtl/sqc_seq.sv) runs the states below; STATUS[7:4] reads the state's "
      "code. Its counts, from the RTL's parameters: "
      f"BIAS_CYC {p['sqc_seq']['BIAS_CYC']} and LOCK_TMO {p['sqc_seq']['LOCK_TMO']} reference cycles; "
      f"GAP {p['sqc_sense_chk']['GAP']} cycles between sense reads; band search WIN "
      f"{p['sqc_band_search']['WIN']} cycles a count, TARGET {p['sqc_band_search']['TARGET']}, TOL "
      f"{p['sqc_band_search']['TOL']} counts, SETTLE {p['sqc_band_search']['SETTLE']} cycles; trim SETTLE "
      f"{p['sqc_trim']['SETTLE']} cycles, NDEC {p['sqc_trim']['NDEC']} decisions a reading and H {p['sqc_trim']['H']}; lock STEADY "
      f"{p['sqc_lock_det']['STEADY']} cycles, TRIP {p['sqc_lock_det']['TRIP']}, DELAY_PS "
      f"{p['sqc_lock_det']['DELAY_PS']} ps. The budgets are the plan's (architecture, modes: bias 1 us, band "
      "search and trim 6 us each, lock 10 us and ready 16 us from reset, against lock_time's 20 us), the "
      "sense's 10 cycles the model's count; the last column names the rtl bench's cases (tb/) and the "
      "rows that check each state.")
    w("")
    rows = []
    for name, code in states:
        need(name in STATES, f"sqc_seq.sv: state {name} has no description in the generator")
        rows.append((code, name) + STATES[name])
    stale = set(STATES) - {n for n, _ in states}
    need(not stale, f"the generator describes states that sqc_seq.sv does not have: {', '.join(sorted(stale))}")
    w(table(("code", "state", "what it does", "budget", "checked by"), rows))
    w("")
    lt = [r for r in rows4 if r["name"] == "lock_time"]
    if lt:
        cells = [lt[0]["cells"][c] for c in CORNERS]
        figs = [float(x.text) for x in cells if x.text not in ("not run", "-")]
        lim = next((s.get("max") for s in specs if s["name"] == "lock_time"), None)
        hold = _reset_hold()
        ok = row_notes.holds_from_supply("lock_time", lim, figs)
        w("Reset to lock through this sequence (model, row lock_time, run 1): "
          + " / ".join("not run (section 4)" if x.text == "not run" else x.text for x in cells)
          + f" us at {' / '.join(CORNERS)}. From a cold start, counted from the supply, lock takes the "
          f"{hold:g} us reset hold more"
          + ("" if ok is None else " and fails the specification's" if not ok else " and meets the specification's")
          + (f" {lim:g} us." if ok is not None else "."))
        w("")

    # 7
    fc = fail_codes(seq)
    h = ROOT / "fw" / "sqc_bringup.h"
    w("## 7 Bring-up codes")
    w("")
    if h.is_file():
        codes = bringup_codes(h.read_text())
        w("`sqc_bringup()` (fw/) drives the registers through the host's callbacks and returns one of these "
          "codes, read from fw/sqc_bringup.h; STATUS[10:8] gives the sequencer's failure code that each of "
          "the logic's own failures comes from ('the host's': a code of the bring-up alone):")
        w("")
        rows = []
        for n, (value, comment) in codes.items():
            key = n.replace("SQC_ERR_", "").replace("SQC_", "")
            st = "0 (READY)" if key == "OK" else str(fc[key]) if key in fc else "- (the host's)"
            rows.append((n, value, st, FAIL_MEANING.get(key, "-"), comment or "-"))
        w(table(("code", "value", "STATUS[10:8]", "the logic's failure", "its comment in fw/sqc_bringup.h"), rows))
    else:
        print("gen_datasheet: fw/sqc_bringup.h is not in this tree: section 7 keeps a marked spot", file=sys.stderr)
        w("`sqc_bringup()` (fw/) drives the registers through the host's callbacks and returns one of these "
          "codes; the STATUS failure field (STATUS[10:8]) each comes from is the sequencer's code:")
        w("")
        w("> **TO BE FILLED AT MERGE:** fw/sqc_bringup.h is not in this tree, so the codes' values are not "
          "given here. With the header merged, `make datasheet` reads them from it and this note goes.")
        w("")
        rows = []
        for n in BRINGUP:
            key = n.replace("SQC_ERR_", "").replace("SQC_", "")
            st = "0 (READY)" if key == "OK" else str(fc.get(key, "?"))
            rows.append((n, "(fw/sqc_bringup.h)", st, FAIL_MEANING[key]))
        w(table(("code", "value", "STATUS[10:8]", "meaning"), rows))
    w("")

    # 8
    pend = parse_pending(read(args.pending, "pending list"))
    w("## 8 What is unmet")
    w("")
    w(f"Run 1 ended {run.verdict()}"
      + (f", run 2 {core.verdict()}" if core else "")
      + ". Only SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed stands on the "
      f"pending list. Each row of {_rel(args.pending)}, its key and the first sentence of its reason:")
    w("")
    w(table(("key", "reason (first sentence)"), [(f"`{k}`", first_sentence(r)) for k, r in pend]))
    w("")
    failed = [r["name"] for r in rows4 if not r["stretch"] and not r["status"].startswith("met")]
    loose = [n for n in failed
             if not any(fnmatch.fnmatchcase(f"{run.report['name']}:spec:{n}", k) for k, _ in pend)]
    if loose:
        w(f"Rows of run 1 not met and not on the pending list: {', '.join(loose)}.")
        w("")

    # 9
    w("## 9 Plots")
    w("")
    w("Each plot with the run that drew it (from its PNG's metadata where the script records it, "
      "else as stated here) and the commit that last changed the file:")
    w("")
    allowed = set(args.allow_missing_plot or [])
    for i, (name, cap, fallback) in enumerate(PLOTS, start=1):
        p = ROOT / "doc" / "img" / name
        if not p.is_file():
            need(name in allowed, f"doc/img/{name} is missing (--allow-missing-plot {name} while another branch draws it)")
            print(f"gen_datasheet: doc/img/{name} is missing: the datasheet says it is not drawn yet", file=sys.stderr)
            w(f"**Figure 9.{i}** {cap} Not drawn yet: doc/img/{name} is not in this tree ({fallback}).")
            w("")
            continue
        meta = png_text(p).get("sqc-run")
        need(meta or fallback, f"doc/img/{name}: no run in its metadata and none stated in the generator")
        last = git("log", "-1", "--format=%h %cs", "--", f"doc/img/{name}")
        committed = f"; file committed in {last}" if last else "; file not committed yet"
        w(f"![{name}](img/{name})")
        w("")
        w(f"**Figure 9.{i}** {cap} Run: {meta or fallback}{committed}.")
        w("")
    text = "\n".join(out).rstrip() + "\n"
    return text


def _rel(p):
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def main(argv=None):
    ap = argparse.ArgumentParser(description="doc/datasheet.md from the last sign-off run")
    ap.add_argument("--run", default=str(ROOT / "build/signoff/sanquadclock"),
                    help="the whole IP's sign-off run folder")
    ap.add_argument("--core-run", default=str(ROOT / "build/signoff/sqc_qvco_core"),
                    help="the core configuration's run folder (left out where missing)")
    ap.add_argument("--config", default=str(ROOT / "signoff/sanquadclock.toml"),
                    help="the whole IP's configuration (its rows, benches and drawn cells)")
    ap.add_argument("--core-config", default=str(ROOT / "signoff/sqc_qvco_core.toml"))
    ap.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    ap.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    ap.add_argument("--allow-missing-plot", action="append", metavar="NAME",
                    help="a doc/img PNG that may be missing (drawn on another branch)")
    args = ap.parse_args(argv)
    try:
        text = generate(args)
    except SheetError as e:
        print(f"gen_datasheet: error: {e}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"gen_datasheet: wrote {_rel(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
