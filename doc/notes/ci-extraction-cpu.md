# The extraction's CPU time

**What failed.** The CI of the issue "The drawn oscillator core" took 3676 s on 8 cores (its
rehearsal on f3be2de 4121 s), over the 60 minutes the plan gives a whole CI, with the flow and
two circuit faults still to add. Every bench that holds the extracted core ran 20-60 % slower
than on the schematic (signoff/pending, ci-cpu).

**Cause.** The equal-diffusion merge left 132 devices of the extraction's 536 fingers (the
schematic has 92): a row's outer fingers, with a source or drain of their own, have other ad/as
than its inner ones and stayed devices of their own. The 471 coupling capacitors cost a further
~9 % (one osc run at band 8 without them, by hand; not taken: they are the extraction).

**Fix.** Fingers that differ only in ad, as, pd and ps are one device with the m-weighted mean of
each (their sums come back with m; w and l, which pick the model's bin, are unchanged), and carry
mult (design note: mismatch of devices written with m). One osc run at band 8, tt, two vc points
(by hand, 2026-12-21, build/exp of the cpu branch): 16.4 CPU-s before, 12.8 after (schematic 9.1),
frequencies within 1 ppm. One iq sample (seed 3, tt): 392 CPU-s before, 336 after. The quad
bench's tail window (a design figure with no row, two thirds of its CPU) and the osc bench's
start-sense and trim-end runs (design figures, no row) now run by hand (`make review`): quad at
tt took 234 CPU-s (the CI rehearsal of f3be2de: 513-630 a corner).
