# settle bench: at ff the band cannot reach 4.0 GHz from the worst residue below it

**What failed.** benches/settle.py at ff with the 1.8 mA core (osc commit 0d8cbac, merged at
lock commit 4e4e2d3): the run starting 39.2 MHz below 4.0 GHz (half the 47.2 MHz band step
plus one 15.6 MHz count of the search, band 10, vc forced to 0.889 V) did not lock in 8 us: vc
ran to 1.8 V and the loop slipped cycles from then on (edge offsets cycling through +-4 ns).
The run from 39.2 MHz above locked in 0.4 us. The bench exits with an error (no lock time to
print); settle_time is pending at ff.

**Cause.** The band's tuning curve at ff flattens above 1.1 V: 4.0036 GHz at 1.0 V, 4.0116 GHz at
1.2 V, 4.0143 GHz at 1.8 V (the bench's own oscillator runs). From the forced vc the band rises
by about 20 MHz at most, half the worst residue. With the earlier core (b1058d0) the same start
locked in 2.9 us (vc 1.36 V at lock). At tt the same start locks in 3.3 us with vc overshooting
to 1.65 V past the window's top (1.48 V): the range above the forced vc is short there too.

**Fix (open, the oscillator's).** The fine range must hold the search's residue on both sides of
the forced vc at every corner: more varactor range at the top of the window (the 1.00 V tap's
stagger), or a forced vc placed lower in the window, so that the curve's steep part lies on
both sides of it.
