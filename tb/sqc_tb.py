# ==========================================================================
# sqc_tb.py: harness, APB driver and check log of the logic benches
# ==========================================================================
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from sqc_plant import F_REF, Plant  # noqa: E402

# sequencer states and failure codes (rtl/sqc_seq.sv, STATUS register)
# (by code: AMP_CAL, code 9, runs between BIAS_WAIT and SENSE)
STATES = ["RESET", "BIAS_WAIT", "SENSE", "BAND_SEARCH", "LOOP_ACQ", "LOCKED", "IQ_TRIM",
          "READY", "FAIL", "AMP_CAL"]
FAILS = ["none", "BAND", "LOCK_TIMEOUT", "TRIM_RANGE", "SENSE", "AMP_RANGE"]
A_CTRL, A_OVR, A_STATUS, A_CODES, A_TRIMF, A_AMP = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
OUTPUTS = ["prdata", "pready", "pslverr", "band", "tband", "trim", "qflip", "force_vc", "cp_en",
           "icp", "chop", "det_en", "amp_code", "ready"]
AMP_RESET = 16  # amp_code from reset, and the AMP register's override code
TRIM_RESET = (8 << 6) | 32  # the full trim code {coarse, fine} from reset: {8, 32}
# the error left after the trim, deg: the error budget's quantisation (architecture: Trim, second
# cut). The gate before the segmented trim was one step of the old plant, 0.30-0.46 deg; one fine
# step now (0.09-0.19 deg) is under the comparator noise's reach (0.17 deg a decision)
TRIM_E_BUDGET = 0.25


class Checks:
    """Every check of a bench, one JSON line each in $SQC_RTL_RESULTS (read by benches/rtl.py)."""

    def __init__(self, bench, dut):
        self.bench = bench
        self.log = dut._log
        self.path = os.environ.get("SQC_RTL_RESULTS")

    def __call__(self, case, ok, detail=""):
        ok = bool(ok)
        rec = {"bench": self.bench, "case": case, "ok": ok, "detail": str(detail)}
        if self.path:
            with open(self.path, "a") as fh:
                fh.write(json.dumps(rec) + "\n")
        (self.log.info if ok else self.log.error)(f"{'ok  ' if ok else 'MISS'} {case}: {detail}")
        return ok


def val(sig):
    """An output's value as an int; an unknown bit raises (no check passes on X)."""
    v = sig.value
    if not v.is_resolvable:
        raise ValueError(f"{sig._name} is unknown: {v}")
    return int(v)


class Harness:
    """The DUT's clocks and analog inputs, from a Plant stepped once a reference period."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.hooks = []      # called once a period, after its edges, with (harness, k)
        self.k = 0
        self.task = None
        self.carry = []      # edges the plant gave past the end of their period (fb and dn
                             # delayed by a static offset or jitter), driven in the next

    def _init_inputs(self):
        d = self.dut
        for s in ("clk_ref", "d16", "fb", "up", "dn", "sense", "dec", "near_lo", "near_hi", "pk",
                  "psel", "penable", "pwrite"):
            getattr(d, s).value = 0
        d.paddr.value = 0
        d.pwdata.value = 0

    async def start(self, reset_cycles=4):
        """Drive every input, hold reset for reset_cycles periods, release it, keep running."""
        self._init_inputs()
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.t_base = get_sim_time("ps")
        self.task = cocotb.start_soon(self._loop())
        await ClockCycles(self.dut.clk_ref, reset_cycles)
        await FallingEdge(self.dut.clk_ref)
        self.dut.rst_n.value = 1

    def controls(self):
        d = self.dut
        if not d.rst_n.value:
            return dict(band=0, force=1, cp_en=0, trim=TRIM_RESET, chop=0, qflip=0, det_en=1,
                        amp_code=AMP_RESET)
        return dict(band=val(d.band), force=val(d.force_vc), cp_en=val(d.cp_en), trim=val(d.trim),
                    chop=val(d.chop), qflip=val(d.qflip), det_en=val(d.det_en),
                    amp_code=val(d.amp_code))

    async def _loop(self):
        d = self.dut
        sig = {n: getattr(d, n) for n in ("clk_ref", "d16", "fb", "up", "dn", "sense", "dec",
                                          "near_lo", "near_hi", "pk")}
        sig["ref"] = d.clk_ref
        while True:
            # this period's edges in time order, the period's end a hard stop: an edge due
            # later is carried into the next period, so that the next reference edge is never
            # driven late (design note: logic, the plant's late edges held the reference back)
            t_end = self.t_base + round((self.k + 1) / F_REF * 1e12)
            ev = sorted(self.carry + self.plant.cycle(**self.controls()), key=lambda e: e[0])
            self.carry = []
            for t, name, v in ev:
                t_ps = self.t_base + round(t * 1e12)
                if t_ps >= t_end:
                    self.carry.append((t, name, v))
                    continue
                now = get_sim_time("ps")
                if t_ps > now:
                    await Timer(t_ps - now, unit="ps")
                sig[name].value = v
            # the rest of the period
            now = get_sim_time("ps")
            if t_end > now:
                await Timer(t_end - now, unit="ps")
            for h in self.hooks:
                h(self, self.k)
            self.k += 1

    async def cycles(self, n):
        await ClockCycles(self.dut.clk_ref, n)

    def state(self):
        return STATES[val(self.dut.u_seq.state)]

    async def until(self, cond, limit):
        """Wait until cond() holds at a reference edge, at most limit periods; True if it did."""
        for _ in range(limit):
            await RisingEdge(self.dut.clk_ref)
            await ReadOnly()
            if cond():
                await FallingEdge(self.dut.clk_ref)
                return True
        await FallingEdge(self.dut.clk_ref)
        return False

    # ---- APB (pclk = clk_ref) --------------------------------------------------------------
    async def apb(self, addr, data=None):
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = int(data is not None)
        d.paddr.value = addr
        d.pwdata.value = data or 0
        await FallingEdge(d.clk_ref)
        d.penable.value = 1
        await RisingEdge(d.clk_ref)
        await ReadOnly()
        rdata, err = val(d.prdata), val(d.pslverr)
        await FallingEdge(d.clk_ref)
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        return rdata, err

    async def read(self, addr):
        return (await self.apb(addr))[0]

    async def write(self, addr, data):
        return (await self.apb(addr, data))[1]

    async def status(self):
        s = await self.read(A_STATUS)
        return dict(ready=s & 1, lol=(s >> 1) & 1, warn=(s >> 2) & 1, locked=(s >> 3) & 1,
                    state=STATES[(s >> 4) & 15] if ((s >> 4) & 15) < len(STATES) else "?",
                    fail=FAILS[(s >> 8) & 7] if ((s >> 8) & 7) < len(FAILS) else "?",
                    sense=(s >> 11) & 1, qflip=(s >> 12) & 1, amp_low=(s >> 13) & 1)

    async def codes(self):
        """The codes in force: CODES (band, tail, the last count, the amplitude code) and the
        full trim code {coarse, fine} from TRIMF[29:20]."""
        c = await self.read(A_CODES)
        f = await self.read(A_TRIMF)
        return dict(band=c & 15, tail=(c >> 4) & 15, trim=(f >> 20) & 1023, count=(c >> 16) & 1023,
                    amp=(c >> 26) & 31)

    async def trimf(self):
        """TRIMF: the fine flip codes of chop phases Q and Qb, the coarse code the search chose
        and the full trim code in force."""
        f = await self.read(A_TRIMF)
        return dict(flip_q=f & 63, flip_qb=(f >> 8) & 63, coarse=(f >> 16) & 15,
                    trim=(f >> 20) & 1023)


def new_plant(**kw):
    return Plant(**kw)
