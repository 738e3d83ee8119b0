#!/usr/bin/env python3
# ==========================================================================
# sqc_bringup.py: the C bring-up (fw/) through ctypes, and its bench on the logic
# ==========================================================================
# Binding: Bringup loads build/fw/libsqc_bringup.so (make bringup builds it) and calls
# sqc_bringup() with three Python callbacks, read(addr) -> (data, err), write(addr, data) -> err
# and wait_us(us); it returns the code's name and the end state (the C out-struct as a dict).
#
# Bench (python3 model/sqc_bringup.py --corner tt): the logic (rtl/, Icarus) closed around the
# behavioural plant (model/sqc_plant.py, tests/cases/plant_<corner>.toml), as the logic's
# benches have it (tb/sqc_tb.py). The cocotb module tb/test_bringup.py runs the C code in a
# bridge thread; each callback resumes the simulation for one APB transfer on the reference
# clock, or for the wait, so the firmware sees the logic's registers in simulated time. Cases:
# a normal start (SQC_OK, ready), a plant whose untrimmed I/Q error is past the trim's reach
# (SQC_ERR_TRIM_RANGE), and a plant whose swing is above the peak detector's target even at the
# core-current DAC's code 0 (SQC_ERR_AMP_RANGE). Prints each case's code and end state; exits 1
# on a wrong code, a missed check or a run that left no results.
import argparse
import ctypes
import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "build" / "fw" / "libsqc_bringup.so"
TRIM_RESET = (8 << 6) | 32  # SQC_OVR_TRIM_RESET: the full trim code {coarse 8, fine 32}

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Io(ctypes.Structure):  # sqc_io_t
    _fields_ = [("read", READ), ("write", WRITE), ("wait_us", WAIT), ("ctx", ctypes.c_void_p)]


class Config(ctypes.Structure):  # sqc_config_t
    _fields_ = [(n, ctypes.c_uint32) for n in ("ctrl", "band", "tail", "trim", "qflip", "icp", "amp",
                                                "amp_wait")]


RESULT_FIELDS = ("status", "codes", "trimf", "state", "fail", "ready", "locked", "lol", "warn",
                 "band", "tail", "trim", "sense", "qflip", "count", "polls", "lock_polls",
                 "waited_us", "amp", "amp_low", "coarse", "flip_q", "flip_qb")


class Result(ctypes.Structure):  # sqc_result_t
    _fields_ = [(n, ctypes.c_uint32) for n in RESULT_FIELDS]


class Bringup:
    """sqc_bringup() from the shared library, with Python callbacks for the host's side."""

    N_CODES = 9  # SQC_OK .. SQC_ERR_AMP_RANGE

    def __init__(self, path=None):
        path = Path(path or os.environ.get("SQC_FW_LIB") or LIB)
        if not path.exists():
            raise FileNotFoundError(f"{path} is not built (make bringup builds it)")
        self.lib = ctypes.CDLL(str(path))
        self.lib.sqc_bringup.argtypes = [ctypes.POINTER(Io), ctypes.POINTER(Config),
                                         ctypes.POINTER(Result)]
        self.lib.sqc_bringup.restype = ctypes.c_int
        self.lib.sqc_rc_name.argtypes = [ctypes.c_int]
        self.lib.sqc_rc_name.restype = ctypes.c_char_p
        self.names = [self.name(c) for c in range(self.N_CODES)]

    def name(self, rc):
        return self.lib.sqc_rc_name(rc).decode()

    def run(self, read, write, wait_us, config=None):
        """Call sqc_bringup(); returns (name of the code, end state as a dict).

        A callback that raises answers the C code with a bus error (it cannot take a Python
        exception), every later access too, and the exception is raised here once the call
        returns: a fault of the host's side is never read as a result."""
        err = []

        def c_read(_ctx, addr, data):
            if err:
                return 1
            try:
                v, e = read(int(addr))
                data[0] = int(v) & 0xFFFF_FFFF
                return int(bool(e))
            except BaseException as ex:  # noqa: BLE001  carried across the C frame
                err.append(ex)
                return 1

        def c_write(_ctx, addr, value):
            if err:
                return 1
            try:
                return int(bool(write(int(addr), int(value))))
            except BaseException as ex:  # noqa: BLE001
                err.append(ex)
                return 1

        def c_wait(_ctx, us):
            if err:
                return
            try:
                wait_us(int(us))
            except BaseException as ex:  # noqa: BLE001
                err.append(ex)

        io = Io(READ(c_read), WRITE(c_write), WAIT(c_wait), None)  # kept alive through the call
        cfg = None
        if config is not None:
            cfg = Config(**{**dict(ctrl=0, band=0, tail=0, trim=TRIM_RESET, qflip=0, icp=4, amp=16, amp_wait=8),
                            **config})
        out = Result()
        rc = self.lib.sqc_bringup(ctypes.byref(io), ctypes.byref(cfg) if cfg else None,
                                  ctypes.byref(out))
        if err:
            raise err[0]
        return self.name(rc), {n: getattr(out, n) for n in RESULT_FIELDS}


# ---- the bench -------------------------------------------------------------------------------

def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    ap = argparse.ArgumentParser(description="C bring-up on the logic around the plant at a corner")
    ap.add_argument("--corner", default=os.environ.get("SQC_CORNER", "tt"))
    ap.add_argument("--lib", default=str(LIB))
    a = ap.parse_args()
    if not (ROOT / "tests" / "cases" / f"plant_{a.corner}.toml").exists():
        fail(f"no plant table for corner {a.corner!r} (tests/cases/plant_<corner>.toml)")
    if not Path(a.lib).exists():
        fail(f"{a.lib} is not built (make bringup builds it)")
    Bringup(a.lib)  # loads, and names its codes, before the simulator starts
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH; the bring-up bench runs the logic on Icarus Verilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        fail("cocotb is not installed (pip install cocotb)")
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "model"), str(ROOT / "benches")]
    from rtl import sources, junit_failures  # the logic's sources and test results, as the rtl bench reads them

    t_wall = time.time()
    d = ROOT / "build" / "fw" / f"bringup_{a.corner}"
    d.mkdir(parents=True, exist_ok=True)
    res, xml = d / "cases.jsonl", d / "results.xml"
    res.unlink(missing_ok=True)
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel="sqc_logic", build_dir=d / "sim_build",
                     defines={"SQC_SIM": 1}, timescale=("1ns", "1ps"), always=True,
                     log_file=d / "build.log")
    except Exception as e:  # a build that fails is a bench that cannot run
        fail(f"Icarus build failed ({e}); see {d / 'build.log'}")
    env = {"SQC_CORNER": a.corner, "SQC_BRINGUP_RESULTS": str(res),
           "SQC_FW_LIB": str(Path(a.lib).resolve())}
    try:
        runner.test(test_module="test_bringup", hdl_toplevel="sqc_logic", build_dir=d / "sim_build",
                    test_dir=d, extra_env=env, results_xml=str(xml), seed=1, log_file=d / "sim.log")
    except Exception as e:
        fail(f"the bring-up cases could not run ({e}); see {d / 'sim.log'}")
    if not xml.exists() or not res.exists():
        fail(f"the bring-up cases left no results (simulator crash?); see {d / 'sim.log'}")
    ntests, raised = junit_failures(xml)
    cases = [json.loads(line) for line in res.read_text().splitlines() if line.strip()]

    bad = len(raised)
    print(f"bring-up at {a.corner}: {a.lib} on the logic (Icarus) around the plant "
          f"(tests/cases/plant_{a.corner}.toml)")
    for c in cases:
        r = c["end"]
        wrong = c["code"] != c["want"]
        print(f"case {c['case']}: code {c['code']} (want {c['want']}){'  WRONG' if wrong else ''}")
        print(f"  end state: {c['state']}, failure {c['fail']}, ready {r['ready']}, locked "
              f"{r['locked']}, band {r['band']}, tail {r['tail']}, trim {r['trim']}, sense "
              f"{r['sense']}, qflip {r['qflip']}, count {r['count']}, lol {r['lol']}, warn {r['warn']}, "
              f"trim {{coarse {r['trim'] >> 6}, fine {r['trim'] & 63}}}, coarse chosen {r['coarse']}, "
              f"flips {r['flip_q']} / {r['flip_qb']}, "
              f"amplitude code {r['amp']}, amplitude low {r['amp_low']}")
        print(f"  polls {r['polls']} (lock at poll {r['lock_polls'] or '-'}), waits {r['waited_us']} us, "
              f"{c['t_us']:.2f} us of simulated time from the restart, {c['accesses']} APB transfers")
        for m in c["misses"]:
            print(f"  miss: {m}")
        bad += int(wrong) + len(c["misses"])
    for m in raised:
        print(f"raised: {m}")
    want_cases = 3
    if len(cases) != want_cases:
        print(f"miss: {len(cases)} cases ran, {want_cases} expected")
        bad += 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")
    print(f"failures = {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
