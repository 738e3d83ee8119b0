# ==========================================================================
# test_trim.py: I/Q trim bench, flip codes and their midpoint
# ==========================================================================
import random

import cocotb

from sqc_tb import A_CTRL, A_OVR, A_TRIMF, Checks, Harness, new_plant, val

TRIM_BUDGET = 750  # reference cycles: 6 us (plan: Modes)


class TrimTrace:
    """The trim's span and chop phases. On entering IQ_TRIM the plant's I/Q detector draws its
    noise from a generator of its own, seeded from the case's seed: the trim's decisions then
    depend on the case alone, not on how many cycles the start-up took before it."""

    def __init__(self, h, seed=None):
        self.seed = seed
        self.t_in = self.t_out = None
        self.chops = []  # chop values in the order they appeared during IQ_TRIM
        h.hooks.append(self)

    def __call__(self, h, k):
        if not h.dut.rst_n.value:
            return
        s = h.state()
        if s == "IQ_TRIM":
            if self.t_in is None:
                self.t_in = k
                if self.seed is not None:
                    h.plant.det.rng = random.Random(f"{self.seed}/trim")
            c = val(h.dut.chop)
            if not self.chops or self.chops[-1] != c:
                self.chops.append(c)
        elif self.t_in is not None and self.t_out is None:
            self.t_out = k


async def calibrate(dut, ctrl=None, ovr=None, limit=2500, **kw):
    h = Harness(dut, new_plant(**kw))
    tr = TrimTrace(h, kw.get("seed"))
    await h.start()
    if ovr is not None:
        await h.write(A_OVR, ovr)
    if ctrl is not None:
        await h.write(A_CTRL, ctrl)
    await h.until(lambda: h.state() in ("READY", "FAIL"), limit)
    return h, tr


async def trimmed(dut, chk, label, **kw):
    h, tr = await calibrate(dut, **kw)
    p = h.plant
    st = await h.status()
    f = await h.read(A_TRIMF)
    fq, fqb = f & 63, (f >> 8) & 63
    t = val(dut.trim)
    e = p.det.error(t)
    chk(f"{label}: ready", st["ready"], f"state {st['state']}, failure {st['fail']}")
    chk(f"{label}: error after trim within one step", abs(e) <= p.det.step,
        f"code {t} (null {p.det.null_code():.2f}), {e:+.3f} deg against {p.det.step} deg; "
        f"flips Q {fq}, Qb {fqb}, offset {p.det.off:+.2f} deg")
    n = (tr.t_out or h.k) - (tr.t_in or h.k)
    chk(f"{label}: trim within 6 us", 0 < n <= TRIM_BUDGET, f"{n} cycles = {n * 8e-3:.2f} us")
    chk(f"{label}: chop phase Q, then Qb", tr.chops[:2] == [0, 1], f"chop {tr.chops}")
    h.task.cancel()
    return h


@cocotb.test()
async def trim_each_corner(dut):
    chk = Checks("trim", dut)
    for corner in ("tt", "ss", "ff"):
        await trimmed(dut, chk, f"{corner}, stated offset and error", corner=corner, seed=71)


@cocotb.test()
async def trim_offsets_and_errors(dut):
    """Design review R3: the midpoint cancels the offset, either sign and twice the budget."""
    chk = Checks("trim", dut)
    for i, (off, e0) in enumerate(((-1.0, -1.18), (2.0, -1.18), (-2.0, 4.0), (0.0, 8.0),
                                   (1.0, -9.0))):
        await trimmed(dut, chk, f"tt, offset {off:+.1f} deg, untrimmed {e0:+.2f} deg",
                      corner="tt", seed=80 + i, det_offset_deg=off, untrimmed_deg=e0)


@cocotb.test()
async def trim_out_of_range(dut):
    """An error past the trim's reach: no flip from one end to the other, TRIM_RANGE."""
    chk = Checks("trim", dut)
    for e0 in (14.0, -14.0):
        h, tr = await calibrate(dut, corner="tt", seed=90, untrimmed_deg=e0)
        st = await h.status()
        chk(f"untrimmed {e0:+.1f} deg (range {32 * h.plant.det.step:.1f}): failure TRIM_RANGE",
            st["fail"] == "TRIM_RANGE" and st["state"] == "FAIL" and not st["ready"],
            f"state {st['state']}, failure {st['fail']}")
        h.task.cancel()


@cocotb.test()
async def trim_skipped(dut):
    """Detector off, or the trim overridden: no search, ready with the code given."""
    chk = Checks("trim", dut)
    h, tr = await calibrate(dut, ctrl=1 << 4, corner="tt", seed=95)
    st = await h.status()
    chk("detector off: ready, mid code, detector powered down",
        st["ready"] and val(dut.trim) == 32 and val(dut.det_en) == 0 and tr.chops in ([], [0]),
        f"state {st['state']}, trim {val(dut.trim)}, det_en {val(dut.det_en)}, chop {tr.chops}")
    h.task.cancel()
    h, tr = await calibrate(dut, ctrl=1 << 2, ovr=17 << 8, corner="tt", seed=96)
    st = await h.status()
    chk("trim override 17: ready with code 17", st["ready"] and val(dut.trim) == 17 and tr.chops in ([], [0]),
        f"state {st['state']}, trim {val(dut.trim)}, chop {tr.chops}")
    h.task.cancel()
