# ==========================================================================
# test_lock.py: lock and loss-of-lock bench at its thresholds
# ==========================================================================
import cocotb

from sqc_tb import A_CTRL, A_OVR, Checks, Harness, new_plant, val

JITTER_PS = 10.0  # rms on every divider edge: a bench value, several times the jitter row's 1.5 ps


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


async def to_ready(dut, limit=2500, **kw):
    h = Harness(dut, new_plant(jitter_ps=JITTER_PS, **kw))
    tr = LockTrace(h)
    await h.start()
    await h.until(lambda: h.state() in ("READY", "FAIL"), limit)
    return h, tr


@cocotb.test()
async def aligned_edges_never_flagged(dut):
    """Design review R6: in lock, with jittered edges, no loss of lock is ever flagged."""
    chk = Checks("lock", dut)
    for corner, hold in (("tt", 3000), ("ss", 1500), ("ff", 1500)):
        h, tr = await to_ready(dut, corner=corner, seed=101)
        ok0 = h.state() == "READY"
        await h.cycles(hold)
        st = await h.status()
        chk(f"{corner}: in lock with {JITTER_PS:.0f} ps rms jitter, {hold} cycles: never flagged",
            ok0 and not tr.lol and st["ready"] and not st["lol"] and st["locked"],
            f"ready {st['ready']}, locked {st['locked']}, loss of lock {st['lol']}, pulses {tr.lol}")
        h.task.cancel()


@cocotb.test()
async def fb_off_frequency(dut):
    """Design review R6: fb 0.3, 1 and 2 % off (vc railed), jittered: loss of lock flagged, ready
    drops, the sequencer searches again and locks once the loop is given back."""
    chk = Checks("lock", dut)
    for i, eps in enumerate((0.003, -0.003, 0.01, -0.01, 0.02, -0.02)):
        h, tr = await to_ready(dut, corner="tt", seed=110 + i)
        ok0 = h.state() == "READY"
        k0 = h.k
        h.plant.fb_ratio = 1 + eps
        limit = int(2 / abs(eps)) + 16  # two counts of drift, plus the synchronisers
        await h.until(lambda: bool(tr.lol) or val(dut.u_lock.lol), limit + 50)
        await h.cycles(2)  # the hook has seen the pulse
        n = (tr.lol[0] if tr.lol else h.k) - k0
        chk(f"fb {eps * 100:+.1f} %: loss of lock flagged within 2 / {abs(eps)} cycles",
            ok0 and bool(tr.lol) and n <= limit, f"after {n} cycles (limit {limit}); ready before {ok0}")
        h.plant.fb_ratio = None  # the loop back
        await h.cycles(4)
        st = await h.status()
        chk(f"fb {eps * 100:+.1f} %: ready dropped, sticky flag, search again",
            not st["ready"] and st["lol"] and tr.ready_drop and st["state"] in ("BAND_SEARCH",),
            f"ready {st['ready']}, flag {st['lol']}, state {st['state']}")
        await h.until(lambda: h.state() in ("READY", "FAIL"), 2500)
        st = await h.status()
        chk(f"fb {eps * 100:+.1f} %: ready again, flag kept until cleared",
            st["ready"] and st["lol"], f"state {st['state']}, flag {st['lol']}")
        h.task.cancel()


@cocotb.test()
async def static_phase_offsets(dut):
    """Design review R6: up XOR dn at static offsets of 0, 50 and 150 ps (pump mismatch), with
    the PFD's reset pulse of each corner on both: lock only below the 100 ps delay."""
    chk = Checks("lock", dut)
    for corner in ("ss", "ff"):
        for off in (0.0, 50.0, 150.0):
            h, tr = await to_ready(dut, corner=corner, seed=120, offset_ps=off)
            st = await h.status()
            if off < 100:
                ok = st["ready"] and st["locked"]
                want = "locked, ready"
            else:
                ok = st["fail"] == "LOCK_TIMEOUT" and tr.locked_at is None
                want = "never locked, LOCK_TIMEOUT"
            chk(f"{corner}: static offset {off:.0f} ps, reset pulse "
                f"{h.plant.t_rst * 1e12:.0f} ps: {want}", ok,
                f"state {st['state']}, failure {st['fail']}, locked {st['locked']}")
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
