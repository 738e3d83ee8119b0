# ==========================================================================
# test_trim.py: I/Q trim bench, the segmented search: coarse code, flip codes, midpoint
# ==========================================================================
import random

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, Timer

from sqc_tb import A_CTRL, A_OVR, TRIM_E_BUDGET, TRIM_RESET, Checks, Harness, new_plant, val

TRIM_BUDGET = 750  # reference cycles: 6 us (plan: Modes)
H = 0              # rtl/sqc_trim.sv's default: the coarse trials' fine code is 32 + H
V_BELOW = 1        # rtl/sqc_trim.sv's V_BELOW (2'b10): v = D0 - D1 = +1 below both flips
NDEC = 8           # rtl/sqc_trim.sv's default: decisions a reading
E_BUDGET = TRIM_E_BUDGET  # deg (tb/sqc_tb.py)
S_NEXT = 2         # sqc_trim's state that ends a reading (state_t: S_IDLE, S_READ, S_NEXT)
OVR_ICP = 4 << 24  # the pump's reset code, kept in every OVR write


def code_str(code):
    return f"{{{code >> 6}, {code & 63}}}"


def search(read, h=H, v_below=V_BELOW):
    """THE SEARCH of rtl/sqc_trim.sv, written from its header: read(code, chop) gives a
    reading's decision. Returns (final code or None for TRIM_RANGE, coarse code, flips).
    v_below None: the search before the design's polarity was taken, which read its coarse
    reference at the bottom end {0, 0} first (two readings more)."""
    def v(code):
        return int(read(code, 0)) - int(read(code, 1))

    v_ref = v(0) if v_below is None else v_below
    t = 0
    for b in (3, 2, 1, 0):
        if v(((t + (1 << b) - 1) << 6) | (32 + h)) == v_ref:
            t += 1 << b
    k, flips = t, []
    for chop in (0, 1):
        d_lo = read(k << 6, chop)
        if read((k << 6) | 63, chop) == d_lo:
            return None, k, flips
        f = 0
        for b in range(5, -1, -1):
            if read((k << 6) | f | (1 << b), chop) == d_lo:
                f |= 1 << b
        flips.append(f)
    return (k << 6) | ((flips[0] + flips[1] + 1) >> 1), k, flips


def replay(readings):
    """The search on the RTL's own decisions: each code and chop it asks for must be the RTL's
    next reading. Returns (final code, coarse, flips, None) or a mismatch's description."""
    it = iter(enumerate(readings))

    def read(code, chop):
        i, r = next(it, (None, None))
        if r is None:
            raise LookupError(f"reading {len(readings)}: the search asks for {code_str(code)} "
                              f"chop {chop}, the RTL read no more")
        if (r[0], r[1]) != (code, chop):
            raise LookupError(f"reading {i}: the search asks for {code_str(code)} chop {chop}, "
                              f"the RTL read {code_str(r[0])} chop {r[1]}")
        return r[2]

    try:
        out = search(read)
    except LookupError as e:
        return None, None, None, str(e)
    rest = next(it, None)
    if rest is not None:
        return None, None, None, f"the RTL read {len(readings) - rest[0]} more than the search"
    return (*out, None)


class TrimTrace:
    """The trim's span, chop phases and readings. On entering IQ_TRIM the plant's I/Q detector
    draws its noise from a generator of its own, seeded from the case's seed: the trim's
    decisions then depend on the case alone, not on how many cycles the start-up took before
    it. A reading is (code, chop, decision) as the search's last cycle of it holds them."""

    def __init__(self, h, seed=None):
        self.seed = seed
        self.t_in = self.t_out = None
        self.chops = []     # chop values in the order they appeared during IQ_TRIM
        self.readings = []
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
            u = h.dut.u_trim
            if val(u.state) == S_NEXT:
                self.readings.append((val(u.trim), val(u.chop), val(u.d)))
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


def mirror(chk, label, dut, tr, want_range=False):
    """The RTL's readings, final code, coarse code and flips against the search replayed on
    its own decisions."""
    code, k, flips, bad = replay(tr.readings)
    u = dut.u_trim
    if bad is None:
        if want_range:
            ok = code is None and val(dut.trim) == TRIM_RESET
        else:
            ok = (code == val(dut.trim) and k == val(u.coarse)
                  and flips == [val(u.flip_q), val(u.flip_qb)])
        bad = (f"search: {code_str(code) if code is not None else 'TRIM_RANGE'}, coarse {k}, "
               f"flips {flips}; RTL: {code_str(val(dut.trim))}, coarse {val(u.coarse)}, flips "
               f"[{val(u.flip_q)}, {val(u.flip_qb)}]; {len(tr.readings)} readings")
    else:
        ok = False
    chk(f"{label}: the RTL's readings and result are the search's", ok, bad)


async def trimmed(dut, chk, label, **kw):
    h, tr = await calibrate(dut, **kw)
    p = h.plant
    st = await h.status()
    f = await h.trimf()
    c = await h.codes()
    t = val(dut.trim)
    e = p.det.error(t)
    chk(f"{label}: ready", st["ready"], f"state {st['state']}, failure {st['fail']}")
    chk(f"{label}: error after trim within {E_BUDGET} deg", abs(e) <= E_BUDGET,
        f"code {code_str(t)} (null at fine {p.det.null_fine(t >> 6):.2f}), {e:+.3f} deg "
        f"({abs(e) / p.det.step:.2f} fine steps of {p.det.step:.3f} deg); coarse {f['coarse']}, "
        f"flips Q {f['flip_q']}, Qb {f['flip_qb']}, offset {p.det.off:+.2f} deg")
    chk(f"{label}: TRIMF reports the code, the coarse code and the flips",
        c["trim"] == f["trim"] == t and f["coarse"] == t >> 6 == val(dut.u_trim.coarse)
        and (f["flip_q"], f["flip_qb"]) == (val(dut.u_trim.flip_q), val(dut.u_trim.flip_qb)),
        f"TRIMF {f}, driven {t}")
    mirror(chk, label, dut, tr)
    n = (tr.t_out or h.k) - (tr.t_in or h.k)
    chk(f"{label}: trim within 6 us", 0 < n <= TRIM_BUDGET, f"{n} cycles = {n * 8e-3:.2f} us")
    # coarse: four trials, each in chop 0 then 1; fine: chop 0, then chop 1; chop 0 when done
    want = [0, 1] * 4 + [0, 1, 0]
    chk(f"{label}: chop phases: coarse 0 then 1 at each trial, fine Q then Qb", tr.chops == want,
        f"chop {tr.chops}")
    h.task.cancel()
    return h, tr


@cocotb.test()
async def trim_each_corner(dut):
    chk = Checks("trim", dut)
    for corner in ("tt", "ss", "ff"):
        await trimmed(dut, chk, f"{corner}, stated offset and error", corner=corner, seed=71)


@cocotb.test()
async def trim_offsets_and_errors(dut):
    """Design review R3: the midpoint cancels the offset, either sign and up to twice the
    budget; untrimmed errors over most of the coarse segment's span (tt: 2.76 deg a coarse code)."""
    chk = Checks("trim", dut)
    for i, (off, e0) in enumerate(((-1.0, -1.18), (2.0, -1.18), (-2.0, 4.0), (0.0, 8.0),
                                   (1.0, -9.0), (1.5, 15.0), (-1.5, -20.0), (1.0, 22.0))):
        await trimmed(dut, chk, f"tt, offset {off:+.1f} deg, untrimmed {e0:+.2f} deg",
                      corner="tt", seed=80 + i, det_offset_deg=off, untrimmed_deg=e0)


@cocotb.test()
async def trim_coarse_boundary(dut):
    """The null, or one chop phase's flip, on a coarse trial {c, 32 + H}: the trial's reading
    is at chance there (dead zone or a flip), and either coarse code must hold both flips."""
    chk = Checks("trim", dut)
    for corner, c in (("tt", 3), ("ss", 11), ("ff", 7)):
        p = new_plant(corner=corner)
        d = p.det
        # the tanks' difference that puts e = 0, then e = +-o, at {c, 32 + H}
        m0 = -(d.s_c * (c - d.c_mid) + d.s_f * H)
        for shift, what in ((0.0, "the null"), (d.off / d.k, "chop 1's flip"),
                            (-d.off / d.k, "chop 0's flip")):
            h, tr = await trimmed(dut, chk, f"{corner}, {what} on the coarse trial "
                                  f"{code_str((c << 6) | (32 + H))}", corner=corner,
                                  seed=110 + c, mismatch_pct=m0 + shift)
            k = val(dut.u_trim.coarse)
            chk(f"{corner}, {what} on trial {c}: coarse code {c} or {c + 1}", k in (c, c + 1),
                f"coarse {k}")


@cocotb.test()
async def trim_flips_far_apart(dut):
    """A large offset after the multiplier: the chop phases' flips 30 or more fine codes apart,
    both inside the window at the chosen coarse code; the midpoint still cancels it."""
    chk = Checks("trim", dut)
    for corner, off, e0 in (("tt", 2.0, 1.5), ("ss", 3.0, -6.0), ("tt", -2.0, -12.0)):
        h, tr = await trimmed(dut, chk, f"{corner}, offset {off:+.1f} deg, untrimmed {e0:+.1f} deg",
                              corner=corner, seed=120, det_offset_deg=off, untrimmed_deg=e0)
        fq, fqb = val(dut.u_trim.flip_q), val(dut.u_trim.flip_qb)
        want = 2 * abs(off) / h.plant.det.step
        chk(f"{corner}, offset {off:+.1f} deg: flips {want:.0f} codes apart (within 3)",
            abs(abs(fq - fqb) - want) <= 3, f"flips {fq}, {fqb}")


@cocotb.test()
async def trim_ends_slipping(dut):
    """The cores out of lock at the trim's ends, as at ss (design note: trim, the two cores slip
    at the trim's ends at ss): the plant's detector reads the offset alone past the locking range.
    A range of 3.5 % of C_m: the bottom end {0, 0} alone slips; 1.6 %: both ends and every code
    more than 1.6 % from the tanks' balance (the note's range at ss, band 15). The search reads
    no code that slips, so its readings and result are those of the same case always in lock;
    the search that read its coarse reference at {0, 0} ends in TRIM_RANGE on the same plant
    (on coarse code 0 with the bottom end alone slipping)."""
    chk = Checks("trim", dut)
    for corner, lock in (("ss", 3.5), ("ss", 1.6), ("ff", 1.6)):
        kw = dict(corner=corner, seed=140)
        p = new_plant(lock_pct=lock, **kw)
        d = p.det
        lo, hi = d.error(0) / d.k, d.error(1023) / d.k
        what = (f"{corner}, locking range +-{lock} % (ends {lo:+.2f} / {hi:+.2f} %: "
                f"{'both slip' if d.slips(1023) else 'the bottom end alone slips'})")
        chk(f"{what}: the bottom end slips in the plant", d.slips(0), f"{lo:+.2f} %")

        def read_old(code, chop):
            return sum(d.decide(code, chop, True) for _ in range(NDEC)) > NDEC // 2

        old, k_old, _ = search(read_old, v_below=None)
        chk(f"{what}: the search with its reference read at {{0, 0}} ends in TRIM_RANGE"
            + (" on coarse 0" if not d.slips(1023) else ""),
            old is None and (k_old == 0 or d.slips(1023)),
            f"{code_str(old) if old is not None else 'TRIM_RANGE'}, coarse {k_old}")
        h, tr = await trimmed(dut, chk, what, lock_pct=lock, **kw)
        got = (val(dut.trim), val(dut.u_trim.coarse), val(dut.u_trim.flip_q),
               val(dut.u_trim.flip_qb), tr.readings)
        bad = [code_str(r[0]) for r in tr.readings if d.slips(r[0])]
        chk(f"{what}: no reading at a code that slips", not bad, f"read {bad}")
        h, tr = await trimmed(dut, chk, f"{corner}, the same case always in lock", **kw)
        ref = (val(dut.trim), val(dut.u_trim.coarse), val(dut.u_trim.flip_q),
               val(dut.u_trim.flip_qb), tr.readings)
        chk(f"{what}: the code, coarse code, flips and readings of the case in lock", got == ref,
            f"slipping: {code_str(got[0])}, coarse {got[1]}, flips {got[2]}, {got[3]}; in lock: "
            f"{code_str(ref[0])}, coarse {ref[1]}, flips {ref[2]}, {ref[3]}")


@cocotb.test()
async def trim_out_of_range(dut):
    """Past the reach: the tanks further apart than both segments reach (either way), and a
    chop phase's flip past the fine window's end (an offset the coarse step cannot hold):
    TRIM_RANGE, the reset code {8, 32} driven, the IP not ready."""
    chk = Checks("trim", dut)
    d = new_plant(corner="tt").det
    lo, hi = d.reach_pct()
    # the null below the bottom end: no coarse trial reads V_BELOW (coarse 0); above the top
    # end: every trial does (coarse 15)
    cases = [("tt", dict(mismatch_pct=lo + 0.5), f"tanks {lo + 0.5:+.2f} % apart (reach -{lo:.2f} %)", 0),
             ("tt", dict(mismatch_pct=-(hi + 0.5)), f"tanks {-(hi + 0.5):+.2f} % apart (reach +{hi:.2f} %)", 15),
             ("ff", dict(det_offset_deg=2.0), "offset +2.0 deg at ff (flips 44 fine codes apart)", None)]
    for corner, kw, what, k_want in cases:
        h, tr = await calibrate(dut, corner=corner, seed=90, **kw)
        st = await h.status()
        chk(f"{corner}, {what}: failure TRIM_RANGE",
            st["fail"] == "TRIM_RANGE" and st["state"] == "FAIL" and not st["ready"]
            and val(dut.trim) == TRIM_RESET,
            f"state {st['state']}, failure {st['fail']}, trim {code_str(val(dut.trim))}")
        mirror(chk, f"{corner}, {what}", dut, tr, want_range=True)
        if k_want is not None:
            chk(f"{corner}, {what}: coarse code {k_want}", val(dut.u_trim.coarse) == k_want,
                f"coarse {val(dut.u_trim.coarse)}")
        h.task.cancel()


@cocotb.test()
async def trim_reset_mid_search(dut):
    """Reset asserted during the search, in its coarse part and in chop phase Qb's fine part:
    the trim's code, chop, coarse code and flips at their reset values at once (and in TRIMF
    once released), then a whole start and search to READY."""
    chk = Checks("trim", dut)
    for at, what in ((40, "coarse part"), (320, "fine part, chop phase Qb")):
        h = Harness(dut, new_plant(corner="tt", seed=130 + at))
        tr = TrimTrace(h, 130 + at)
        await h.start()
        await h.until(lambda: h.state() == "IQ_TRIM", 2500)
        await h.cycles(at)
        u = dut.u_trim
        ph = val(u.phase)
        chk(f"reset in the {what}: the search is there at the reset",
            (ph == 0) if at == 40 else (ph != 0 and val(u.chop) == 1),
            f"search phase {ph}, chop {val(u.chop)}")
        mid = (val(dut.trim), val(dut.chop), val(u.coarse), val(u.flip_q), val(u.flip_qb))
        await FallingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        await ReadOnly()
        got = (val(dut.trim), val(dut.chop), val(u.coarse), val(u.flip_q), val(u.flip_qb),
               val(u.state), val(dut.ready))
        chk(f"reset in the {what}: code {{8, 32}}, chop 0, coarse 8, flips 0, idle, not ready",
            got == (TRIM_RESET, 0, 8, 0, 0, 0, 0),
            f"at the reset (search phase {ph}, code {code_str(mid[0])}, chop {mid[1]}, coarse "
            f"{mid[2]}, flips {mid[3]}, {mid[4]}): {got}")
        await ClockCycles(dut.clk_ref, 3)
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        await h.cycles(4)
        c, f = await h.codes(), await h.trimf()
        chk(f"reset in the {what}: TRIMF at reset once released",
            c["trim"] == TRIM_RESET and f == dict(flip_q=0, flip_qb=0, coarse=8, trim=TRIM_RESET), f"{c}, {f}")
        tr.t_in = tr.t_out = None
        tr.chops, tr.readings = [], []
        await h.until(lambda: h.state() in ("READY", "FAIL"), 2500)
        st = await h.status()
        e = h.plant.det.error(val(dut.trim))
        chk(f"reset in the {what}: a new start to READY, error within {E_BUDGET} deg",
            st["ready"] and abs(e) <= E_BUDGET, f"state {st['state']}, failure {st['fail']}, "
            f"code {code_str(val(dut.trim))}, {e:+.3f} deg")
        mirror(chk, f"reset in the {what}, the new search", dut, tr)
        h.task.cancel()


@cocotb.test()
async def trim_skipped(dut):
    """Detector off, or the trim overridden: no search, ready with the code given."""
    chk = Checks("trim", dut)
    h, tr = await calibrate(dut, ctrl=1 << 4, corner="tt", seed=95)
    st = await h.status()
    chk("detector off: ready, the reset code {8, 32}, detector powered down",
        st["ready"] and val(dut.trim) == TRIM_RESET and val(dut.det_en) == 0 and tr.chops in ([], [0]),
        f"state {st['state']}, trim {code_str(val(dut.trim))}, det_en {val(dut.det_en)}, chop {tr.chops}")
    h.task.cancel()
    ovr = (3 << 6) | 17
    h, tr = await calibrate(dut, ctrl=1 << 2, ovr=OVR_ICP | (ovr << 8), corner="tt", seed=96)
    st = await h.status()
    chk("trim override {3, 17}: ready with that code", st["ready"] and val(dut.trim) == ovr
        and (await h.codes())["trim"] == ovr and tr.chops in ([], [0]),
        f"state {st['state']}, trim {code_str(val(dut.trim))}, chop {tr.chops}")
    h.task.cancel()
