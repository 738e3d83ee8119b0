# trim: the coarse segment doubles the oscillator's simulation cost

**What failed.** The sign-off run's CPU budget (at most 15 % over 2cdb680's). With the coarse
segment's extraction in, each oscillator transient of the osc bench took about twice its CPU
(band runs 51-66 CPU-s against 22-42 at tt, time points and Newton iterations the same; CI
rehearsal of 63af89d against the run of 2cdb680), and the iq bench's samples 644-896 CPU-s against
117-132 (2.3 x the simulated time of the segmented search and more cost a Newton iteration). The
rehearsal was stopped at 62 minutes with 12 of 30 iq samples done.

**Cause (likely, not measured apart).** 120 one-micron MIMs, each the kit model's capacitor with
two series resistors (two more nodes each), 16 plate resistors and 286 extracted capacitors: the
matrix grows, and its cost a Newton iteration with it. An iq deck with the segment's subcircuit
emptied ran 31 CPU-s against 47 (tt sample 2's final-code run, by hand under load).

**Fix (open).** Fewer, larger drawn units (or units merged per bit), then the iq bench's own cuts
(stop a sample at a chop phase's TRIM_RANGE as the logic does). Listed as cpu-budget.
