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

**Second attempt: the iq bench's time step, 8 ps instead of 5 ps (eca82aa).** The iq bench's
transient took its largest step almost everywhere (tt sample 2: 66,362 accepted points over
328.5 simulated ns, 4.95 ps on average), so the step set the cost. Trap's phase error grows as the
step squared and is the same in both cores; by hand against 1.25 ps at tt sample 2, 8 ps read the
same flips and final code, the lag there 0.016 deg low (table in doc/benches.md, section iq, time
step). The iq bench took 0.68 of its CPU (0.63-0.75 over tt, ss and ff by hand).

**Measured, one machine, one run after the other (2026-12-23):** `.ci/run` on a clean clone of
eca82aa, then on a clean clone of 2cdb680 (while two helpers' short benches shared the cores in
the second run and in part of the first; both runs take their cores through the same slots):

| bench | 2cdb680 (CPU-s) | eca82aa (CPU-s) | ratio |
|---|---|---|---|
| iq | 3,128 | 5,891 | 1.88 |
| lock | 2,395 | 3,392 | 1.42 |
| osc | 1,165 | 1,997 | 1.71 |
| model | 525 | 1,023 | 1.95 |
| settle | 469 | 902 | 1.92 |
| quad | 503 | 768 | 1.53 |
| p1 | 363 | 450 | 1.24 |
| pfdcp | 132 | 283 | 2.14 |
| flow, rtl, ron | 322 | 400 | 1.24 |
| faults' reruns | 249 | 933 | 3.75 |
| **sign-off run** | **9,252** | **16,038** | **1.73** |
| CI wall (s) | 1,668 | 2,434 | 1.46 |

So the head's CI takes 41 minutes on this machine, within the issue's 45, but its sign-off run's
CPU is 1.73 times 2cdb680's against the budget's 1.15. The growth is not the iq bench's alone:
every bench that holds the oscillator grew by 1.4-2.1 times, which is the coarse segment's
extraction in each transient (1.32 times an iteration's cost, above) and item 0's repairs (each
bench runs its own tuning points: model, settle and pfdcp no longer read the model bench's), and
the planted filter fault now reruns the model bench at three corners (design review W2).

**Still open.** The coarse segment's plate biases on fewer kit resistors (the callgrind count above:
ideal resistors in their place cut an iteration's instructions by 16 %, most of it in the
operating point), and the chop-0 search seeded from the coarse trials' readings.
