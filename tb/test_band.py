# ==========================================================================
# test_band.py: band search bench, counts across clocks and bands
# ==========================================================================
import random
import sys

import cocotb

from sqc_tb import ROOT, Checks, Harness, new_plant, val

sys.path.insert(0, str(ROOT / "rtl"))
from gen_tail_map import read_map  # noqa: E402  the table the SPICE benches read

SEARCH_BUDGET = 750  # reference cycles: 6 us (plan: Modes)


class Counts:
    """Every count the band search takes, with the plant's ideal count at that moment."""

    def __init__(self, h):
        self.rec = []  # (band, count, ideal)
        self.t_in = self.t_out = None
        h.hooks.append(self)

    def __call__(self, h, k):
        d, p = h.dut, h.plant
        if not d.rst_n.value:
            return
        s = h.state()
        if s == "BAND_SEARCH" and self.t_in is None:
            self.t_in = k
        if s != "BAND_SEARCH" and self.t_in is not None and self.t_out is None:
            self.t_out = k
        if val(d.u_bs.cnt_done):
            ideal = p.f_osc(p.band) / 16.0 * 128 / 125e6
            self.rec.append((p.band, val(d.u_bs.u_cnt.count), ideal))


async def search(dut, limit=1200, **kw):
    h = Harness(dut, new_plant(**kw))
    c = Counts(h)
    await h.start()
    await h.until(lambda: h.state() not in ("RESET", "BIAS_WAIT", "AMP_CAL", "SENSE", "BAND_SEARCH"),
                  limit)
    return h, c


@cocotb.test()
async def nearest_band_each_corner(dut):
    chk = Checks("band", dut)
    for corner in ("tt", "ss", "ff"):
        h, c = await search(dut, corner=corner, seed=5)
        p = h.plant
        vm = p.v_mid
        ideal = [p.tun.count(b, vm) for b in range(16)]
        best = min(range(16), key=lambda b: abs(ideal[b] - 256))
        got = val(dut.band)
        # either of two bands within a count of each other is the nearer one
        ok = abs(abs(ideal[got] - 256) - abs(ideal[best] - 256)) <= 1.0
        chk(f"{corner}: nearest band", ok and h.state() == "LOOP_ACQ",
            f"band {got} ({ideal[got]:.1f} counts), nearest {best} ({ideal[best]:.1f}); state {h.state()}")
        bad = [(b, n, round(i, 2)) for b, n, i in c.rec if abs(n - i) > 1.0]
        chk(f"{corner}: every count within one of f_tap x 128 / f_ref", not bad and c.rec,
            f"{len(c.rec)} counts; off: {bad}")
        chk(f"{corner}: binary search then compare, at most 5 counts", 4 <= len(c.rec) <= 5,
            f"bands counted {[b for b, _, _ in c.rec]}")
        n = (c.t_out or h.k) - (c.t_in or h.k)
        chk(f"{corner}: search within 6 us", 0 < n <= SEARCH_BUDGET, f"{n} cycles = {n * 8e-3:.2f} us")
        chk(f"{corner}: tail code follows the map", val(dut.tband) == read_map()[got],
            f"band {got}, tail {val(dut.tband)}, map {read_map()[got]} (spice/sqc_tail_map.txt)")
        h.task.cancel()


@cocotb.test()
async def r5_tap_off_frequency(dut):
    """Design review R5: the tap at 250 MHz (1 +- 5 %) with random phase; count = 256 (1 + d) +- 1."""
    chk = Checks("band", dut)
    rng = random.Random(505)
    deltas = [-0.05, -0.025, 0.0, 0.025, 0.05] + [rng.uniform(-0.05, 0.05) for _ in range(3)]
    for i, dl in enumerate(deltas):
        h, c = await search(dut, corner="tt", seed=600 + i, tap_hz=250e6 * (1 + dl),
                            phase0=rng.random(), jitter_ps=5.0)
        want = 256 * (1 + dl)
        bad = [n for _, n, _ in c.rec if abs(n - want) > 1.0]
        chk(f"R5: tap {250 * (1 + dl):.2f} MHz ({dl * 100:+.2f} %)", c.rec and not bad,
            f"counts {[n for _, n, _ in c.rec]} against {want:.2f}")
        h.task.cancel()


@cocotb.test()
async def target_outside_every_band(dut):
    """The whole band table moved past 4.0 GHz either way: BAND, never ready."""
    chk = Checks("band", dut)
    for scale, end in ((1.15, 15), (0.85, 0)):
        h, c = await search(dut, corner="tt", seed=7, f_scale=scale)
        st = await h.status()
        chk(f"bands x {scale}: failure BAND", st["fail"] == "BAND" and st["state"] == "FAIL",
            f"state {st['state']}, failure {st['fail']}, counts {[n for _, n, _ in c.rec]}")
        chk(f"bands x {scale}: left at the nearer end band", val(dut.band) == end, f"band {val(dut.band)}")
        chk(f"bands x {scale}: pump never on", val(dut.cp_en) == 0, f"cp_en {val(dut.cp_en)}")
        h.task.cancel()


@cocotb.test()
async def tap_stopped(dut):
    """No tap edges (the divider does not run): the count times out, BAND."""
    chk = Checks("band", dut)
    h, c = await search(dut, corner="tt", seed=8, tap_hz=0.0)
    st = await h.status()
    chk("tap stopped: failure BAND", st["fail"] == "BAND" and st["state"] == "FAIL",
        f"state {st['state']}, failure {st['fail']}")
    h.task.cancel()
