# ==========================================================================
# test_bringup.py: the C bring-up on the logic, closed around the plant
# ==========================================================================
# Run by model/sqc_bringup.py (make bringup), not by the rtl bench. sqc_bringup() runs in a
# bridge thread; its register callbacks are APB transfers on the reference clock and its wait
# is simulated time, each resumed from that thread, so the plant and the logic run on while
# the firmware waits and polls. One record a case in $SQC_BRINGUP_RESULTS.
import json
import os

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from sqc_bringup import Bringup
from sqc_plant import Plant
from sqc_tb import A_CTRL, FAILS, STATES, TRIM_E_BUDGET, Harness, new_plant, val

CTRL_RESTART = 1 << 8
PAST_REACH_PCT = 0.5  # % of C_m: the tanks' difference past the trim's reach from its mid code
AMP_OVER = 1.1        # the swing at the DAC's code 0 as a multiple of the peak detector's target


def cases(corner):
    p = Plant(corner)
    lo, hi = p.det.reach_pct()
    m = lo + PAST_REACH_PCT  # the trim reaches lo down from its mid code: this is past it
    amp = p.amp
    scale = AMP_OVER * amp.target / amp.swing[0]
    return [
        ("normal start", dict(seed=301), "OK"),
        (f"trim out of range (tanks {m:+.2f} % of C_m apart, untrimmed {m * p.det.k:+.1f} deg; "
         f"the trim reaches -{lo:.2f} / +{hi:.2f} % from its mid code)",
         dict(seed=302, mismatch_pct=m), "TRIM_RANGE"),
        (f"no amplitude code meets the target (swing x {scale:.2f}: {scale * amp.swing[0]:.2f} V at "
         f"code 0 against {amp.target:.2f} V)", dict(seed=303, amp_scale=scale), "AMP_RANGE"),
    ]


@cocotb.test()
async def bringup_cases(dut):
    corner = os.environ.get("SQC_CORNER", "tt")
    fw = Bringup()
    for label, kw, want in cases(corner):
        h = Harness(dut, new_plant(corner=corner, **kw))
        await h.start()
        seen = dict(accesses=0, t_restart=None)

        async def apb(addr, data=None):
            seen["accesses"] += 1
            if addr == A_CTRL and data is not None and data & CTRL_RESTART:
                seen["t_restart"] = get_sim_time("ns")
            return await h.apb(addr, data)

        async def wait(us):
            await Timer(us, unit="us")

        apb_b, wait_b = resume(apb), resume(wait)
        code, end = await bridge(fw.run)(
            read=lambda addr: apb_b(addr),
            write=lambda addr, data: apb_b(addr, data)[1],
            wait_us=wait_b)
        t_end = get_sim_time("ns")

        # the end state against the logic's own outputs and the plant
        misses = []
        p = h.plant
        if code != "OK" and end["ready"]:
            misses.append("ready set with a failure code")
        if end["amp"] != val(dut.amp_code):
            misses.append(f"end amplitude code {end['amp']} against the logic's {val(dut.amp_code)}")
        if code == "OK" and end["amp"] != p.amp.best_code():
            misses.append(f"amplitude code {end['amp']}, the plant's largest below the target {p.amp.best_code()}")
        if end["band"] != val(dut.band) or end["trim"] != val(dut.trim) or end["qflip"] != val(dut.qflip):
            misses.append(f"end codes band {end['band']} trim {end['trim']} qflip {end['qflip']} against "
                          f"the logic's outputs {val(dut.band)}, {val(dut.trim)}, {val(dut.qflip)}")
        u = dut.u_trim
        if (end["coarse"], end["flip_q"], end["flip_qb"]) != (val(u.coarse), val(u.flip_q), val(u.flip_qb)):
            misses.append(f"coarse code {end['coarse']}, flips {end['flip_q']} / {end['flip_qb']} against "
                          f"the logic's {val(u.coarse)}, {val(u.flip_q)} / {val(u.flip_qb)}")
        if code == "OK":
            f_fb = p.f_osc(p.band) / 32
            if abs(f_fb / 125e6 - 1) >= 1e-4:
                misses.append(f"ready but fb at {f_fb / 1e6:.4f} MHz")
            if not p.order_ok(val(dut.qflip)):
                misses.append("ready with the outputs out of order (I, Q, Ib, Qb)")
            if abs(p.det.error(val(dut.trim))) > TRIM_E_BUDGET:
                misses.append(f"ready with {p.det.error(val(dut.trim)):+.3f} deg after trim "
                              f"(budget {TRIM_E_BUDGET} deg)")
            if not val(dut.ready):
                misses.append("the logic's ready output is low")
        if seen["t_restart"] is None:
            misses.append("no restart written")
        rec = dict(case=label, want=want, code=code, end=end,
                   state=STATES[end["state"]] if end["state"] < len(STATES) else "?",
                   fail=FAILS[end["fail"]] if end["fail"] < len(FAILS) else "?",
                   t_us=(t_end - (seen["t_restart"] or t_end)) / 1e3, accesses=seen["accesses"],
                   misses=misses)
        (dut._log.info if code == want and not misses else dut._log.error)(json.dumps(rec))
        path = os.environ.get("SQC_BRINGUP_RESULTS")
        if path:
            with open(path, "a") as fh:
                fh.write(json.dumps(rec) + "\n")
        h.task.cancel()
