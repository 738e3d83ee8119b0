# trim: the segmented search's simulation cost, and the CI that ran out of time

**What failed.** The sign-off run's CPU budget (at most 15 % over 2cdb680's), and then CI itself:
the CI of 20dc25a on the project's CI machine did not finish within its 7200 s. The part of its output
that was kept ends with the sign-off report's goals line and make's messages of a stopped job.

**Measured, side by side on one machine (2026-12-23, the two runs at the same time, two cores
each):** `signoff sim -j 2 --out build/signoff/m_iq signoff/sanquadclock.toml iq --corner tt
--samples 2` in a clean worktree of 2cdb680 and in 20dc25a's tree. Sample 2: 2cdb680 144.5
simulated ns, 106,928 Newton iterations, 221.8 CPU-s; 20dc25a 328.5 ns, 239,839 iterations, 658.4
CPU-s, 2.97 times. Of that, 2.27 times is the search's simulated time (the coarse search's four
trials in both chop phases, both fine ends in each chop phase, design review U7 and V4) and 1.32
times the cost of a Newton iteration. The same 2cdb680 sample took 88.1 CPU-s in its own CI run:
this machine ran 2.5 times slower that day, so CPU-s compare only within one day and one machine.

**Where the iteration's cost goes (instruction counts, which do not depend on the machine's
load).** tt sample 1's final-code deck, 2 ns, under `valgrind --tool=callgrind`: 27.34 G
instructions with the coarse segment's extraction, 19.74 G with its subcircuit emptied; of that,
the operating point 12.03 G against 6.85 G (gmin stepping) and the transient 15.30 G against
12.89 G, 19 % more a simulated ns. With the segment's 18 kit resistors (res_xhigh_po and
res_high_po, whose body is a voltage-dependent expression) as ideal resistors: 22.99 G; with its
286 extracted capacitors left out: 25.64 G. Wall-clock timings of the same decks varied by up to
1.8 times from run to run on this machine and are not used.

**The osc bench did not grow:** 1,302.6 CPU-s at tt (`signoff sim -j 4 --out build/signoff/m_osc
signoff/sanquadclock.toml osc --corner tt` at 20dc25a, the same day), against 575 in the CI of
5793859 on a machine about 2.5 times faster.

**Fix (in part).** The iq bench's search stays as the logic's (its cost is the simulated time of
the readings the logic makes); the model bench's runs go side by side in three stages (the
curve, the divider and the bias cell; then the six runs at the lock point, the pushing among
them; then the buffer), so the planted filter fault's three model reruns, which run after every other
bench, take less wall time. The budget stays open (signoff/pending, cpu-budget) with the sign-off
run's CPU beside 2cdb680's.
