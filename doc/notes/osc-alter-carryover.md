# osc: tuning points after the first one inherited the previous run's state

**What failed.** The osc bench's band deck runs one transient per vc point, changing vc with
`alter` between them. From the second point on, the runs did not repeat the first one's start:
Q's phase behind I read 66-87 deg instead of 89.4 deg, and at band 1 (tt, window 0.31-1.40 V)
the frequency at mid+0.05 V came out 1.4 MHz *below* the one at mid-0.05 V (benches/osc.py,
tt, first run with the kick start; band logs in build/run/osc/tt). The sweeps that sized the
varactor before it (the old .ic start) flipped between Q lagging and Q leading from point to point
for the same reason.

**Cause.** In an ngspice control block a second `tran` after `alter` alone does not start from
the same state as the first: part of the previous analysis's state is carried into the next
start (breakpoints of the kick sources and the previous solution as the operating point's
guess), so each later point starts from a different place and is not settled at 8 ns.

**Fix.** `reset` before each `alter`: the later points then equal single-point decks to all
printed digits (band 3, tt, vc 0.409 and 0.880 V: 4.23769 and 4.33221 GHz, 89.43 and
89.42 deg in both; build/run/dev_reset/tt).
