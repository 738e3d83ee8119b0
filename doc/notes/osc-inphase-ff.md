# osc: at ff the in-phase mode is stable again

**What failed.** Started near in-phase (both kicks at t = 0), the oscillator stays in phase at
ff: Q 359.6-359.8 deg behind I from 30 ns to 140 ns at bands 8 and 15, vc 0.85 V, at 3.94 GHz
(band 8) instead of the quadrature mode's ~4.13 GHz (dev deck of the osc bench's sense run,
build/run/dev_nff/ff; the osc bench's sense_b08_near_deg reads 359.6 at ff). At tt the same
start reaches quadrature, slowly (353 deg at 30 ns, 270 deg at 55 ns). The kick starts reach
quadrature in both senses at every corner (sense_b00/b08/b15_lag/lead rows).

**Cause (not settled).** The n centre tap is not it: 0.3, 0.45, 1.0 and 1.5 nH instead of
0.66 nH all stay in phase at ff, band 8 (build/run/dev_x30 ... dev_x150/ff). At ff the tail
tanks' bare resonances are 7.81 (n) and 7.54 GHz (p) against 2 f_o = 8.27 GHz (osc, ff:
fbare_tailn_ghz, fbare_tailp_ghz), while at tt they straddle it (8.36, 7.74 against 7.98): with
both tails below 2 f_o the tail network no longer rejects the in-phase mode. The ledger says
the same from operating points: the mean tail capacitance is within 1.6 fF of L_m C_m/(4 L_t)
at every code at tt, 14-17 fF below it at ss and 25-29 fF above it at ff (benches/ledger.py,
tail_err_b<k> at each corner): the tail nodes' capacitance (pair junctions and overlaps) moves
with the corner against the main tank's (MIM-dominated) one. The likely fix is a
tail tuning that tracks over corners (the n tail's capacitance grows 15 % from tt to ff while
the main tank's falls), or a p tail coil of its own (the p tail sits 28 fF above the n tail).

**Still open.** Until then a start without the kick can lock I and Q in phase at ff; the chip
needs a start-up kick of its own (or the tail fix) before the sense flip-flop can rely on
quadrature.

**Also seen at ff: switching qflip leaves quadrature.** benches/p1_sense.py at ff: started with
Q leading, the oscillator holds -91 deg and the sense flip-flop reads 0; when the sequencer
stand-in sets qflip = 1 at 15 ns, the Q buffer's first stage moves its tail current to the other
pair, the Q tank's load changes for a moment, and the phase drifts from -91 to -143 deg by
28 ns while the sense output sits between the rails (1.1-1.5 V); the re-read no longer agrees
(row rotation_sense, ok = 0 at ff; 1 at tt and ss). Same cause: the quadrature mode is only
weakly held at ff. Fix with the tail tuning above; the buffer's polarity switch should also be
checked for the size of the load step it puts on the tank.

**Outcome (issue 6).** The core was redone (design notes: Device stress in the rail-limited
core; In-phase mode in the current-limited core): current-limited at 1.8 mA, differential tail
banks (the tails' common-mode load no longer moves with the band), the p centre tap through
1.0 nH, and tail coils placed in the middle of a window of tail detuning measured at every
corner. From a balanced start with seeded noise (no kick) the quad bench now reaches quadrature
at bands 0, 8, 12 and 15 at ff (worst 0.94 deg from it, benches/quad.py ff, commit 0d8cbac), as
at tt and ss (see signoff/pending's history and the report of issue 6). The p1 bench at ff reads
both senses, re-reads them unchanged after qflip and holds the outputs within 4.8 deg of 90 at
the control window's ends and middle (benches/p1_sense.py ff).
