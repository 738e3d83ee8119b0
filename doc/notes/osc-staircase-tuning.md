# osc: a staircase of vc points in one run reads the running oscillator, not a fresh start

**What was tried.** Several vc points of a band in one transient, vc stepped between windows, so
that only the first point pays the kick, the start-up and the operating point (about 45 % of a
point's Newton iterations then). Band 8 at tt, vc 0.2776 V for 12.2 ns, then a 50 ps ramp to
0.3776 V (the K_VCO pair's second point): 24-cycle windows read 3.831209 GHz from 12.5 ns,
3.831255 GHz from 14 ns, 3.831663 GHz from 20 ns and 3.832364 GHz from 33 ns, against
3.832124 GHz for the fresh start at 0.3776 V read from 6 ns (by hand, e848496's band deck, one
ngspice run each).

**Cause.** Each varactor's gate sits behind a 210 fF MIM coupling capacitor and a 200 kOhm bias
resistor (sqc_varactor). A vc step couples into the gate through the varactor's own capacitance
and the gate then relaxes through the resistor with a time constant of some 50 ns: right after
a 0.1 V step the point reads 0.9 MHz low, and it crosses the fresh start's figure only some
25 ns later, while the whole oscillator still drifts up by about 0.05 MHz a ns. The points 0.3-
0.4 V apart (window end to middle) would be several MHz off, past the band overlap's and the
drift margin's 2 MHz tolerance, and a K_VCO pair's 0.9 MHz error is 6 % of its local slope.

**Fix.** None in the bench: every tuning point stays a fresh start from its own operating point
(the band table's start-up was shortened instead, osc.T_TABLE). The staircase's reading is the
running oscillator's gain, the figure the lock bench's note on the step agreement asks for; it
is not the tuning table's.
