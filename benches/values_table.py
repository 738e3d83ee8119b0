#!/usr/bin/env python3
# ==========================================================================
# values_table.py: every row's figure in two sign-off runs, against each bench's tolerance
# ==========================================================================
"""Reads two sign-off runs' values.csv (signoff's own file: row, where, value, unit) and prints
Markdown: each row at each corner (or sample) before and after, the change, the tolerance that the
row's bench states (TOLERANCE, from each bench's section of doc/benches.md) and whether the change
lies within it. A row whose figure moves past its tolerance is listed after the table.

    python3 benches/values_table.py BEFORE.csv AFTER.csv --before "name" --after "name"

A row that only the later run holds (a new row) is listed after the table with its figures. Any
other row or place found in one run and not the other, a value that is not a number, or a row with no
stated tolerance is an error (exit 1, no table): nothing is left out unsaid."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The tolerance each bench states for its figures after a change that must not move them (the
# solver, the time points, the search's path): (absolute, relative), a change within either passes.
# Keyed by the figure signoff reads ("bench.name"). The reasons stand in each bench's section of
# doc/benches.md.
TOLERANCE = {
    # osc: frequencies within 0.1 %, stress within 5 mV, degrees within 0.05 deg or 2 %
    "osc.fmin_ghz": (0.0, 1e-3), "osc.fmax_ghz": (0.0, 1e-3), "osc.overlap_mhz": (2.0, 0.0),
    "osc.stress_v": (5e-3, 0.0), "osc.stress_hv_margin_v": (5e-3, 0.0), "osc.cs_margin_v": (5e-3, 0.0),
    "osc.p_qvco_mw": (0.0, 5e-3), "osc.supply_spur_dbc": (0.5, 0.0), "osc.drift_margin_mhz": (2.0, 0.0),
    "osc.iq_deg_per_pct": (0.0, 0.02), "osc.fo_over_fbare": (1e-3, 0.0), "osc.trim_step_flip_deg": (0.0, 0.05),
    "osc.amp_is_largest": (0.0, 0.0),
    # osc, the trim by drive: the reach within 0.01 % of C_m (about half a fine step), the
    # largest step within 0.05 of a nominal step
    "osc.trim_reach_pct": (0.01, 0.0), "osc.trim_monotonic": (0.05, 0.0),
    # ron: the pairs' corner frequency and the start-up gain within 0.5 %
    "ron.f_ghz": (0.0, 5e-3), "ron.startup_gain": (0.0, 5e-3),
    # iq: the final code within one step: the error within the corner's trim step (0.2 deg at ss)
    "iq.err_deg": (0.2, 0.0), "iq.raw_err_deg": (0.05, 0.0), "iq.duty_pct": (0.05, 0.0),
    # iq: whether the search ends in TRIM_RANGE, exactly
    "iq.trim_range": (0.0, 0.0),
    # model: bandwidth within 1 %, margin within 0.5 deg, jitter within 2 %, lock time within 2 %
    "model.jitter_ps": (0.0, 0.02), "model.bw_mhz": (0.0, 0.01), "model.pm_deg": (0.5, 0.0),
    "model.lock_us": (0.0, 0.02),
    # lock: the agreement within 1 point of percent, frequency within 10 ppm, edge offsets within
    # 5 ps, power within 0.5 %; counts and signs exactly
    "lock.step_err_pct": (1.0, 0.0), "lock.f_err_ppm": (10.0, 0.0), "lock.pfd_err_ps": (5.0, 0.0),
    "lock.tr_slips": (0.0, 0.0), "lock.tr_sign_ok": (0.0, 0.0), "lock.power_mw": (0.0, 5e-3),
    # settle: within 2 %
    "settle.lock_us": (0.0, 0.02),
    # pfdcp: the spur within 0.5 dB; the filter's margin bound (an AC fit) within 0.1 deg
    "pfdcp.spur_dbc": (0.5, 0.0), "pfdcp.lpf_pm_bound_deg": (0.1, 0.0),
    # p1: the sense exactly, the phase from an in-phase start within 0.5 deg
    "p1.ok": (0.0, 0.0),
    # quad: degrees within 0.5 deg (a start from seeded noise)
    "quad.amp_lo_err_deg": (0.5, 0.0), "quad.near_quad_err_deg": (0.5, 0.0), "quad.tail_pts_err_deg": (0.5, 0.0),
    # the logic and its flow: no SPICE in them, exactly
    "rtl.failures": (0.0, 0.0), "rtl.benches": (0.0, 0.0), "flow.setup_slack_ns": (0.0, 0.0),
    "flow.hold_slack_ns": (0.0, 0.0), "flow.violations": (0.0, 0.0),
}


class Unread(Exception):
    pass


def figures():
    """Each row's figure (bench.name) from the configuration and the limits it includes."""
    cfg = tomllib.loads((ROOT / "signoff/sanquadclock.toml").read_text())
    lim = tomllib.loads((ROOT / cfg["include"]).read_text())
    return {s["name"]: s["figure"] for s in lim.get("spec", []) + cfg.get("spec", [])}


def read(path):
    """{(row, where, k): (value, unit)}, k counting repeats of one row and place (duty's two
    figures a sample)."""
    out = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            k = 0
            while (r["row"], r["where"], k) in out:
                k += 1
            try:
                out[(r["row"], r["where"], k)] = (float(r["value"]), r["unit"])
            except ValueError:
                raise Unread(f"{path}: {r['row']} at {r['where']}: value {r['value']!r} is not a number")
    return out


def within(fig, before, after):
    if fig not in TOLERANCE:
        raise Unread(f"{fig}: no tolerance stated (values_table.TOLERANCE)")
    a, rel = TOLERANCE[fig]
    d = abs(after - before)
    return d <= a + 1e-12 or d <= rel * abs(before) + 1e-12


def tol_text(fig):
    a, rel = TOLERANCE[fig]
    parts = ([f"{a:g}"] if a else []) + ([f"{100 * rel:g} %"] if rel else [])
    return " or ".join(parts) if parts else "exact"


def table(before_csv, after_csv, before_name, after_name):
    b, a = read(before_csv), read(after_csv)
    # a row the earlier run does not hold at all is new (added with the part it guards): listed
    # after the table with its figures; any other difference between the runs' rows is an error
    rows_b = {k[0] for k in b}
    new = {k: v for k, v in a.items() if k[0] not in rows_b}
    a = {k: v for k, v in a.items() if k[0] in rows_b}
    if set(b) != set(a):
        only_b = sorted(set(b) - set(a))[:5]
        only_a = sorted(set(a) - set(b))[:5]
        raise Unread(f"the runs' rows differ: only before {only_b}, only after {only_a}")
    fig = figures()
    for row, _, _ in new:
        if row not in fig:
            raise Unread(f"{row}: not a row of signoff/sanquadclock.toml or its limits")
    out = [f"<!-- generated by benches/values_table.py from {before_name} and {after_name} -->",
           f"Every row's figure in {before_name} (before) and {after_name} (after), with the tolerance "
           "its bench states (generated by benches/values_table.py from the two runs' values.csv).", "",
           "| row | where | before | after | change | tolerance | within |", "|---|---|---|---|---|---|---|"]
    past = []
    for key in sorted(b, key=lambda k: (k[0], k[1].split()[0], len(k[1]), k[1], k[2])):
        row, where, _ = key
        if row not in fig:
            raise Unread(f"{row}: not a row of signoff/sanquadclock.toml or its limits")
        (vb, unit), (va, _) = b[key], a[key]
        ok = within(fig[row], vb, va)
        if not ok:
            past.append(f"{row} at {where}: {vb:g} -> {va:g} {unit} (tolerance {tol_text(fig[row])})")
        out.append(f"| {row} | {where} | {vb:g} | {va:g} | {va - vb:+.4g} {unit} | {tol_text(fig[row])} | "
                   f"{'yes' if ok else '**no**'} |")
    out += ["", f"- {len(b)} figures; {len(b) - len(past)} within their bench's tolerance, {len(past)} past it"]
    out += [f"- past: {p}" for p in past]
    for row in sorted({k[0] for k in new}):
        places = ", ".join(f"{k[1]} {v[0]:g} {v[1]}" for k, v in sorted(new.items()) if k[0] == row)
        out.append(f"- new row, not in the earlier run: {row} ({places})")
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("before")
    ap.add_argument("after")
    ap.add_argument("--before-name", default="the earlier run")
    ap.add_argument("--after-name", default="the later run")
    o = ap.parse_args()
    try:
        sys.stdout.write(table(o.before, o.after, o.before_name, o.after_name))
    except (Unread, OSError, KeyError) as e:
        print(f"error: values_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
