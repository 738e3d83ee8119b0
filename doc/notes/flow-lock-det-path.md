# flow: the lock detector's compare path at the slow corner

**What failed.** The first run of the logic through the stock OpenROAD flow (flow/run.sh,
2026-12-21) missed setup by 4.47 ns at the slow corner (ss, 100 C, 1.60 V, 5 % derate): 61
endpoints in the reference domain, the worst u_lock.st[0], a 125 MHz path of 11.9 ns from
u_lock.g_pos through the Gray-to-binary chain, fb count minus reference count, minus the base,
the magnitude's negation, the comparison with TRIP and the state muxes. repair_timing could not
close it.

**Cause.** sqc_lock_det formed d = gray2bin(g_pos) - rcnt, then d - base, its magnitude and two
comparisons in one reference cycle: three 8-bit subtractions in a row behind a seven-deep XOR
chain.

**Fix.** d is a register: conversion and subtraction in one cycle, the comparisons against base
in the next. The trip compares d - base with +TRIP or -TRIP by its sign bit (dd >= TRIP when
positive, dd <= -TRIP as a two's-complement word when negative), with no negation; the sign bit
picks the comparison, so the unsigned fault of the earlier note (logic: loss of lock on every
cycle once locked) does not return. d lags by one reference cycle and only its changes count,
so lock and loss of lock come one cycle later (the rtl bench's loss-of-lock cases allow 16
cycles for the synchronisers). The next run left the reference domain at -0.41 ns, on the APB read path alone
(design note: flow, the APB read path across two port budgets).
