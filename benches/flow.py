#!/usr/bin/env python3
# ==========================================================================
# flow.py: the calibration logic's OpenROAD flow, its figures from the flow's own reports
# ==========================================================================
"""Runs flow/run.sh (ORFS, sky130hd; results under build/flow/) and prints, as `name = value`:

  setup_slack_ns, hold_slack_ns   worst over the flow's slow and fast corners (each corner too)
  violations                      DRC (the router's and KLayout's on the final GDS), antenna,
                                  slew, capacitance and fanout violations of the routed block
  cells, cell_area_um2, ...       the routed block
  wall_s, cpu_s                   the flow's own run (every step's log), and this bench's wall

--reuse reads an existing build/flow/ without running the flow (by hand only). Every report it
reads must exist and parse; a missing one is an error, never a zero.
"""
import argparse
import json
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
PLATFORM, DESIGN, VARIANT = "sky130hd", "sqc_logic", "base"
CORNERS = ("slow", "fast")  # flow/config.mk


class Unread(Exception):
    pass


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def text(path):
    if not path.is_file():
        raise Unread(f"missing report {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def one(pattern, s, where, last=False):
    """The single (or last) match of pattern in s, as a string; none is an error."""
    found = re.findall(pattern, s, re.M)
    if not found or (len(found) > 1 and not last):
        raise Unread(f"{where}: {len(found)} lines match {pattern!r}")
    return found[-1]


def corners_report(rep):
    """flow/corners.tcl's report: slack at each corner, cells and area, then 'end'."""
    s = text(rep / "6_sqc_corners.rpt")
    head, sep, _ = s.partition("\nend\n")
    if not sep:
        raise Unread("6_sqc_corners.rpt: no 'end' line (the hook stopped early)")
    out = {}
    for line in head.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] in ("setup_slack_ns", "hold_slack_ns") and f[1] in CORNERS:
            out[f"{f[0][:-3]}_{f[1]}_ns"] = float(f[2])
        elif len(f) == 2 and f[0] in ("cells", "physical_cells", "cell_area_um2", "core_area_um2"):
            out[f[0]] = float(f[1])
        else:
            raise Unread(f"6_sqc_corners.rpt: unparsed line {line!r}")
    want = [f"{k}_slack_{c}_ns" for k in ("setup", "hold") for c in CORNERS]
    want += ["cells", "physical_cells", "cell_area_um2", "core_area_um2"]
    missing = [k for k in want if k not in out]
    if missing:
        raise Unread(f"6_sqc_corners.rpt: no {', '.join(missing)}")
    return out


def finish_report(rep, logs):
    """ORFS's final report (report_metrics): slew, capacitance and fanout violations over both
    corners, and from its metrics its own worst slacks and counts (a cross-check)."""
    s = text(rep / "6_finish.rpt")
    out = {
        "slew": int(one(r"^max slew violation count (\d+)$", s, "6_finish.rpt")),
        "cap": int(one(r"^max cap violation count (\d+)$", s, "6_finish.rpt")),
        "fanout": int(one(r"^max fanout violation count (\d+)$", s, "6_finish.rpt")),
        "fanout_limit": float(one(r"max_fanout_check_limit\n-+\n(\S+)$", s, "6_finish.rpt")),
    }
    try:
        m = json.loads(text(logs / "6_report.json"))
        out.update(ws_max=float(m["finish__timing__setup__ws"]), ws_min=float(m["finish__timing__hold__ws"]),
                   m_slew=int(m["finish__timing__drv__max_slew"]), m_cap=int(m["finish__timing__drv__max_cap"]),
                   m_fanout=int(m["finish__timing__drv__max_fanout"]))
    except (ValueError, KeyError, TypeError) as e:
        raise Unread(f"6_report.json: {e!r}")
    for k in ("slew", "cap", "fanout"):
        if out[k] != out[f"m_{k}"]:
            raise Unread(f"{k} violations: 6_finish.rpt {out[k]}, 6_report.json {out[f'm_{k}']}")
    return out


def route_drc(rep, logs):
    """The detailed router's violations: its report lists each ('violation type: ...'); its
    log's last count must agree."""
    s = text(rep / "5_route_drc.rpt")
    n = len(re.findall(r"^\s*violation type:", s, re.M))
    if n == 0 and s.strip():
        raise Unread("5_route_drc.rpt: text without a violation line")
    log = text(logs / "5_2_route.log")
    n_log = int(one(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, "5_2_route.log", last=True))
    if n != n_log:
        raise Unread(f"5_route_drc.rpt lists {n} violations, 5_2_route.log counts {n_log}")
    return n


def antennas(logs):
    """The antenna check after detailed routing (5_2_route.log, after its last 'Complete detail
    routing'): violating nets and pins."""
    log = text(logs / "5_2_route.log")
    head, sep, tail = log.rpartition("[INFO DRT-0198] Complete detail routing.")
    if not sep:
        raise Unread("5_2_route.log: detailed routing did not complete")
    nets = int(one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", tail, "5_2_route.log", last=True))
    pins = int(one(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", tail, "5_2_route.log", last=True))
    return nets, pins


def klayout_drc(rep):
    """KLayout's DRC of the final GDS with the platform's rules: items in its report database."""
    path = rep / "6_drc.lyrdb"
    text(path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise Unread(f"6_drc.lyrdb: {e}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise Unread("6_drc.lyrdb: not a KLayout report database")
    n = len(items.findall("item"))
    count = int(one(r"^(\d+)$", text(rep / "6_drc_count.rpt"), "6_drc_count.rpt"))
    if n != count:
        raise Unread(f"6_drc.lyrdb has {n} items, 6_drc_count.rpt says {count}")
    return n


def step_times(logs):
    """Every step's 'Elapsed time ... CPU time: user U sys S' (ORFS's timed commands)."""
    steps = sorted(p for p in logs.glob("*.log") if not p.name.endswith(".tmp.log"))
    if not steps:
        raise Unread(f"no logs in {logs.relative_to(ROOT)}")
    wall = cpu = 0.0
    for p in steps:
        m = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)",
                       p.read_text(errors="replace"), re.M)
        if not m:
            raise Unread(f"{p.name}: no elapsed time")
        for h, mi, se, u, sy in m:
            wall += int(h or 0) * 3600 + int(mi) * 60 + float(se)
            cpu += float(u) + float(sy)
    names = {p.name for p in steps}
    for need in ("1_2_yosys.log", "5_2_route.log", "6_report.log", "6_drc.log"):
        if need not in names:
            raise Unread(f"no {need}: the flow did not run through")
    return wall, cpu


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reuse", action="store_true",
                    help="read the existing build/flow/ (by hand only; signoff always runs the flow)")
    args = ap.parse_args()
    t0 = time.time()
    if not args.reuse:
        # one of the machine's cores (sqc_env.cpu_slot), as an ngspice run takes: the flow runs on
        # two (NUM_CORES) but in the CI of 4f0c7e9 it averaged 1.1 (277.5 CPU-s over 251.5 s)
        with sqc_env.cpu_slot(what="the flow") as slot:
            r = subprocess.run([str(ROOT / "flow" / "run.sh")], capture_output=True, text=True,
                               pass_fds=slot.fds)
        sys.stderr.write(r.stdout[-2000:] + r.stderr[-4000:])
        if r.returncode:
            fail(f"flow/run.sh exited {r.returncode}; log: build/flow/flow.log")
    elif not WORK.is_dir():
        fail("--reuse: no build/flow/ (run make flow first)")

    sub = Path(PLATFORM) / DESIGN / VARIANT
    rep, logs = WORK / "reports" / sub, WORK / "logs" / sub
    try:
        c = corners_report(rep)
        f = finish_report(rep, logs)
        drc_route = route_drc(rep, logs)
        ant_nets, ant_pins = antennas(logs)
        drc_klayout = klayout_drc(rep)
        wall, cpu = step_times(logs)
    except Unread as e:
        fail(str(e))

    setup = min(c[f"setup_slack_{k}_ns"] for k in CORNERS)
    hold = min(c[f"hold_slack_{k}_ns"] for k in CORNERS)
    # ORFS's own worst slack over both corners must agree
    for name, mine, theirs in (("setup", setup, f["ws_max"]), ("hold", hold, f["ws_min"])):
        if abs(mine - theirs) > 0.001:
            fail(f"{name} slack {mine:.4f} ns over the corners, but the final metrics' worst is {theirs:.4f}")
    if f["fanout_limit"] > 1e29:
        fail("no fanout limit in force (the SDC's set_max_fanout did not reach the final report)")
    comp = {"drc_route": drc_route, "drc_klayout": drc_klayout, "antenna": ant_pins,
            "slew": f["slew"], "cap": f["cap"], "fanout": f["fanout"]}

    for k in CORNERS:
        print(f"setup_slack_{k}_ns = {c[f'setup_slack_{k}_ns']:.4f}")
        print(f"hold_slack_{k}_ns = {c[f'hold_slack_{k}_ns']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for k, v in comp.items():
        print(f"violations_{k} = {v}")
    print(f"antenna_nets = {ant_nets}")
    print(f"violations = {sum(comp.values())}")
    print(f"cells = {int(c['cells'])}")
    print(f"physical_cells = {int(c['physical_cells'])}")
    print(f"cell_area_um2 = {c['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {c['core_area_um2']:.1f}")
    print(f"utilisation_pct = {100 * c['cell_area_um2'] / c['core_area_um2']:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_wall_s = {time.time() - t0:.1f}")
    print(f"bench_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"reused = {int(args.reuse)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
