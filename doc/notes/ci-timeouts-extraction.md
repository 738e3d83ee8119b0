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
