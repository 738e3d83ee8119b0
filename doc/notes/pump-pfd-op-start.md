# pump: PFD operating point between levels

**What failed.** The pfdcp bench's reset-pulse run (benches/pfdcp_reset.sp) stopped at the
crossing ss_cold (ss, 1.71 V, -40 C): "measure wu5: out of interval", and the widths it did
measure were negative (-7.83 ns).

**Cause.** The DC operating point of the PFD at that crossing sits inside its reset loop
between levels (y at 0.79 V, w at 0.80 V, rst at 0.71 V) with up and dn high, and stays there
until the first reference edge at 2 ns clears it. The deck counted edges from time zero, so
its k-th rise was paired with the (k-1)-th fall. The PFD itself works from the first edge on
(reset pulse 172 ps at ss_cold once the edges are counted from 9 ns): a balanced operating point is a simulation
state, which the first edge (or any noise) leaves.

**Fix.** The deck counts its edges from 9 ns, after the first measured cycle's start (its
averages and charges were already taken from 9 ns): the same edges at tt, ss and ff as before.
After it (benches/crossings.py, the pump's short run): reset pulse 140.2 ps (tt), 182.2 (ss),
111.6 (ff), 172.3 (ss_cold), 142.8 (ff_hot), 111.6 (ff_rchigh), 182.4 ps (ss_rclow); the
issue-6 figures at tt, ss, ff were 139, 181 and 111 ps.
