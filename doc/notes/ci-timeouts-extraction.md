# sign-off run: time-outs on the extracted core

**What failed.** The CI rehearsal on a clean clone of f3be2de (2026-12-21, the drawn core's
extraction in every bench that holds it) ended SIGNOFF FAIL for the whole IP, though every row
that missed was on the pending list: iq samples 1-5 at tt ran past the iq bench's 10-minute
time-out and the settle run at ff past its 15 minutes, so signoff gave iq_error, duty and
settle_time no value. The lock runs took about 37 of their 40 minutes.

**Cause.** On the extraction every bench that holds the core is 20-60 % slower than on the
schematic (osc 1528-1765 CPU-s against 760-890; iq 284-352 a sample against 180-277; lock
1967-2060 against about 1600): Magic's extraction gives one device a finger (536 in the core),
of which the benches merge back only the fingers of equal diffusion (132 devices against the
schematic's 92), and 471 coupling capacitors. The first iq samples share the machine with the
three osc runs, each with its own parallel ngspice runs, and ran about 11 minutes of wall time.

**Fix.** Time-outs of 20 minutes for iq, 30 for settle and 60 for lock (signoff/sanquadclock.toml),
and the lock bench's steps before its transistor run side by side (about 11 to 6 minutes of
wall time). The CI's wall time (4121 s) stays over the issue's 60 minutes: signoff/pending,
ci-cpu, names what would cut it.

**Again in the issue "The logic's OpenROAD flow, C bring-up, circuit faults, datasheet and
release".** Its CI rehearsal (a clean clone of 84990b3, 2026-12-21, `.ci/run` with an empty HOME)
ran the new flow bench and the benches all together, at a load of 15-17 on 8 cores. Two runs
met their time-outs: the flow, started 39 minutes in, was stopped at 15 minutes in its last step
(design note: flow, run time), and the lock bench's closed transistor run at tt (1245 CPU-s
alone, by hand on 06ba923) at the bench's own 1800 s. The flow's time-out is now 40 minutes, the
closed run's 4200 s and the lock bench's 90 minutes. By hand on the head: `signoff sim
signoff/sanquadclock.toml flow` met its three rows (setup 0.079 ns, hold 0.136 ns, 0 violations),
and the lock bench at tt (benches/lock.py --plot on 06ba923, the circuits of the head) gave the
CI rehearsal of f3be2de's figures (step_err_pct 43.65, f_err 0.134 ppm, pfd 21.04 ps, 18.28 mW).
