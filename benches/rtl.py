#!/usr/bin/env python3
# ==========================================================================
# rtl.py: the calibration logic's cocotb benches on Icarus
# ==========================================================================
import json
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqc_env  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
BENCHES = ["seq", "band", "trim", "lock", "regs", "amp"]  # tb/test_<name>.py


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def sources():
    pkg = RTL / "sqc_tail_map_pkg.sv"
    return [pkg] + sorted(p for p in RTL.glob("*.sv") if p != pkg)


def run_dir():
    if os.environ.get("SIGNOFF_DIR"):
        d = Path(os.environ["SIGNOFF_DIR"])
    else:
        d = ROOT / "build" / "run" / "rtl" / "rtl"
    d.mkdir(parents=True, exist_ok=True)
    return d


def junit_failures(xml):
    """Tests that raised (an unknown output, a timeout, a crash inside a test)."""
    root = ET.parse(xml).getroot()
    out, n = [], 0
    for tc in root.iter("testcase"):
        n += 1
        for tag in ("failure", "error"):
            for e in tc.findall(tag):
                out.append(f"{tc.get('name')}: {e.get('message') or e.text or tag}")
    return n, out


def main():
    for tool in ("iverilog", "vvp", "verilator", "yosys"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH; the logic's benches need Icarus Verilog, Verilator and Yosys")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        fail("cocotb is not installed (pip install cocotb)")
    only = sys.argv[1:] or BENCHES
    d = run_dir()
    # one process at a time (lint, synthesis, Icarus): the bench holds one of the machine's cores
    # for its whole run, as an ngspice run does (sqc_env.cpu_slot)
    with sqc_env.cpu_slot(what="the logic's benches"):
        return run(only, d)


def run(only, d):
    from cocotb_tools.runner import get_runner
    t_wall = time.time()

    # the one table: the RTL's tail map must be the one the SPICE benches read
    gen = subprocess.run([sys.executable, str(RTL / "gen_tail_map.py"), "--check"],
                         capture_output=True, text=True)
    map_ok = gen.returncode == 0

    sys.path[:0] = [str(TB), str(ROOT / "model")]  # the runner hands sys.path to the simulator
    # a clean lint and a synthesis without problems, as make rtl has them
    src = [str(p) for p in sources()]
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "sqc_logic"] + src,
                          capture_output=True, text=True)
    lint_msgs = [l for l in (lint.stdout + lint.stderr).splitlines() if l.startswith(("%Warning", "%Error"))]
    if lint.returncode and not lint_msgs:
        fail(f"verilator could not run: {lint.stderr.strip()[:300]}")
    ys = subprocess.run(["yosys", "-q", "-l", str(d / "yosys.log"), "-p",
                         f"read_slang {' '.join(src)} --top sqc_logic; synth -top sqc_logic; check -assert"],
                        capture_output=True, text=True)
    runner = get_runner("icarus")
    build = d / "sim_build"
    try:
        runner.build(sources=sources(), hdl_toplevel="sqc_logic", build_dir=build,
                     defines={"SQC_SIM": 1}, timescale=("1ns", "1ps"), always=True,
                     log_file=d / "build.log")
    except Exception as e:  # a build that fails is a bench that cannot run
        fail(f"Icarus build failed ({e}); see {d / 'build.log'}")

    total_fail, benches_run, misses = 0, 0, []
    for m in lint_msgs:
        misses.append(f"lint: {m}")
    total_fail += len(lint_msgs)
    if ys.returncode:
        total_fail += 1
        misses.append(f"synthesis: yosys exited {ys.returncode}; see {d / 'yosys.log'}")
    print(f"lint_warnings = {len(lint_msgs)}")
    print(f"synth_problems = {int(ys.returncode != 0)}")
    if not map_ok:
        total_fail += 1
        misses.append(f"regs/tail map package: {gen.stdout.strip()} {gen.stderr.strip()}")
    for b in only:
        res = d / f"checks_{b}.jsonl"
        res.unlink(missing_ok=True)
        xml = d / f"results_{b}.xml"
        xml.unlink(missing_ok=True)
        env = {"SQC_RTL_RESULTS": str(res)}
        try:
            runner.test(test_module=f"test_{b}", hdl_toplevel="sqc_logic", build_dir=build,
                        test_dir=d, extra_env=env, results_xml=str(xml), seed=1,
                        log_file=d / f"sim_{b}.log")
        except Exception as e:
            fail(f"bench {b} could not run ({e}); see {d / f'sim_{b}.log'}")
        if not xml.exists() or not res.exists():
            fail(f"bench {b} left no results (simulator crash?); see {d / f'sim_{b}.log'}")
        ntests, raised = junit_failures(xml)
        recs = [json.loads(line) for line in res.read_text().splitlines() if line.strip()]
        if ntests == 0 or not recs:
            fail(f"bench {b} ran no test")
        bad = [r for r in recs if not r["ok"]]
        nfail = len(bad) + len(raised)
        total_fail += nfail
        benches_run += 1
        for r in bad:
            misses.append(f"{b}/{r['case']}: {r['detail']}")
        for m in raised:
            misses.append(f"{b}/raised in {m}")
        print(f"checks_{b} = {len(recs)}")
        print(f"failures_{b} = {nfail}")

    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    ru_self = resource.getrusage(resource.RUSAGE_SELF)
    cpu = ru.ru_utime + ru.ru_stime + ru_self.ru_utime + ru_self.ru_stime
    for m in misses:
        print(f"miss: {m}")
    print(f"benches = {benches_run}")
    print(f"failures = {total_fail}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
