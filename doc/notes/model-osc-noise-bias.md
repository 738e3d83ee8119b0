# model bench: tail nodes held by ideal sources overstated the oscillator's noise

**What failed.** The first .noise at the oscillator's bias points (benches/model.py, tt, band 8)
held the tank and tail nodes with ideal sources and opened the coils at RF (1 H). It read a mean
white differential noise current of 2.0e-22 A^2/Hz into I's tank, 17 times the main coil's loss,
and L(1 MHz) = -118.4 dBc/Hz.

**Cause.** A source on a tail node is a short at 4 GHz too: a switching pair in triode (32 Ohm)
then drove its whole 4kT/Ron into the held tank, which the real tail network, tens of Ohm at
f_o, never lets it do (the reference design's Figure 11.3.3: the impedance mismatch that keeps
a triode switch's noise out of the tanks).

**Fix.** The tail nodes are held through 1 H: their DC point is the cycle's, and at 4 GHz they
see their own tail network. The coils stay in (their loss then sits in the reading, no separate
term). Mean white density 1.1e-22 A^2/Hz, L(1 MHz) = -120.3 dBc/Hz (benches/model.py, tt).
