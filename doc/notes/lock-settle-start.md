# lock bench: the settle form's first cycles were not in lock

**What failed.** The first settle-form run of the lock bench (tt, development run, the
reference's first edge at 4 ns) started with fb - ref at 46 ps, jumped to 173 ps one cycle
later and was still 18 ps off after 24 cycles, so the offset before the step (the static
offset taken out of the response) was a start-up transient, not the loop's static offset.

**Cause.** The behavioural feedback signal started high at t = 0 (its first rising edge had to
come 4 ns later, half a feedback period), so the PFD's dn output came out of the operating
point set and the pump discharged vc for the 4 ns until the first reference edge: 0.6 pC, a
43 mV step on C1 that the loop took some 20 cycles to work off.

**Fix.** The settle form's reference starts at 1.5 ns, so the feedback signal starts low and
its first rising edge (placed on the reference's) is the PFD's first event. The offset then
moves from 6 ps to the static 25 ps within 14 cycles (tt), and the 16 edges before the step
give the static offset.
