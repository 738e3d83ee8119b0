# osc: the operating point by source stepping failed a stress run's first time point at tt

**What failed.** 3e784d1 set `.options noopiter gminsteps=0` in benches/osc.sp: the operating
point straight by source stepping, 425 Newton iterations against gmin stepping's 1,570 (about
0.3 CPU-s a run, some 115 runs a corner). Operating points by hand (bands 0-15 in steps, a
detector and a stress deck, ss, tt and ff, the baseline's decks) all converged, within 1.4e-5 V
of gmin stepping's, and the whole bench at ss and ff read every figure within its tolerance
(frequencies within 3e-6, 493.9 and 554.9 CPU-s). At tt the sign-off form failed
(`signoff sim signoff/sanquadclock.toml osc --corner tt` at 3e784d1): one of the stress runs,
which take an operating point (`op`, for the core source's vdsat) and then the transient,
stopped with `TRAN: Timestep too small; initial timepoint: trouble with node "xq.xidac.s0"`.

**Cause.** The core DAC's source nodes (xq.xidac.s0..s4) are the weakest-defined nodes of the
deck: gmin and source stepping leave them 1e-7 to 2e-5 V apart, both inside the Newton
tolerance. The transient's own operating point, started from the first `op`'s solution, left
the first time point a state it could not step from at that band and vc. Operating points by
hand at other bands said nothing about it: the failure was in the transient's first step, after
two operating points in one deck.

**Fix.** Reverted: osc.sp keeps `.options noopiter` (gmin stepping, design note: KLU's first
try). The 0.3 CPU-s an operating point is left on the table; a later try would need the stress
deck's `op` and transient checked at every band, vc and corner, not only operating points.

**Tried again** (6a7f3bd, also in p1.sp, without this note read first): bands 0, 8 and 15 by hand
at ss and ff and `signoff sim ... osc p1 --corner ss` read every figure within tolerance, and the
CI rehearsal on a clean clone of df58b97 failed the same way at tt, bands 0 and 15 (the points
with the stress read's `op` before the transient, node xq.xidac.s0). Reverted again (14f6f0e,
94295ee); a CPU cut that changes the operating point's path needs the sign-off form at every
corner before it lands.
