# iq: the trim's step and reach against the current-limited core

**What failed.** Row iq_error (2.0 deg) at ss. On the core of commit 0d8cbac (current-limited,
1.8 mA, 5.4 nH main coils) the iq bench read, at ss, 5.01, 8.12, 4.01 and 3.54 deg after trim in
samples 2, 3, 5 and 10 (the other six 0.29-1.72 deg), where sample 3 started 48.8 deg from
quadrature (`SQC_CORNER=ss python3 benches/iq.py --seed N`; tt met, 1.22 deg at worst, by
`signoff sim signoff/sanquadclock.toml iq --corner tt --samples 10`). One trim code moved
the output phase 1.97-2.90 deg near the final code (trim_step_local_deg) and at least
1.00-1.47 deg a code on average over 0-63 (trim_step_deg), against the plan's 0.3 deg; the
trim's reach from mid code was at least +41 to +67 deg and -16 to -26 deg (trim_range_pos_deg,
trim_range_neg_deg; the ends had not settled in the bench's 6 ns), so an untrimmed error of
more than about +20 deg in the other direction may have no flip (TRIM_RANGE). On the core before it (commit b1058d0) the same
samples read 1.5-1.8 deg a code near the flip at ss and sample 3 ended 3.7 deg off; on the
first, rail-limited core (commit 0f6554f) 0.38 deg a code and sample 3 ended 0.97 deg off.

**Cause.** The trim bank is sized in C (the kit's smallest MOS unit), but what the trim has
to cover and resolve is phase, and the phase per unit of tank mismatch grew as the core became
current-limited: the untrimmed error of sample 3 (coil mismatch +0.61 % on I, -0.77 % on Q) is
12.3 deg on the first core at ss, 42 deg on b1058d0 and 49 deg on 0d8cbac: about 9, 31 and 35
deg per % of difference between the two coils' L, against the 1.3 deg per % of tank mismatch
of the reference design (the plan, section Quadrature). The same weak coupling makes the
tanks' phase settle slowly after a code change (a time constant of about 4-5 ns at ss, band 8),
so the decision one reference cycle after the change sees 10-20 % of the change still to come.
In samples 2 and 5 that alone moved the result: code 28 was decided at 89.4 deg while still
falling from code 24's 97.7 deg toward its settled 85.1 deg, in both chop phases alike, so the
midpoint could not cancel it. The same sample 2 with two reference cycles a step
(`--nwait 2`) ends at code 26, 0.18 deg from quadrature, but takes 294 CPU-s against the
sample's cap of 240. The other part is the step itself: sample 3's flip lies between codes 7
and 8, which read 98.0 and 90.0 deg, and the midpoint of two equal flip codes can land on either.

**Fix (open: the oscillator core's).** To meet the plan's budget (trim step +-0.15 deg) at this
sensitivity, one code must move the phase 0.3 deg: C_u about 0.3 / 2.6 = 0.12 of today's unit
near the flip (0.2-0.3 of it on average), i.e. about 0.04-0.1 fF against the swing of the 0.42 x 0.15 um unit
(about 0.35 fF, an estimate from its gate area), which needs a series capacitor or a capacitive divider, and then 8-9
bits to reach the untrimmed errors (3 sigma of the coils' L difference alone is 1.3 %, about 45 deg
here). Stronger I/Q coupling in the core reduces all three (step, reach and
settling) together and is the better fix; with the first core's 9 deg/% the present bank met
the row.

**Attempt on the drawn core (2026-12-21, bench).** With the extraction's mismatch at the kit's own
sigma (design note: mismatch of devices written with m), `signoff sim signoff/sanquadclock.toml
iq --corner ss --samples 10` on ff77bca gave 0.29-3.71 deg after trim, seven samples over 2.0,
their signed errors nearly all negative (-1.4 to -3.7 deg) though the untrimmed errors were
small (1.2-3.6 deg in five of them): sample 4 started 2.8 deg off and ended 3.1 deg off at code
32, the code it started at. The search had decided on a phase still settling. The same samples
4 and 8 with two reference cycles a step (their sign-off header and netlist, `--nwait 2`) ended
at codes 31 and 30, 0.62 and 0.29 deg from quadrature; at tt samples 1 and 2 with one cycle
ended 0.27 and 0.80 deg off (signoff sim, --samples 2). The bench now waits two cycles a step at
ss (benches/iq.py, NWAIT_AT; since issue 14 at every corner: design note: the iq bench's CPU and
wall time), still a compression of the logic's own wait of 8 cycles and 8
decisions; its CPU time at ss is 450-570 s a sample. Samples 2 and 3 the same way: sample 2
ended 0.49 deg off (3.51 with one cycle); sample 3, whose coils differ by 1.38 % (a 3-sigma
draw), read -68 deg untrimmed at 20-28 ns (-51 at 12-20 ns with one cycle: its phase still
running off after the start), and its two chop phases' searches ended 24 codes apart (31 and 7):
code 19, 17.3 deg off (3.2 with one cycle). Its waveform (2 ns windows of the same run) shows
why: at code 32 the output lag runs from 53 deg at 4 ns to 9 deg at 26 ns, and on through -100
deg at code 16 (40 ns) to -120 deg at code 24 (58 ns): the two cores are not locked to each
other. A 1.38 % difference of the main coils at ss is past the current-limited core's locking
range, so the I/Q phase slips until the trim brings the tanks back near each other, and the
search decides on a slipping phase; one cycle a step had come out near the flip by chance. Open
(the core's): stronger I/Q coupling, which also widens the locking range; the logic reads codes 0
and 63 first and sets TRIM_RANGE when they agree, which the bench's stand-in does not.
