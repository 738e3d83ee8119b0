# bias: the buffers' power at ff on the constant-swing bias

**What failed.** With the unit current that the new sqc_bias gives at ff (59.1 uA: the bias bench
at ff, commit 60bc986), the two buffers take 15.18 mW against the plan's 13 mW
(`SQC_CORNER=ff SQC_IBIAS_UA=59.1 python3 benches/buf.py --nominal`, commit 7f66e4a). At the
crossings they hold: 10.3-12.5 mW (doc/crossings.md, buf at the unit current of sqc_bias).

**Cause.** The unit current is vbg / Rr, so it moves as 1/R (res low at ff: 59.1 uA; res high at ss:
42.7 uA) while every CML swing I*R_load holds within 2.6 % of tt. A CML stage's power follows its
current: at ff, with res low and 1.89 V, the buffers take 18 % more current than at tt and 5 % more
supply. The sign-off benches' bias stand-in gives 50 uA at every corner and does not see it.

**Fix (open).** Either the buffers' tails shrink by the 15 % of headroom the constant swing leaves
them (their swing no longer falls 28 % at a cold, res-high corner), or their power target is judged
with the res corner's current; and the stand-in of the blocks' benches (sqc_env.unit_bias) should
carry the unit current that sqc_bias gives at the corner. Both are the buffers' and the benches'
owners' to take; sqc_bias keeps its I = vbg / Rr.
