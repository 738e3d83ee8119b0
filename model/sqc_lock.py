# ==========================================================================
# sqc_lock.py: reset to lock through the logic's sequence
# ==========================================================================
"""Lock time from reset (the plan, section Modes); a cold start adds the reset hold after the
supply (benches/bias.py RESET_AFTER_SUPPLY_US), which this model does not count:

    t_lock = t_bias + t_amp + t_sense + n_steps (N_settle + N_count + N_sync) T_ref + t_acq

BIAS_WAIT 1 us; AMP_CAL sets the core-current DAC's code by a binary search on the peak
detector, N_AMP_TRIALS trials of N_AMP_WAIT + N_AMP_SYNC cycles, plus N_AMP_END cycles to leave
(rtl/sqc_amp_cal.sv; its worst, six trials, when the answer is code 0); SENSE reads the rotation
sense twice, N_SENSE reference cycles in all;
BAND_SEARCH is a binary search over 16 bands (4 steps) and a last compare of the two final
bands (1 step), each step N_settle cycles after the band change, then a count of the
divide-by-16 tap over N_count = 128 reference cycles, plus N_sync cycles of synchronisers and
handshake; LOOP_ACQ releases vc from mid-window with the pump on and runs the charge-pump loop
(sqc_pll.simulate: tri-state PFD, the pump's measured currents, the oscillator's measured curve)
from the worst frequency residue a band search leaves; LOCKED comes at the first reference edge
after which, for 128 cycles running, the cumulative fb - ref edge count has not changed and no
up XOR dn pulse (the edge offset) was as wide as the lock detector's delay.  Counts as the
logic's sequencer, band search and lock detector have them (rtl/).
"""

import sqc_pll as P

T_BIAS = 1.0e-6         # BIAS_WAIT
N_AMP_TRIALS = 6        # amplitude step: five bits, and code 0 read once more (the worst)
N_AMP_WAIT = 8          # the AMP register's settling wait from reset, reference cycles a trial
N_AMP_SYNC = 3          # pk's two-flop synchroniser and the read
N_AMP_END = 2           # the step's last compare and hand-over to SENSE
N_SENSE = 10            # two rotation-sense reads 8 reference cycles apart, and the decision
N_STEPS = 5             # 4 binary-search steps and the last compare
N_SETTLE = 8            # reference cycles after a band change
N_COUNT = 128           # reference cycles a count window
N_SYNC = 6              # two-flop synchronisers into and out of the counted clock, handshake
N_STEADY = 128          # lock: count steady and no wide up XOR dn over this many cycles
LOCK_TMO = 1024         # reference cycles from pump on to lock, else LOCK_TIMEOUT
COUNT_TARGET = 256      # divide-by-16 tap counts at 4.0 GHz in N_COUNT cycles


def worst_residue(band_step_hz, f_target=4.0e9):
    """Half a band step plus one count (f_target / COUNT_TARGET) (Hz)."""
    return 0.5 * abs(band_step_hz) + f_target / COUNT_TARGET


def acquisition(loop, vc0, residue_hz, delay_s, max_cycles=LOCK_TMO, phase_shift=0.0):
    """Reference cycles from release to lock detection.  The oscillator's curve is
    loop.f_of_vc shifted so that it gives f_target + residue at vc0 (where vc was forced).
    phase_shift: the reference's edges shifted by this (s) against the first feedback edge.
    Returns (cycles, result of the run)."""
    f_target = loop.n * loop.f_ref
    base = loop.f_of_vc or (lambda v: f_target + loop.kvco * (v - vc0))
    f_at_vc0 = base(vc0)
    shifted = P.Loop(**{**loop.__dict__,
                        "f_of_vc": lambda v: base(v) - f_at_vc0 + f_target + residue_hz})
    T = loop.t_ref
    state = {"seen": 0, "nfb": 0, "count": None, "last_bad": 0, "lock_at": None}

    def stop(ref, fb):
        # judge each reference cycle j once the next edge has come: the count is sampled half a
        # reference period after ref[j] (as the logic samples it), the offset is fb[j] - ref[j]
        while state["seen"] + 1 < len(ref):
            j = state["seen"]
            t_s = ref[j] + 0.5 * T
            while state["nfb"] < len(fb) and fb[state["nfb"]] < t_s:
                state["nfb"] += 1
            count = state["nfb"] - (j + 1)
            wide = j >= len(fb) or abs(fb[j] - ref[j]) >= delay_s
            if count != state["count"] or wide:
                state["count"], state["last_bad"] = count, j
            state["seen"] += 1
            if j - state["last_bad"] >= N_STEADY:
                state["lock_at"] = j + 1
                return True
        return False

    res = P.simulate(shifted, vc0, max_cycles, shift_of_k=lambda k: phase_shift, stop=stop)
    if state["lock_at"] is None:
        raise RuntimeError(f"LOCK_TIMEOUT: no lock within {max_cycles} reference cycles (residue {residue_hz / 1e6:.1f} MHz)")
    return state["lock_at"], res


def cold_start(loop, vc0, band_step_hz, delay_s):
    """Reset to lock (s), worst over both signs of the worst residue and two reference
    phases; returns (t_lock, parts dict)."""
    T = loop.t_ref
    r = worst_residue(band_step_hz, loop.n * loop.f_ref)
    worst = None
    for sign in (+1, -1):
        for ph in (0.0, 0.5 * T):
            cyc, _ = acquisition(loop, vc0, sign * r, delay_s, phase_shift=ph)
            if worst is None or cyc > worst[0]:
                worst = (cyc, sign, ph)
    parts = {
        "bias_us": T_BIAS * 1e6,
        "amp_us": (N_AMP_TRIALS * (N_AMP_WAIT + N_AMP_SYNC) + N_AMP_END) * T * 1e6,
        "sense_us": N_SENSE * T * 1e6,
        "search_us": N_STEPS * (N_SETTLE + N_COUNT + N_SYNC) * T * 1e6,
        "acq_us": worst[0] * T * 1e6,
        "residue_mhz": worst[1] * r / 1e6,
    }
    t = (parts["bias_us"] + parts["amp_us"] + parts["sense_us"] + parts["search_us"] + parts["acq_us"]) * 1e-6
    return t, parts
