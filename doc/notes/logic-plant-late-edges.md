# logic: the plant's late edges held the reference back

**What failed.** With the amplitude step added, the lock bench's case "ff: static offset
150 ps, reset pulse 111 ps: never locked" locked at cycle 977. A trace of the harness's
writes showed every reference rising edge of that run driven 96-123 ps late, together with
the feedback edge, so that up and dn rose at once and up XOR dn was never wide.

**Cause.** The plant gives each reference period's edges in one list, and a feedback edge
delayed by the static offset (or by jitter) can fall past the period's end. The harness
(tb/sqc_tb.py) drove the list in order and only then waited for the period's end: an edge
due after the end was driven first, and the next period's reference edge after it. With
dn 150 ps behind ref, the reference edge moved onto dn's, and the pulse-width detector saw
nothing. The case had passed before only because the loop had not settled within the lock
limit; the edges were as late in that run.

**Fix.** The harness stops at the period's end and carries any later edge into the next
period's list, sorted with it; the reference edge is driven at its time. The case now ends
in LOCK_TIMEOUT with the pulses seen wide, and every lock case holds (python3 benches/rtl.py
at commit cd6ae61: failures_lock = 0).
