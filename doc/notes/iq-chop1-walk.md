# The iq bench's walk in chop phase 1: readings that still hold the last jump

**Aim** (design note: the iq bench's search, fewer decisions). One search run a sample: chop
phase 0's binary search as before, then chop phase 1 in the same transient, walking from a
prediction made of the comparator's input x = cp - cn (averaged over the nanosecond before each
decision edge) to an adjacent pair of codes, the second read below and the first above.

**What failed.** The first walk (commit c54dd1c) predicted each next code from all of chop 1's
readings: between readings on both sides of the threshold by their line (regula falsi), from
one side by the slope of its last two readings. In the sign-off run of c54dd1c at tt
(`signoff sim -j 2 --out build/signoff/iq_tt signoff/sanquadclock.toml iq --corner tt --samples
10`) samples 1 and 6 took 9 and 8 decisions in chop 1, more than the binary search's six, and
the ten samples 42 in all. The second (9728730) jumped once to the first prediction, then went
one code on unless the last reading, one code or two from the code before, put the crossing 4
codes or more away; its guard bisected when a step's worse outcome would leave more to bisect
than bisecting the bracket after the first reading, plus 2. The same run: 41 decisions; sample 1
took 8, sample 6 took 9, three of them bisections.

**Cause.** Two, both seen in the waveforms of x (the search run's iq.txt):
1. After a jump of tens of codes the tanks' phase creeps for tens of ns. Sample tt 1: chop 1's
   first reading at code 49 (19.6 mV, threshold -7.4 mV) put the flip at 19, two codes from
   where the walk ended (17); x at code 19 read 0.1 mV 16 ns after the jump, still falling,
   and at code 18, one code on, -2.9 mV against -5.6 mV when code 18 is reached in small steps.
   Each of those readings put the crossing 5-8 codes too far back; the first walk jumped there
   (to code 7) and then crept back up one code a step with the line between a settled reading
   and the unsettled one at 19; the second jumped from the reading at 18 (to code 13).
   The first prediction itself, made from a reading at a code held since chop 0's last step,
   lay within 0-2 codes of the walk's end in all ten tt samples.
2. A guard tied to the bracket after the first reading is too tight where that bracket is
   lopsided: in sample tt 6 the first reading (code 53, read above) left the bracket [0, 53];
   after three one-code steps (26, 25, 24, all above) the step to 23 had a worse outcome of 5
   more bisections ([0, 23]), 3 + 1 + 5 > 8, so it bisected from 0 upwards, although 23 then
   read below and closed the bracket.

**Fix** (d90adb6). A reading is trusted for a jump only when its code and the one before each
lie 2 codes or less from the code before them (two small steps after any jump); otherwise the
walk goes one code on. The guard's budget is the binary search's six decisions and three more
after the first reading (at most ten in chop 1), so a walk in a lopsided bracket is not cut
short. At tt no sample bisected (36 decisions in chop 1 for the ten, against the binary
search's 60).

**Still too tight at ss** (the sign-off run of d90adb6 at ss). Samples 1 and 6 walked one code
a step from a first prediction 4-5 codes off (the creep at ss is slower: four readings in a row
stayed on one side) and reached the budget's edge with the bracket still [0, c]: a step to
c - 1 had a worse outcome of 5 more bisections, so each bisected from 0 upwards, 10 decisions
(3 and 4 bisections) where one more step would have closed the bracket (at 20 and 28, the codes
the bisections ended on). Fix (the commit after d90adb6): a budget of six and five (at most
twelve decisions in chop 1, the run's end at 284.5 ns). A larger budget makes the guard fire in
a subset of the cases it fired in before, so every sample whose walk did not bisect takes the
same path and the same decisions (the deck is deterministic); the corners with a bisecting
sample were run again. Unit tests: benches/tests/test_iq.py (the walk on stand-in
detectors with straight and bent trims, ends, noise, a slope ten times off, the unsettled
readings of sample tt 1).

**Measured after the fix:** doc/benches.md, section iq (the 30 samples before and after).
