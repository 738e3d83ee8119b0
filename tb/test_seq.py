# ==========================================================================
# test_seq.py: sequencer bench, start-up order and sense reads
# ==========================================================================
import cocotb

from sqc_tb import A_CTRL, Checks, Harness, new_plant, val

READY_BUDGET = 2000  # reference cycles: ready within 16 us of reset (plan: Modes)
AMP_BUDGET = 250     # reference cycles: the amplitude step within 2 us
ORDER = ["RESET", "BIAS_WAIT", "AMP_CAL", "SENSE", "BAND_SEARCH", "LOOP_ACQ", "LOCKED", "IQ_TRIM",
         "READY"]


class Trace:
    """States in the order entered, and the sense checks as they finish."""

    def __init__(self, h):
        self.states = []       # (period, state)
        self.pairs = []        # (period, ok, first read, qflip after, plant's rotation sense)
        self.bs_ctrl_bad = 0   # periods in BAND_SEARCH with the pump on or vc free
        h.hooks.append(self)

    def __call__(self, h, k):
        d = h.dut
        if not d.rst_n.value:
            return
        s = h.state()
        if not self.states or self.states[-1][1] != s:
            self.states.append((k, s))
        if s == "BAND_SEARCH" and (val(d.force_vc) != 1 or val(d.cp_en) != 0):
            self.bs_ctrl_bad += 1
        if val(d.u_sense.done):
            self.pairs.append((k, val(d.u_sense.ok), val(d.u_sense.value), val(d.qflip),
                               int(h.plant.rot_lag)))


async def run_to_end(dut, limit=READY_BUDGET + 500, **kw):
    h = Harness(dut, new_plant(**kw))
    tr = Trace(h)
    await h.start()
    k0 = h.k
    await h.until(lambda: h.state() in ("READY", "FAIL"), limit)
    return h, tr, h.k - k0


@cocotb.test()
async def start_up_each_corner(dut):
    chk = Checks("seq", dut)
    for corner in ("tt", "ss", "ff"):
        h, tr, n = await run_to_end(dut, corner=corner, seed=11)
        st = await h.status()
        names = [s for _, s in tr.states]
        chk(f"{corner}: ready", st["ready"] and st["fail"] == "none", f"state {st['state']}, failure {st['fail']}")
        chk(f"{corner}: states in the plan's order", names == ORDER, " -> ".join(names))
        chk(f"{corner}: ready within 16 us", n <= READY_BUDGET, f"{n} cycles = {n * 8e-3:.2f} us")
        t_bias = [k for k, s in tr.states if s == "AMP_CAL"]
        t_rst = [k for k, s in tr.states if s == "BIAS_WAIT"]
        ok = t_bias and t_rst and t_bias[0] - t_rst[0] >= 125
        chk(f"{corner}: bias wait of 1 us", ok, f"{(t_bias[0] - t_rst[0]) if ok else '-'} cycles")
        t_sense = [k for k, s in tr.states if s == "SENSE"]
        n_amp = t_sense[0] - t_bias[0] if t_bias and t_sense else None
        chk(f"{corner}: amplitude step within 2 us", n_amp is not None and n_amp <= AMP_BUDGET,
            f"{n_amp} cycles = {n_amp * 8e-3:.2f} us" if n_amp is not None else "no AMP_CAL or SENSE")
        best = h.plant.amp.best_code()
        chk(f"{corner}: amplitude code the largest below the target", val(dut.amp_code) == best
            and st["amp_low"] == 0, f"code {val(dut.amp_code)}, plant's {best}, warning {st['amp_low']}")
        chk(f"{corner}: vc forced and pump off in band search", tr.bs_ctrl_bad == 0,
            f"{tr.bs_ctrl_bad} cycles otherwise")
        chk(f"{corner}: pump on, force off when ready", val(dut.cp_en) == 1 and val(dut.force_vc) == 0,
            f"cp_en {val(dut.cp_en)} force {val(dut.force_vc)}")
        f_fb = h.plant.f_osc(h.plant.band) / 32
        chk(f"{corner}: locked at 4.0 GHz", abs(f_fb / 125e6 - 1) < 1e-4,
            f"fb {f_fb / 1e6:.4f} MHz, vc {h.plant.vc:.3f} V")
        h.task.cancel()


@cocotb.test()
async def sense_order_both_starts(dut):
    """Second plan review, case 1: the output order through the sequencer's repeated reads."""
    chk = Checks("seq", dut)
    for lag in (True, False):
        start = "Q lagging (sense 1)" if lag else "Q leading (sense 0)"
        h, tr, n = await run_to_end(dut, corner="tt", seed=21, rot_lag=lag)
        st = await h.status()
        chk(f"case 1, {start}: ready", st["ready"], f"state {st['state']}, failure {st['fail']}")
        # the start, every band change and the trim each end in one read pair
        bands = sum(1 for _ in tr.pairs)
        chk(f"case 1, {start}: sense read at start, after each band change and after trim",
            bands >= 1 + 5 + 1, f"{bands} read pairs")
        chk(f"case 1, {start}: every pair agreed", all(p[1] for p in tr.pairs),
            f"{sum(1 for p in tr.pairs if not p[1])} disagreed")
        chk(f"case 1, {start}: qflip = not sense after every pair",
            all(p[3] == 1 - p[2] for p in tr.pairs), str([(p[2], p[3]) for p in tr.pairs]))
        flips = sum(1 for a, b in zip(tr.pairs, tr.pairs[1:]) if a[3] != b[3])
        chk(f"case 1, {start}: repeated reads never turn qflip", flips == 0, f"{flips} changes")
        chk(f"case 1, {start}: outputs run I, Q, Ib, Qb when ready",
            h.plant.order_ok(val(dut.qflip)), f"qflip {val(dut.qflip)}, rotation lag {lag}")
        h.task.cancel()


@cocotb.test()
async def sense_follows_rotation_change(dut):
    """The rotation reverses at every band change: each re-read sets qflip again."""
    chk = Checks("seq", dut)
    h, tr, n = await run_to_end(dut, corner="tt", seed=31, sense_mode="flip_on_band")
    st = await h.status()
    chk("rotation turned by band changes: ready", st["ready"], f"state {st['state']}, failure {st['fail']}")
    chk("rotation turned by band changes: qflip = not sense after every pair",
        all(p[3] == 1 - p[4] for p in tr.pairs), str([(p[4], p[3]) for p in tr.pairs]))
    chk("rotation turned by band changes: outputs run I, Q, Ib, Qb when ready",
        h.plant.order_ok(val(dut.qflip)), f"qflip {val(dut.qflip)}")
    h.task.cancel()


@cocotb.test()
async def sense_disagreement(dut):
    """A sense that reads differently twice (a marginal rotation): SENSE, never ready."""
    chk = Checks("seq", dut)
    h, tr, n = await run_to_end(dut, corner="tt", seed=41, sense_mode="flaky")
    st = await h.status()
    chk("flaky sense: failure SENSE", st["fail"] == "SENSE" and st["state"] == "FAIL",
        f"state {st['state']}, failure {st['fail']}")
    chk("flaky sense: ready never rose", all(s != "READY" for _, s in tr.states), "")
    h.task.cancel()


@cocotb.test()
async def restart_mid_search(dut):
    """A restart written while the band search counts: the sequence starts again and ends ready."""
    chk = Checks("seq", dut)
    for wait in (40, 250):  # into the first count's window, and into a later step
        h = Harness(dut, new_plant(corner="tt", seed=51 + wait))
        tr = Trace(h)
        await h.start()
        await h.until(lambda: h.state() == "BAND_SEARCH", 400)
        await h.cycles(wait)
        await h.write(A_CTRL, 1 << 8)
        await h.until(lambda: h.state() in ("READY", "FAIL"), READY_BUDGET + 500)
        st = await h.status()
        names = [s for _, s in tr.states]
        chk(f"restart {wait} cycles into the band search: ready again", st["ready"]
            and names[-len(ORDER) + 1:] == ORDER[1:], " -> ".join(names))
        h.task.cancel()
