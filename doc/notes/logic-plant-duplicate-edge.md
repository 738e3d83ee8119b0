# logic: the plant gave one divider edge twice

**What failed.** The plant's unit test of the R5 stimulus (model/tests/test_sqc_plant.py,
tap held at 250 MHz x 1.03, phase 0.37) counted 267 rising tap edges in 128 reference
periods against 263.7: one extra edge every 16 or 17 periods.

**Cause.** Each period found its first divider edge again from the oscillator's phase in
floating point, rounded up to the next quarter of an fb cycle. An edge that fell on a period's
end (8.000 ns) was emitted at the end of that period and again at 0.000 ns of the next.

**Fix.** The plant carries the integer index of the next divider edge from one period to the
next, so each edge is emitted once. The logic never saw a second rising edge (the tap was
already high at the repeat), so the counts of the earlier bench runs were right; the R5 cases
were run again after the fix with the same results.
