# pkdet: the first peak detector, its stress and its threshold's spread

**What failed.** The first sqc_pkdet (commit 47cdf6a) biased its followers' gates at vb = 0.60 V.
At the target (a 1.6 V differential peak, k = 0.9 of a side's 0.8 V reaching the gate) a gate
falls to about -0.12 V while its drain sits on vdd: 2.01 V at ff's 1.89 V supply, over the kit's
1.95 V (arithmetic from the cell's operating point). Its threshold moved 1.533-1.653 V over tt, ss,
ff and the four crossings against 1.600 V at tt (`SQC_CORNER=<c> python3 benches/pkdet.py`,
commit 47cdf6a): lower at -40 C (ss_cold 1.533, ff 1.614), higher at 125 C and with the
cap set low (ff_hot 1.653, ss_rclow 1.621). Followers four times wider (w=8, for weak inversion
at the peaks) put 14 fF on each tank node instead of 5 fF and spread the threshold more
(1.686-1.875 V against 1.788 at tt; working state before commit 6122dcc).

**Cause.** Stress: vb - k*A under ground for any peak over 2 vb / k. Spread: the rectifier's
followers conduct only near the peaks, so they need more drive (dV) than the reference follower at
the same bleed current; dV moves with temperature (about 2.4 n VT in weak inversion) and with the
process (at w=2 l=0.5 they are near strong inversion at the peaks). k moves little with the cap
set (Cc 50 fF against ~6 fF on the gate side).

**Fix.** vb = 0.75 V (ladder resized; vr ~1.4 V leaves the mirror 0.3 V at 1.71 V): the gates stay
within 1.95 V of the supply up to a 1.8 V differential peak. Followers back at w=2 (5 fF on the
tank). After it (`SQC_CORNER=<c> python3 benches/pkdet.py`, commit 6122dcc; doc/crossings.md): threshold 1.599 V at tt, 1.530-1.635 V over ss, ff and the four crossings (-4.3 % to +2.3 %), 5.0-5.7 fF on each tank node at 4 GHz, 0.080-0.128 mW. The spread stays open. A
tighter threshold needs dV cancelled, e.g. a reference rectifier driven by a known swing, or a
comparator clocked at the peak by the other core's zero crossing.

A reference bleed four times the rectifier's (so that the reference follower's extra drive would
cancel part of dV) moved the threshold to 1.376 V at tt and 1.321-1.386 V at ss, ss_cold and ff_hot
(-4.0 % to +0.8 %; working state after commit 76ec39a, not kept): the ss process, not the
temperature, is the larger part of the spread, and vr would need 0.1 V more than the mirror has
at 1.71 V.
