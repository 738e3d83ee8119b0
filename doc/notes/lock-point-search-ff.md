# lock: the lock point search stopped at ff

**What failed.** In the CI rehearsal on a clean clone of cbd1021 (2026-12-21) the lock bench
exited with an error at ff: in band 9 its three open-loop runs of the whole top, started at vc
0.775, 0.708 and 0.691 V, gave 4.0113, 4.0028 and 3.9978 GHz (vc settling at 0.807, 0.758 and
0.727 V), none within 400 ppm of 4.0 GHz, and the search allowed no fourth run. So lock_frequency,
lock_phase and step_agreement had no figure at ff, and the sign-off run ended SIGNOFF FAIL.

**Cause.** Each step rescales the oscillator's own tuning curve by the last run's load ratio and
solves it again; with the native varactor staggers the top's vc moves from its start by a
different amount at each start (32-50 mV), so the steps circle the lock point instead of
closing on it.

**Tried.** A secant step in the start vc after the third run, between the nearest runs
below and above 4.0 GHz (benches/loop_lib.py, lock_point, by hand at ff): the fourth run,
started at 0.6986 V, gave 3.99665 GHz, below the third's 3.99778 GHz from 0.6912 V. The
open-loop frequency over 30 ns is not a function of the start vc alone: the oscillator's slow
bias nodes are still settling (design note: lock bench, slow start), the same cause as the
step_agreement miss. The step was taken out again; the search is as it was.

**Still open.** A lock point search that waits out the bias settling (a longer open-loop run
at ff, or a bias network that settles within ~20 ns), so that 400 ppm is reachable; until then
lock_frequency and lock_phase at ff are on the pending list.
