# ==========================================================================
# test_regs.py: APB registers bench, reset, overrides and status
# ==========================================================================
import sys

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from sqc_tb import (A_AMP, A_CODES, A_CTRL, A_OVR, A_STATUS, A_TRIMF, AMP_RESET, OUTPUTS, ROOT,
                    TRIM_RESET, Checks, Harness, new_plant, val)

sys.path.insert(0, str(ROOT / "rtl"))
from gen_tail_map import read_map  # noqa: E402  the table the SPICE benches read

OVR_RESET = (4 << 24) | (TRIM_RESET << 8)  # pump code 4, trim {8, 32}
OVR_BITS = 0x0713_FFFF  # band, tail, trim [17:8], qflip [20], pump code [26:24]
AMP_REG_RESET = (8 << 8) | AMP_RESET  # settling wait 8 cycles, override code 16
TRIMF_RESET = (TRIM_RESET << 20) | (8 << 16)  # trim {8, 32} in force, the coarse code 8, flips 0


def unknown(dut):
    """Outputs with an X or Z bit."""
    return [f"{n}={getattr(dut, n).value}" for n in OUTPUTS
            if not getattr(dut, n).value.is_resolvable]


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is known from the moment reset is asserted, through reset and after it."""
    chk = Checks("regs", dut)
    h = Harness(dut, new_plant(corner="tt", seed=201))
    h._init_inputs()
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    chk("reset asserted, no clock edge yet: outputs known", not unknown(dut), unknown(dut))
    chk("reset asserted: amplitude code 16", val(dut.amp_code) == AMP_RESET, f"{val(dut.amp_code)}")
    await Timer(1, unit="ns")
    await h.start(reset_cycles=6)
    bad = []
    for k in range(300):  # through BIAS_WAIT into SENSE and BAND_SEARCH
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        u = unknown(dut)
        if u:
            bad.append((k, u))
    chk("300 cycles after reset: outputs known at every edge", not bad, bad[:3])
    want = dict(band=None, trim=TRIM_RESET, qflip=0, force_vc=1, cp_en=0, icp=4, chop=0, det_en=1,
                amp_code=None, ready=0, pready=1, pslverr=0, prdata=0)
    got = {n: val(getattr(dut, n)) for n in want}
    chk("reset values of the controls", all(want[n] is None or got[n] == want[n] for n in want), got)
    u = dut.u_trim
    tg = dict(coarse=val(u.coarse), flip_q=val(u.flip_q), flip_qb=val(u.flip_qb), trim=val(u.trim))
    chk("reset values of the trim search's registers: coarse 8, flips 0, code {8, 32}",
        tg == dict(coarse=8, flip_q=0, flip_qb=0, trim=TRIM_RESET), tg)
    h.task.cancel()


@cocotb.test()
async def register_access(dut):
    chk = Checks("regs", dut)
    h = Harness(dut, new_plant(corner="tt", seed=202))
    await h.start()
    r = {a: await h.read(a) for a in (A_CTRL, A_OVR, A_AMP, A_CODES, A_TRIMF)}
    chk("reset: CTRL 0, OVR pump code 4 and trim {8, 32}", r[A_CTRL] == 0 and r[A_OVR] == OVR_RESET,
        f"CTRL {r[A_CTRL]:#x}, OVR {r[A_OVR]:#x}")
    chk("reset: AMP settling wait 8, override code 16", r[A_AMP] == AMP_REG_RESET, f"AMP {r[A_AMP]:#x}")
    chk("reset: TRIMF trim {8, 32}, coarse code 8, flips 0; CODES [15:8] reads 0",
        r[A_TRIMF] == TRIMF_RESET and (r[A_CODES] >> 8) & 255 == 0,
        f"CODES {r[A_CODES]:#x}, TRIMF {r[A_TRIMF]:#x}")
    for pat in (0xFFFF_FFFF, 0x0000_0A15, 0x0000_150A):
        await h.write(A_AMP, pat)
        got = await h.read(A_AMP)
        chk(f"AMP write {pat:#010x} reads back its fields", got == pat & 0x1F1F, f"{got:#010x}")
    await h.write(A_AMP, AMP_REG_RESET)
    for pat in (0xFFFF_FFFF, 0x0102_A5A5, 0x0410_5A5A):
        await h.write(A_OVR, pat)
        got = await h.read(A_OVR)
        chk(f"OVR write {pat:#010x} reads back its fields", got == pat & OVR_BITS, f"{got:#010x}")
    await h.write(A_OVR, OVR_RESET)
    for pat in (0x3F, 0x2A, 0x15):
        await h.write(A_CTRL, pat)
        got = await h.read(A_CTRL)
        chk(f"CTRL write {pat:#x} reads back", got == pat, f"{got:#x}")
    await h.write(A_CTRL, 0)
    before = [await h.read(a) for a in (A_CODES, A_TRIMF)]
    err = [await h.write(a, 0xFFFF_FFFF) for a in (A_CODES, A_TRIMF)]
    after = [await h.read(a) for a in (A_CODES, A_TRIMF)]
    chk("CODES and TRIMF are read-only", before == after and err == [0, 0], f"{before} -> {after}")
    for a in (0x18, 0x20, 0x3C, 0xFC):
        d, e = await h.apb(a)
        e2 = await h.write(a, 0x1234)
        chk(f"unmapped {a:#04x}: PSLVERR, reads 0", e == 1 and e2 == 1 and d == 0, f"data {d:#x} err {e}/{e2}")
    d, e = await h.apb(A_STATUS)
    chk("mapped address: no PSLVERR", e == 0, f"err {e}")
    h.task.cancel()


@cocotb.test()
async def overrides(dut):
    chk = Checks("regs", dut)
    tails = read_map()
    h = Harness(dut, new_plant(corner="tt", seed=203))
    await h.start()
    await h.write(A_CTRL, 1)  # band override
    bad = []
    for b in range(16):
        await h.write(A_OVR, OVR_RESET | b)
        await h.cycles(1)
        c = await h.codes()
        if val(dut.band) != b or val(dut.tband) != tails[b] or c["band"] != b or c["tail"] != tails[b]:
            bad.append((b, val(dut.band), val(dut.tband), c))
    chk("band override: every band, tail code from spice/sqc_tail_map.txt", not bad, bad)
    await h.write(A_CTRL, 1 | 2)  # and tail-map bypass
    bad = []
    for b, t in ((3, 12), (12, 3), (15, 0), (0, 15)):
        await h.write(A_OVR, OVR_RESET | b | (t << 4))
        await h.cycles(2)  # the tail code leaves through a flop: one reference cycle after band
        if val(dut.band) != b or val(dut.tband) != t:
            bad.append((b, t, val(dut.band), val(dut.tband)))
    chk("tail-map bypass: tail code from the register", not bad, bad)
    await h.write(A_CTRL, 4)  # trim override
    bad = []
    for t in (0, 1, 63, 64, 511, 512, 575, 960, 1023):  # {0, 0} .. {15, 63}, both segments
        await h.write(A_OVR, OVR_RESET & ~(1023 << 8) | (t << 8))
        await h.cycles(1)
        if val(dut.trim) != t or (await h.codes())["trim"] != t:
            bad.append((t, val(dut.trim)))
    chk("trim override: the full code {coarse, fine} from the register", not bad, bad)
    await h.write(A_CTRL, 8)  # qflip override
    bad = []
    for q in (1, 0, 1):
        await h.write(A_OVR, OVR_RESET | (q << 20))
        await h.cycles(1)
        st = await h.status()
        if val(dut.qflip) != q or st["qflip"] != q:
            bad.append((q, val(dut.qflip)))
    chk("qflip override: the polarity from the register", not bad, bad)
    bad = []
    for c in range(8):
        await h.write(A_OVR, (OVR_RESET & ~(7 << 24)) | (c << 24))
        await h.cycles(1)
        if val(dut.icp) != c:
            bad.append((c, val(dut.icp)))
    chk("pump current code: all eight codes", not bad, bad)
    await h.write(A_CTRL, 16)
    await h.cycles(1)
    off = val(dut.det_en)
    await h.write(A_CTRL, 0)
    await h.cycles(1)
    chk("detector off: det_en follows", off == 0 and val(dut.det_en) == 1, f"{off}, then {val(dut.det_en)}")
    h.task.cancel()


@cocotb.test()
async def status_and_restart(dut):
    """A failure, its code in STATUS, a restart that clears it; the sticky loss-of-lock flag and
    its write-1 clear."""
    chk = Checks("regs", dut)
    h = Harness(dut, new_plant(corner="tt", seed=204, f_scale=1.15))
    await h.start()
    await h.until(lambda: h.state() in ("READY", "FAIL"), 2500)
    st = await h.status()
    chk("bands out of reach: STATUS reads FAIL, BAND, not ready",
        st["state"] == "FAIL" and st["fail"] == "BAND" and not st["ready"], st)
    h.plant.f_scale = 1.0
    await h.write(A_CTRL, 1 << 8)  # restart
    await h.cycles(3)
    st = await h.status()
    chk("restart: failure cleared, sequence from the start",
        st["fail"] == "none" and st["state"] in ("BIAS_WAIT",), st)
    await h.until(lambda: h.state() in ("READY", "FAIL"), 2500)
    st = await h.status()
    c = await h.codes()
    chk("after restart: ready, codes reported", st["ready"] and c["band"] == val(dut.band)
        and c["trim"] == val(dut.trim) and abs(c["count"] - 256) <= 4, {**st, **c})
    chk("restart pulse reads back 0", ((await h.read(A_CTRL)) >> 8) & 1 == 0, "")
    h.plant.fb_ratio = 1.02
    await h.until(lambda: val(dut.u_lock.lol) == 1, 300)
    h.plant.fb_ratio = None
    await h.cycles(4)
    s1 = await h.status()
    await h.write(A_STATUS, 0)
    s2 = await h.status()
    await h.write(A_STATUS, 2)
    s3 = await h.status()
    chk("loss of lock: sticky, kept by a written 0, cleared by a written 1",
        s1["lol"] == 1 and s2["lol"] == 1 and s3["lol"] == 0, f"{s1['lol']}, {s2['lol']}, {s3['lol']}")
    h.task.cancel()
