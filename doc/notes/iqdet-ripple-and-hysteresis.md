# sqc_iqdet: two causes of a shifted flip

**1. Ripple sampled at a fixed phase.** With one RC pole (6 kOhm, tau 1.6 ns) the multiplier
output at exactly 90 deg read -3.3 mV with Q lagging and +3.3 mV with Q leading, and its
sign followed the chop phase (bench iqdet decks at tt, the average read just before the
10 ns decision). That is 0.8 deg of error that the chop midpoint does not remove.
Cause: the 8 GHz product term, down only 80x; the reference clock is locked to the 4 GHz
(N = 32), so the comparator samples this ripple at the same phase every decision, and its
sign follows the order of I and Q and the chop phase. Fix: a second pole (2 kOhm with 60 fF
differential and 40 fF to vss a side, tau ~0.3 ns) between the average and the comparator;
the residual at 90 deg is 0.15 mV (0.03 deg).

**2. Hysteresis from the output latch.** The first full bench (tt) put the two chop phases'
flips at 80.6 and 99.4 deg with ideal devices: the midpoint was right (90.0) but the flips
were 9.4 deg away, at the end of the trim range. Cause: the StrongARM outputs drove a NAND SR
latch directly; the latch's state loads the two outputs unequally (Miller on the side whose
NAND is about to switch), so the previous decision biased the next one. Fix: each StrongARM
output drives one equal minimum inverter, and a NOR SR latch follows. The kickback on the
(then 12.5 fF) second-pole caps was also 0.3 V; the caps were raised to 10x the comparator's
input capacitance, and the input pair to w=4 l=0.3 (4.3 mV sigma). After the fix the
nominal flips sit at 90 +- 0.125 deg (bench iqdet, tt).
