# ==========================================================================
# test_amp.py: amplitude step bench, the core-current DAC's code from the peak detector
# ==========================================================================
import cocotb

from sqc_tb import A_AMP, A_CODES, A_CTRL, AMP_RESET, Checks, Harness, new_plant, val

AMP_BUDGET = 250  # reference cycles: the step within 2 us
MID_BAND = 8      # the band while the step runs (rtl/sqc_band_search.sv, its first trial)
CTRL_AMP_OVR = 1 << 5
CTRL_RESTART = 1 << 8
S_TRIAL, S_ZERO = 1, 2  # sqc_amp_cal's states that read pk


class Trace:
    """The step's reads of pk (code, pk as read, cycles since the code changed), its span in
    reference cycles, and the periods in it with the band, vc force or pump otherwise."""

    def __init__(self, h):
        self.reads = []
        self.t_in = self.t_out = None
        self.ctrl_bad = 0
        self.code_since = 0
        self.last_code = None
        self.states = []
        h.hooks.append(self)

    def __call__(self, h, k):
        d = h.dut
        if not d.rst_n.value:
            return
        s = h.state()
        if not self.states or self.states[-1] != s:
            self.states.append(s)
        code = val(d.amp_code)
        self.code_since = self.code_since + 1 if code == self.last_code else 0
        self.last_code = code
        if s == "AMP_CAL":
            if self.t_in is None:
                self.t_in = k  # the band, as the first code, is set at the next edge
            elif val(d.band) != MID_BAND or val(d.force_vc) != 1 or val(d.cp_en) != 0:
                self.ctrl_bad += 1
        elif self.t_in is not None and self.t_out is None:
            self.t_out = k
        a = d.u_amp
        if val(a.state) in (S_TRIAL, S_ZERO) and val(a.n) == val(a.wait_cyc) + 2:
            self.reads.append((code, val(a.pk_s), self.code_since))

    def span(self):
        return None if self.t_in is None or self.t_out is None else self.t_out - self.t_in


async def run_step(dut, wait=None, limit=600, **kw):
    """From reset until the sequencer has left AMP_CAL (or limit periods); wait: the settling
    field written during BIAS_WAIT."""
    h = Harness(dut, new_plant(**kw))
    tr = Trace(h)
    await h.start()
    if wait is not None:
        await h.write(A_AMP, (wait << 8) | AMP_RESET)
    await h.until(lambda: h.state() not in ("RESET", "BIAS_WAIT", "AMP_CAL"), limit)
    await h.cycles(2)  # the trace's hook has seen the step end
    return h, tr


def chosen_ok(tr, code):
    """pk read 0 at the code and 1 at the code above (code 31: read 0 there)."""
    at = [p for c, p, _ in tr.reads if c == code]
    above = [p for c, p, _ in tr.reads if c == code + 1]
    return bool(at) and all(p == 0 for p in at) and (code == 31 or (above and all(p == 1 for p in above)))


@cocotb.test()
async def search_each_corner(dut):
    chk = Checks("amp", dut)
    for corner in ("tt", "ss", "ff"):
        h, tr = await run_step(dut, corner=corner, seed=61)
        a = h.plant.amp
        best = a.best_code()
        got = val(dut.amp_code)
        lo, hi = a.margin(best)
        st = await h.status()
        c = await h.codes()
        chk(f"{corner}: the largest code below the target", got == best,
            f"code {got} ({a.swing[got]:.3f} V), plant's {best}: target {a.target:.3f} V, "
            f"{lo * 1e3:.0f} mV above it and {hi * 1e3:.0f} mV below the next")
        chk(f"{corner}: pk read 0 at the code and 1 one code above", chosen_ok(tr, got),
            f"reads (code, pk): {[(x, p) for x, p, _ in tr.reads]}")
        chk(f"{corner}: each read at least the wait after its code", tr.reads
            and all(n >= 8 for _, _, n in tr.reads), f"cycles since the code: {[n for *_, n in tr.reads]}")
        n = tr.span()
        chk(f"{corner}: step within 2 us", n is not None and n <= AMP_BUDGET,
            f"{n} cycles = {n * 8e-3:.2f} us, {len(tr.reads)} reads" if n else "did not end")
        chk(f"{corner}: band at its mid code, vc forced, pump off throughout", tr.ctrl_bad == 0,
            f"{tr.ctrl_bad} cycles otherwise")
        chk(f"{corner}: on to SENSE, no failure, no warning, code read back",
            h.state() in ("SENSE", "BAND_SEARCH") and st["fail"] == "none" and st["amp_low"] == 0
            and c["amp"] == got, f"state {h.state()}, {st['fail']}, warning {st['amp_low']}, CODES {c['amp']}")
        h.task.cancel()


@cocotb.test()
async def code_zero_and_longest_wait(dut):
    """The answer code 0 (six reads, the last at code 0) with the wait field at its largest (31):
    the longest step, still within 2 us."""
    chk = Checks("amp", dut)
    case = new_plant(corner="tt").amp
    scale = case.target / (0.5 * (case.swing[0] + case.swing[1]))  # the target between codes 0 and 1
    h, tr = await run_step(dut, wait=31, corner="tt", seed=62, amp_scale=scale)
    got = val(dut.amp_code)
    chk("target between codes 0 and 1: code 0", got == 0 and h.plant.amp.best_code() == 0,
        f"code {got}, plant's {h.plant.amp.best_code()}")
    chk("code 0: pk read 0 there and 1 at code 1", chosen_ok(tr, 0), str([(c, p) for c, p, _ in tr.reads]))
    chk("wait 31: every read at least 31 cycles after its code", len(tr.reads) == 6
        and all(n >= 31 for *_, n in tr.reads), f"{len(tr.reads)} reads, {[n for *_, n in tr.reads]} cycles")
    n = tr.span()
    chk("wait 31, six reads: within 2 us", n is not None and n <= AMP_BUDGET,
        f"{n} cycles = {n * 8e-3:.2f} us" if n else "did not end")
    h.task.cancel()


@cocotb.test()
async def slow_detector_longer_wait(dut):
    """A detector four times slower (40 ns): the wait field raised to 31 cycles covers it."""
    chk = Checks("amp", dut)
    h, tr = await run_step(dut, wait=31, corner="tt", seed=63, amp_settle_ns=40.0)
    best = h.plant.amp.best_code()
    chk("detector at 40 ns, wait 31: the largest code below the target", val(dut.amp_code) == best,
        f"code {val(dut.amp_code)}, plant's {best}")
    h.task.cancel()


@cocotb.test()
async def no_code_meets_target(dut):
    """Every code's swing above the target: FAIL with AMP_RANGE, never on to SENSE; a restart on
    a plant back in range passes the step again."""
    chk = Checks("amp", dut)
    case = new_plant(corner="tt").amp
    scale = 1.1 * case.target / case.swing[0]  # code 0 10 % above the target
    h, tr = await run_step(dut, corner="tt", seed=64, amp_scale=scale)
    st = await h.status()
    chk("no code below the target: FAIL with AMP_RANGE", st["state"] == "FAIL"
        and st["fail"] == "AMP_RANGE" and not st["ready"], f"state {st['state']}, failure {st['fail']}")
    chk("no code below the target: code 0 read 1, left at 0",
        val(dut.amp_code) == 0 and tr.reads and tr.reads[-1][:2] == (0, 1), str([(c, p) for c, p, _ in tr.reads]))
    chk("no code below the target: never past AMP_CAL", not {"SENSE", "BAND_SEARCH"} & set(tr.states),
        " -> ".join(tr.states))
    chk("no code below the target: the pump stays off, vc forced",
        val(dut.cp_en) == 0 and val(dut.force_vc) == 1, f"cp_en {val(dut.cp_en)} force {val(dut.force_vc)}")
    h.plant.amp.swing = [x / scale for x in h.plant.amp.swing]
    await h.write(A_CTRL, CTRL_RESTART)
    await h.cycles(3)
    st = await h.status()
    chk("restart: failure cleared", st["fail"] == "none" and st["state"] == "BIAS_WAIT", st)
    await h.until(lambda: h.state() not in ("RESET", "BIAS_WAIT", "AMP_CAL"), 600)
    best = h.plant.amp.best_code()
    chk("restart, plant in range: the step passes with the largest code below the target",
        h.state() == "SENSE" and val(dut.amp_code) == best, f"state {h.state()}, code {val(dut.amp_code)}, plant's {best}")
    h.task.cancel()


@cocotb.test()
async def top_code_below_target(dut):
    """Full current below the target: code 31 and the warning, and the start goes on to READY."""
    chk = Checks("amp", dut)
    case = new_plant(corner="tt").amp
    scale = 0.95 * case.target / case.swing[31]  # code 31 5 % below the target
    h, tr = await run_step(dut, corner="tt", seed=65, amp_scale=scale)
    st = await h.status()
    chk("top code below the target: code 31, warning set, no failure", val(dut.amp_code) == 31
        and st["amp_low"] == 1 and st["fail"] == "none", f"code {val(dut.amp_code)}, {st}")
    chk("top code below the target: pk read 0 at code 31", chosen_ok(tr, 31), str([(c, p) for c, p, _ in tr.reads]))
    await h.until(lambda: h.state() in ("READY", "FAIL"), 2000)
    st = await h.status()
    chk("top code below the target: ready, the warning kept", st["ready"] and st["amp_low"] == 1
        and val(dut.amp_code) == 31, f"state {st['state']}, warning {st['amp_low']}")
    await h.write(A_CTRL, CTRL_RESTART)
    await h.cycles(3)
    st = await h.status()
    chk("restart clears the warning", st["amp_low"] == 0, st)
    h.task.cancel()


@cocotb.test()
async def override(dut):
    """CTRL[5]: the code from AMP[4:0] at once, whatever the sequencer does; no search, so a plant
    where no code meets the target still starts; the search's code back when cleared."""
    chk = Checks("amp", dut)
    case = new_plant(corner="tt").amp
    scale = 1.1 * case.target / case.swing[0]
    h = Harness(dut, new_plant(corner="tt", seed=66, amp_scale=scale))
    tr = Trace(h)
    await h.start()
    await h.write(A_AMP, (8 << 8) | 5)
    await h.write(A_CTRL, CTRL_AMP_OVR)
    await h.cycles(1)
    chk("override on during BIAS_WAIT: code 5 at once", val(dut.amp_code) == 5
        and h.state() == "BIAS_WAIT", f"code {val(dut.amp_code)}, state {h.state()}")
    bad = []
    for code in (0, 31, 17, 5):
        await h.write(A_AMP, (8 << 8) | code)
        await h.cycles(1)
        c = await h.codes()
        if val(dut.amp_code) != code or c["amp"] != code:
            bad.append((code, val(dut.amp_code), c["amp"]))
    chk("override: every code written drives amp_code and reads back in CODES", not bad, bad)
    await h.until(lambda: h.state() not in ("RESET", "BIAS_WAIT", "AMP_CAL"), 400)
    st = await h.status()
    n = tr.span()
    chk("override: no search (no pk read, AMP_CAL within 3 cycles), no AMP_RANGE",
        not tr.reads and n is not None and n <= 3 and st["fail"] == "none" and h.state() == "SENSE",
        f"{len(tr.reads)} reads, {n} cycles, state {h.state()}, failure {st['fail']}")
    await h.write(A_CTRL, 0)
    await h.cycles(1)
    chk("override off: the search's code again (reset code, no search run)", val(dut.amp_code) == AMP_RESET,
        f"code {val(dut.amp_code)}")
    h.task.cancel()


@cocotb.test()
async def not_rerun_on_loss_of_lock(dut):
    """A loss of lock runs the band search again, not the amplitude step: the code stays."""
    chk = Checks("amp", dut)
    h, tr = await run_step(dut, corner="tt", seed=67)
    code = val(dut.amp_code)
    await h.until(lambda: h.state() in ("READY", "FAIL"), 2000)
    n_amp = tr.states.count("AMP_CAL")
    h.plant.fb_ratio = 1.02
    await h.until(lambda: val(dut.u_lock.lol) == 1, 300)
    h.plant.fb_ratio = None
    await h.until(lambda: h.state() == "BAND_SEARCH", 50)
    await h.until(lambda: h.state() in ("READY", "FAIL"), 2000)
    st = await h.status()
    chk("loss of lock: ready again", st["ready"] and st["lol"], f"state {st['state']}, lol {st['lol']}")
    chk("loss of lock: no second AMP_CAL, the code kept", tr.states.count("AMP_CAL") == n_amp == 1
        and val(dut.amp_code) == code, f"{' -> '.join(tr.states)}; code {val(dut.amp_code)} (was {code})")
    h.task.cancel()
