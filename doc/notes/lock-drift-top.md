# lock bench: the drift run on a smaller top, and the time steps it must keep

**What was asked.** The issue "The sign-off run in three quarters of its CPU": the lock bench's
drift run (design review S4) cost as much as the closed run, about 410 CPU-s a corner at
e848496 (67,558 time points at the 5 ps step, 2,860 equations, the devices' load 70 % of the
run). The drift run holds vc at the start vc with the pump off and no reference. From it the
bench reads the oscillator's own frequency in each reference period of the closed run and the
current the vc port takes from the holding source. It reads no feedback edge.

**The cut.** With the pump off, no reference and vc held, the divider past its first stage and
the PFD reach nothing the drift run reads. Stages 2-4 of the divider drive only fb and d16. The
PFD drives only the pump's switch gates, and the pump's mirrors are off. The drift run's top,
sqc_top_drift, is written by loop_lib.drift_top from spice/sqc_top.spice on every run. It holds
every other instance of the top as the top wires it, and an instance it does not know is an
error. It keeps the divider's first stage, which is the I predriver's load (the dummy on Q's
stays too). fb and d16 are held low. The PFD's outputs are held in its reset state (up and dn
off). Taken out: 89 of the top's 432 MOSFETs (the divider's later stages 55, the PFD 34) and
495 of its 2,860 equations. The first stage's outputs are left unloaded. A check at ss kept the
second stage as their load, and the oscillator read within 1.7 kHz of the run without it in
every period (port current within 1.4 nA), so that stage stays out.

**First failure: the oscillator read 28-40 kHz lower on the mean.** The first form also moved the reference
sources' first edge past the run's end. Those sources are off in the drift run, but their
corners are breakpoints, and they put about 1,000 of the run's 67,558 time points next to the
closed run's reference edges. Without those points the oscillator read lower, window by
window, against e848496's drift run: -28 / -40 / -29 kHz on the mean (tt / ss / ff), -86 to
+34 kHz at the extremes. The 5 ps trapezoidal rule has its own frequency error (about 0.13 % at 4 GHz),
and that error moves with the steps. A check run kept the PFD (its fb held low) and the
breakpoints, and read within +-3 kHz over 60 ns at tt, so the offset came from the time points.
step_err_pct, replayed on the stored runs of e848496 with only the drift run's waveform
swapped, moved by -0.25 / -0.32 / -0.10 points (tt / ss / ff). That is inside the 1-point
tolerance, but it came from time points the closed run has and the drift run lost.

**Fix.** The drift run takes the closed run's reference timing again (td_ref, step_s and kstep as
the closed run has them, REF_ON = 0 as before). Its time points are then the closed run's count
to the point (67,559 / 67,708 / 67,575). Against e848496's drift run, the oscillator reads
-2.2 to +7.2 kHz window by window at tt (mean +0.6), +1.2 to +15.4 kHz at ss (mean +6.5) and
-9.7 to +28.5 kHz at ff (mean +7.7), against a drift of 8.8 / 2.1 / 12.8 MHz over the run. The
port's current reads -0.16 / +0.04 / -0.28 uA off in the first period and within 0.04 uA after
it. step_err_pct reads 11.38 / 15.50 / 7.08 (11.37 / 15.60 / 7.21 before). The first period is the only
one where the PFD mattered: in e848496 dn latched at the first feedback edge, which falls on
the window's edge, and the pump's switches shared charge onto vc.

**CPU.** e848496's drift deck and the new one, side by side at each corner: 405.3 / 354.8,
392.8 / 316.3 and 364.9 / 307.6 CPU-s (tt / ss / ff), -15.8 % over the three corners, about
60 CPU-s a corner. That is less than the fifth of the MOSFETs suggests: the PFD is static in
the drift run, and the divider's later stages switch at 2 GHz and below. The operating point
also takes longer once the divider is cut (up to 6,558 iterations against 2,338 at tt).

**Second failure: the deck's switch.** The first form chose the top in lock.sp with ngspice's
`.if (DRIFT_TOP == 1)`. The bench's first top run, the open-loop run, failed: ngspice expanded
the subcircuit call in the branch not taken ("unknown subckt ... sqc_top_drift"). With both
subcircuits defined (a deck by hand), the kit's own parameters failed to evaluate ("Undefined
parameter [crdlm4]").
**Fix:** no `.if`. The driver writes the drift run's deck from lock.sp and puts sqc_top_drift
on the top's card in sqc_top's place, with its definition before .end (loop_lib.lock_deck). A
unit test checks that this deck is lock.sp's own cards otherwise.

**Runs.** The variants: the drift deck of e848496's sign-off run (lock/C/drift) with the top
swapped, run through the benches' ngspice() in a scratch folder (development, not
committed). The figures were replayed with the e848496 run folder's stored logs and waveforms,
the drift waveform swapped (a development script). The cut's figures and CPU come from `signoff
sim signoff/sanquadclock.toml lock --corner C` (doc/benches.md, lock).
