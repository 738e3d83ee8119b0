#!/usr/bin/env python3
# ==========================================================================
# results_table.py: the README's table of results from a sign-off run
# ==========================================================================
# Usage: python3 benches/results_table.py VALUES.csv "run name" [BEFORE.csv "earlier run"]
# With an earlier run's values, a last column gives its figures (tt / ss / ff) beside them. A row
# that signoff gave no value (its bench failed at one run) takes, marked *, the figures its
# bench printed in the runs that ended, from the command logs beside VALUES.csv. A row whose
# figure stands on a condition its own words do not give (doc/row_notes.py) takes a numbered
# note under the table; lock_time's 'holds' says both from reset and from the supply.
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import row_notes  # noqa: E402


CFG = tomllib.loads((ROOT / "signoff/sanquadclock.toml").read_text())


def rows():
    lim = tomllib.loads((ROOT / CFG["include"]).read_text())
    return lim["spec"] + CFG.get("spec", [])


def source(s):
    """What made the row's figure: the model, the RTL, or transistor benches with the drawn core
    extracted (the other blocks, not drawn yet, as schematics)."""
    bench = s["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "rtl":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    b = next((x for x in CFG.get("bench", []) if x["name"] == bench), None)
    if b is None:
        return "not built"
    cells = b.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    return "core extracted" if "sqc_qvco_core" in cells else "schematic"


def from_logs(spec_dir, s):
    """{corner: [values]} of the row's figure as its bench printed it in the runs that ended."""
    bench, name = s["figure"].split(".", 1)
    out = {}
    for log in sorted((spec_dir / bench).glob("*/command.log")):
        corner = log.parent.name.split("_")[0]
        for line in log.read_text().splitlines():
            k, _, v = line.partition(" = ")
            if k.strip() == name:
                try:
                    out.setdefault(corner, []).append(float(v))
                except ValueError:
                    pass
    return out


def worst(s, xs):
    """The figure that decides the row at a corner: the largest against a max, the smallest
    against a min; a row with both gives its range; a reported row its largest."""
    if "min" in s and "max" in s:
        return (min(xs), max(xs))
    if "min" in s:
        return (min(xs),)
    return (max(xs),)


def holds(s, v):
    return not (("min" in s and min(v) < s["min"]) or ("max" in s and max(v) > s["max"]))


def read(path):
    """{row: {corner: [values]}} and {row: set of netlists} from a run's values.csv."""
    vals, nets = {}, {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            corner = r["where"].split()[0]          # "ss sample 3" -> ss
            vals.setdefault(r["row"], {}).setdefault(corner, []).append(float(r["value"]))
            nets.setdefault(r["row"], set()).add(r.get("netlist", "") or "-")
    return vals, nets


def cell(s, v, c, corners):
    if c in v:
        return "-".join(f"{x:.4g}" for x in v[c])
    return "-" if c not in corners else "no figure"


def main():
    path, run = sys.argv[1], sys.argv[2]
    vals, nets = read(path)
    before = read(sys.argv[3])[0] if len(sys.argv) > 4 else None
    head = "| row | limit | tt | ss | ff | holds | source |"
    rule = "|---|---|---|---|---|---|---|"
    if before is not None:
        head += f" {sys.argv[4]} (tt / ss / ff) |"
        rule += "---|"
    print(head)
    print(rule)
    notes = []
    for s in rows():
        name = s["name"]
        unit = s.get("unit", "")
        limit = " and ".join(x for x in (f">= {s['min']:g}" if "min" in s else "",
                                          f"<= {s['max']:g}" if "max" in s else "") if x) or "reported"
        limit += f" {unit}".rstrip()
        if s.get("samples"):
            limit += f", {s['samples']} samples"
        if s.get("stretch"):
            limit += " (stretch)"
        got = vals.get(name, {})
        star = ""
        if not got:
            got = from_logs(Path(path).parent, s)
            star = "*" if got else ""
        v = {c: worst(s, xs) for c, xs in got.items()}
        corners = s.get("corners", ["tt", "ss", "ff"])
        cells = [cell(s, v, c, corners) + (star if c in v else "") for c in ("tt", "ss", "ff")]
        if not v:
            ok = "no figure"
        else:
            bad = [c for c in corners if c not in v or not holds(s, v[c])]
            ok = "yes" if not bad else "no (" + ", ".join(bad) + ")"
            if s.get("stretch"):
                ok += " (stretch)"
        if star:
            ok += " (from the logs)"
        figs = [max(x) for c, x in v.items() if c in corners]
        supply = row_notes.holds_from_supply(name, s.get("max"), figs)
        if supply is not None:
            ok = f"{ok} from reset; {'yes' if supply else 'no'} from the supply"
        text = row_notes.note(name, s.get("max"), figs)
        if text:
            if text not in notes:
                notes.append(text)
            name = f"{name} [{notes.index(text) + 1}]"
        line = f"| {name} | {limit} | " + " | ".join(cells) + f" | {ok} | {source(s)} |"
        if before is not None:
            b = {c: worst(s, xs) for c, xs in before.get(name, {}).items()}
            line += " " + " / ".join(cell(s, b, c, corners) for c in ("tt", "ss", "ff")) + " |"
        print(line)
    if notes:
        print()
        for i, text in enumerate(notes, start=1):
            print(f"- [{i}] {text}")
    tail = (f"\nGenerated by benches/results_table.py from the values of {run}"
            + (f", beside those of {sys.argv[4]}" if before is not None else "")
            + "; a corner's figure is its worst sample or printed value against the limit (a range "
            "where the row has two limits); source: the model, the RTL, or transistor benches with "
            "the drawn core's extraction (the blocks not drawn yet as schematics; signoff labels "
            "such a run 'schematic' until every block it holds is drawn). * the bench's own log in "
            "the same run, for a row that signoff gave no value.")
    print(tail)


if __name__ == "__main__":
    main()
