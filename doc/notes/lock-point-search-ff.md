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

**Fix.** After the third run, with runs on both sides of 4.0 GHz, the search takes a secant
step in the start vc between the nearest run below and the nearest above (up to six runs). At
tt and ss the first three runs are unchanged. The ff case is on the pending list until a
sign-off run shows it (rows lock_frequency and lock_phase).
