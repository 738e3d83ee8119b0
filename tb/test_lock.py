# ==========================================================================
# test_lock.py: lock and loss-of-lock bench at its thresholds
# ==========================================================================
# The phase check is the pulse-width cell's beside the PFD: the logic reads its toggle wtog,
# here from the cell's stand-in (tb/sqc_pwdet.py) on the plant's up and dn. Every case that
# judges the phase runs at both ends of the cell's specified lock window, 50 and 150 ps.
import cocotb

from sqc_tb import A_CTRL, A_OVR, Checks, Harness, new_plant, val

JITTER_PS = 10.0  # rms on every divider edge: a bench value, several times the jitter row's 1.5 ps
# the static offsets' cases: 5 ps rms, over three times the jitter row's 1.5 ps, so that a 30 ps
# offset sits 4 sigma under the 50 ps window (at 10 ps rms it would sit 2 sigma under it, and
# a run of 128 cycles without one wide pulse would be a matter of chance)
OFFSET_JITTER_PS = 5.0
WINDOWS_PS = (50.0, 150.0)  # the cell's lock window at its specified ends (over corners)


class LockTrace:
    def __init__(self, h):
        self.lol = []       # periods of each loss-of-lock pulse
        self.ready_drop = []
        self.locked_at = None
        self.prev_ready = 0
        h.hooks.append(self)

    def __call__(self, h, k):
        d = h.dut
        if not d.rst_n.value:
            return
        if val(d.u_lock.lol):
            self.lol.append(k)
        r = val(d.ready)
        if self.prev_ready and not r:
            self.ready_drop.append(k)
        self.prev_ready = r
        if self.locked_at is None and val(d.u_lock.locked):
            self.locked_at = k


async def to_ready(dut, limit=2500, window_ps=100.0, jitter_ps=JITTER_PS, fb_ratio=None, **kw):
    h = Harness(dut, new_plant(jitter_ps=jitter_ps, **kw), window_ps=window_ps)
    h.plant.fb_ratio = fb_ratio
    tr = LockTrace(h)
    await h.start()
    await h.until(lambda: h.state() in ("READY", "FAIL"), limit)
    return h, tr


def wide(h):
    """The cell's pulses so far: wide ones (wtog's toggles) of all."""
    return f"{len(h.cell.toggles)} of {len(h.cell.widths)} pulses wider than {h.cell.window * 1e12:.0f} ps"


@cocotb.test()
async def aligned_edges_never_flagged(dut):
    """Design review R6: in lock, with jittered edges, no loss of lock is ever flagged, at either
    end of the cell's window."""
    chk = Checks("lock", dut)
    for w in WINDOWS_PS:
        for corner, hold in (("tt", 3000), ("ss", 1500), ("ff", 1500)):
            h, tr = await to_ready(dut, corner=corner, seed=101, window_ps=w)
            ok0 = h.state() == "READY"
            await h.cycles(hold)
            st = await h.status()
            chk(f"window {w:.0f} ps, {corner}: in lock with {JITTER_PS:.0f} ps rms jitter, {hold} "
                f"cycles: never flagged",
                ok0 and not tr.lol and st["ready"] and not st["lol"] and st["locked"],
                f"ready {st['ready']}, locked {st['locked']}, loss of lock {st['lol']}, pulses "
                f"{tr.lol}; {wide(h)}")
            h.task.cancel()


@cocotb.test()
async def fb_off_frequency(dut):
    """Design review R6: fb 0.3, 1 and 2 % off (vc railed), jittered: loss of lock flagged, ready
    drops, the sequencer searches again and locks once the loop is given back; at either end of
    the cell's window."""
    chk = Checks("lock", dut)
    for w in WINDOWS_PS:
        for i, eps in enumerate((0.003, -0.003, 0.01, -0.01, 0.02, -0.02)):
            h, tr = await to_ready(dut, corner="tt", seed=110 + i, window_ps=w)
            ok0 = h.state() == "READY"
            k0 = h.k
            h.plant.fb_ratio = 1 + eps
            limit = int(2 / abs(eps)) + 16  # two counts of drift, plus the synchronisers
            await h.until(lambda: bool(tr.lol) or val(dut.u_lock.lol), limit + 50)
            await h.cycles(2)  # the hook has seen the pulse
            n = (tr.lol[0] if tr.lol else h.k) - k0
            tag = f"window {w:.0f} ps, fb {eps * 100:+.1f} %"
            chk(f"{tag}: loss of lock flagged within 2 / {abs(eps)} cycles",
                ok0 and bool(tr.lol) and n <= limit,
                f"after {n} cycles (limit {limit}); ready before {ok0}")
            h.plant.fb_ratio = None  # the loop back
            await h.cycles(4)
            st = await h.status()
            chk(f"{tag}: ready dropped, sticky flag, search again",
                not st["ready"] and st["lol"] and tr.ready_drop and st["state"] in ("BAND_SEARCH",),
                f"ready {st['ready']}, flag {st['lol']}, state {st['state']}")
            await h.until(lambda: h.state() in ("READY", "FAIL"), 2500)
            st = await h.status()
            chk(f"{tag}: ready again, flag kept until cleared",
                st["ready"] and st["lol"], f"state {st['state']}, flag {st['lol']}")
            h.task.cancel()


@cocotb.test()
async def fb_off_never_locked(dut):
    """Design review R6 and Y1: fb held 0.3 % and 0.05 % off from the start (vc railed; the phase
    slides 24 and 4 ps a reference cycle) is never LOCKED, though the cumulative count moves only
    once in 333 and 2000 cycles: the cell's wide pulses restart the steady count. Within the
    window the phase stays 2 W / 24 ps or 2 W / 4 ps cycles running, at most 75, under STEADY's
    128. The search finds a band (the tap counts 256.8 or 256.1), the pump runs, LOCK_TIMEOUT."""
    chk = Checks("lock", dut)
    for w in WINDOWS_PS:
        for i, eps in enumerate((0.003, -0.003, 0.0005, -0.0005)):
            h, tr = await to_ready(dut, corner="tt", seed=140 + i, window_ps=w, fb_ratio=1 + eps)
            st = await h.status()
            chk(f"window {w:.0f} ps, fb {eps * 100:+.2f} % off from the start "
                f"({abs(eps) * 8000:.0f} ps a cycle): never locked, LOCK_TIMEOUT",
                tr.locked_at is None and st["fail"] == "LOCK_TIMEOUT" and not st["ready"],
                f"state {st['state']}, failure {st['fail']}, locked at "
                f"{tr.locked_at if tr.locked_at is not None else 'never'}; {wide(h)}")
            h.task.cancel()


# (window, offset, locks): each window with offsets well inside it (lock) and one well past it
# (never); an offset within a few sigma of the window (50 ps at 50, 150 ps at 150) has no
# defined outcome and is not a case
OFFSET_CASES = ((50.0, 0.0, True), (50.0, 30.0, True), (50.0, 150.0, False),
                (150.0, 0.0, True), (150.0, 30.0, True), (150.0, 50.0, True), (150.0, 250.0, False))


@cocotb.test()
async def static_phase_offsets(dut):
    """Design review R6: up XOR dn at static offsets (a pump mismatch), with the PFD's reset
    pulse of each corner on both up and dn: locked only when the offset is inside the cell's
    window, at either end of the window. R6's locked loop with a 30 ps offset locks at both."""
    chk = Checks("lock", dut)
    for corner in ("ss", "ff"):
        for w, off, locks in OFFSET_CASES:
            h, tr = await to_ready(dut, corner=corner, seed=120, offset_ps=off, window_ps=w,
                                   jitter_ps=OFFSET_JITTER_PS)
            st = await h.status()
            if locks:
                ok = st["ready"] and st["locked"]
                want = "locked, ready"
            else:
                ok = st["fail"] == "LOCK_TIMEOUT" and tr.locked_at is None
                want = "never locked, LOCK_TIMEOUT"
            chk(f"window {w:.0f} ps, {corner}: static offset {off:.0f} ps, "
                f"{OFFSET_JITTER_PS:.0f} ps rms jitter, reset pulse "
                f"{h.plant.t_rst * 1e12:.0f} ps: {want}", ok,
                f"state {st['state']}, failure {st['fail']}, locked {st['locked']}; {wide(h)}")
            h.task.cancel()


@cocotb.test()
async def vc_near_end_warning(dut):
    """A band two steps from the nearest (band override) locks with vc near an end: the host
    is warned; the flag is sticky and a written 1 clears it. The bands are the case's lock band
    +-2 (tests/cases/plant_tt.toml, from the oscillator's measured band table)."""
    chk = Checks("lock", dut)
    b0 = new_plant(corner="tt", seed=130).tun.b0
    for band in (b0 - 2, b0 + 2):
        h = Harness(dut, new_plant(corner="tt", seed=130))
        await h.start()
        await h.write(A_OVR, band)
        await h.write(A_CTRL, 1)
        await h.until(lambda: h.state() in ("READY", "FAIL"), 2500)
        st = await h.status()
        vc = h.plant.vc
        near = vc < h.plant.vlo + h.plant.near_v or vc > h.plant.vhi - h.plant.near_v
        chk(f"band {band} forced: locked at vc {vc:.3f} V, warning = near an end",
            st["ready"] and st["warn"] == int(near), f"state {st['state']}, warning {st['warn']}, "
            f"window {h.plant.vlo}-{h.plant.vhi} V")
        h.task.cancel()
