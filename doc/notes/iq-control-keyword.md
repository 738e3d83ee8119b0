# The iq deck's fine ends skipped: a control variable named like an operator

**What failed.** The first run of the iq deck with the segmented trim's search
(`SQC_CORNER=tt python3 benches/iq.py --seed 2`, on the branch h-iqb before its first commit,
with a stand-in coarse bank) stopped with `ngspice iq.sp failed (exit 0): PPerror: syntax error
in line segment ... ne lt 3.5`. The coarse search, chop 0's binary search and chop 1's walk had
run; the loop over the four fine ends had not, and the transient went on to the reference
reading after it.

**Cause.** The loop counter was named `ne`, which ngspice's control language reads as the
operator "not equal" (as it reads `eq`, `gt`, `lt`, `ge`, `le`, `and`, `or`, `not`): `while ne
lt 3.5` does not parse, the control block skips the statement and its body, and ngspice still
exits 0. The driver's scan of the log for error lines (sqc_env.ngspice) caught it; a driver that
read only the printed figures would have taken a sample with no fine ends.

**Fix.** The counter is `nend`. No control variable of the deck is named like an operator.
