# The coarse trials at two reference cycles: a decision still holding the coarse jump (ss 10)

**What failed.** The iq bench's compression of the logic's wait (two reference cycles after a
code change, one after a chop change, where the logic waits 8 and takes the majority of 8)
against the logic's own wait, on one sample: `SQC_CORNER=ss python3 benches/iq.py --seed 10`
and the same with `--nwait 8 --nread 8`, at 380279d (the coarse cell of h-trim's 371cdca as a
schematic, the detector of 2cdb680). The final codes differ: {7, 47} and 0.76 deg at two cycles,
{8, 17} and 0.03 deg at eight (flips 48 / 45 against 16 / 18, coarse code 7 against 8).

**Cause.** The first coarse trial, {7, 34}, comes straight after the untrimmed stretch at
{8, 32}, a jump of about one coarse step less two fine codes. Chop 0's reading there, 16 ns
after the jump, was x = -3.7 mV, above its flip (decision 0: v is not v_ref, the trial is not
kept); 64 ns after the same jump it was +14.8 mV, below (kept). Some 18 mV, about 12 fine codes
at ss's 1.45 mV a code, of that jump were still to come after two cycles: more than the creep
the fine steps showed (14-21 % of a jump left at 16 ns, design note: the iq bench's CPU, what
the search's timeline can give up). With the trial not kept the coarse code came out one lower,
and chop 0's fine binary search then read its second trial (48) 16 ns after a jump of 16 codes,
at -0.6 mV where the line through its later readings puts -7.4 mV: flip 48 where the settled
line gives about 45.

**Fix (open).** The coarse trials' readings need a wait measured for a coarse step at each
corner (the settled decision at a trial within a few fine codes of a flip), and the fine binary
search's first steps after the coarse search the same. Each cycle more on the 5-7 coarse
readings costs 40-56 ns a sample. Not done in this pass (the branch's deadline); the pending row
on the flips at two cycles a step stands, now with this sample's final code as its case.
