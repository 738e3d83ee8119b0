# The iq bench's search: fewer decisions (study; built in d90adb6)

**Aim.** Find each chop phase's flip code with fewer simulated decisions than the two 6-step
binary searches (12 decisions of two reference cycles, 192 of a sample's 221 simulated ns; 233
at ss), the same flip codes as the logic's search (rtl/sqc_trim.sv), ends included.

**What the baseline says** (the CI of fcc945c, iq command.log of the 30 samples): the two
phases' flips lie far apart about the null, their half-difference (the offset after the
multiplier and the comparator's, in codes) is 1.5-20 codes and reaches past the trim's reach
(tt and ff sample 10: flips 1/63 and 0/63). A start code predicted from the untrimmed error
and the trim step alone gives the null, not the flips: a walk from it would take about as many
decisions as the offset has codes, more than the binary search. So chop phase 0 keeps the
logic's binary search.

**The plan for chop phase 1.** The offset is the same in both phases (chop turns the sign of
the phase term only, sqc_iqdet's header), so once chop 0's flip is found the comparator's
threshold is bracketed, in volts at its input (cp - cn, averaged over 1 ns before each decision
edge), between its readings at the two adjacent codes. One cycle in chop 1 at code 32 (after
step 0) reads cp - cn in chop 1; with chop 0's slope (sign turned) that predicts chop 1's
flip; a walk in the same run (each decision two reference cycles after its code, as now)
confirms it between two adjacent codes: code c read below and c + 1 above, 63 read below for
63, 1 read above for 0 (the binary search never reads code 0). Estimate: one run of
4.5 + 16 + 8 + 80 + 16 k ns (k = 2-3 decisions in chop 1) and the final code's run as now:
160-177 ns a sample against 221, 73-80 % of the CPU.

**Status.** Not built or measured in the pass that wrote this study. Built since (commits
c54dd1c, 9728730, d90adb6): one search run a sample, chop 1's first reading a cycle after the
chop switch, the walk as in design note: the iq bench's walk in chop phase 1 (the readings
after a large jump still hold part of it, so the walk goes one code at a time from the first
prediction). The estimate above assumed 2-3 decisions in chop 1; the measured counts, the CPU
and every figure before and after are in doc/benches.md, section iq.
