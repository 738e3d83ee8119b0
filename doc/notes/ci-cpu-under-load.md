# The sign-off run's CPU under load: the cuts read smaller in CI than in their paired runs

**What was seen.** The issue "The sign-off run in three quarters of its CPU" asks for the sign-off
run's CPU at most 75 % of fcc945c's, side by side on one machine. Each cut was measured by its
bench run twice at once, before and after, on this machine (the bench's section of
doc/benches.md): iq 0.82, lock 0.81, osc 0.81, model 0.80, settle 0.98, quad 0.88, p1 0.90, and
the filter fault's reruns 702 -> 242 CPU-s; weighted by the baseline's shares, about 0.82 of the
whole. The two CI runs, one after the other with nothing else on the machine (e848496, then
fcc945c; doc/benches.md, section "The sign-off run's CPU on one machine"), gave 12,513 against
14,701 CPU-s: 0.851. The lock, model and settle benches and the faults kept their cuts there
(0.75, 0.73, 0.83, 0.40); iq and osc did not (0.93 and 0.98).

**Cause, as far as measured.** A process's CPU seconds for one piece of work rise with the number
of busy cores on this machine (a KVM guest of 8 cores): the iq bench's tt sample 1, an earlier
form of the one-run search, took 136 CPU-s on a quiet machine and 168 on a loaded one. iq and
osc run in the CI's first 15 minutes, where the 30 iq samples keep all eight cores busy; in the
baseline the iq sample's two search runs ran side by side (one sample on two cores, 75 s of wall
a sample at tt), in the new head one after the other (one core, 170 s). The paired runs by hand
ran beside other benches, but not with all eight cores kept busy throughout. Benches whose work did not change read the same in both
CI runs (rtl 36 and 36, flow 309 and 303), so the machine's speed did not drift between them.
Not established: why the same work saved under partial load is not saved under full load (the
shared cache, the host's clock under all-core load); instruction counts (valgrind's callgrind,
repeatable whatever the load) of one osc deck before and after would settle it.

**Fix open.** (1) Measure the cuts by a count that load does not move (callgrind on one deck a
bench). (2) Further cuts where the profiles show the work: the osc bench's band tables (69 % of
it; the kick and 6 ns of start-up are 42 % of each tuning point), the lock bench's closed and
drift runs (device load at the fixed 5 ps step, 70 % of each), the iq walk's settling
(3-7 decisions in chop 1 where 2-3 were planned; design note: the iq bench's walk in chop
phase 1).
