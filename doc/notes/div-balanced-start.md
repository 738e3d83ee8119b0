# Divider: the simulator holds the CML divider in its balanced state

**What failed.** A transient of the CML divide-by-2 started from its DC operating point
showed no division (scratch transient, build/run/div_scratch, tt, 4 GHz): the operating
point is the exactly balanced state (every differential node at zero), and the simulated
circuit, perfectly symmetric and free of noise, stays there.

**Cause.** Not a circuit fault: the balanced state is an unstable equilibrium that noise and
mismatch leave at once in silicon. It does mean that a bench started from the operating
point proves nothing about start-up.

**Fix (bench).** Every transient of the divider bench starts from a random state with a
fixed seed per run: each CML latch node anywhere in its swing, each TSPC node at either rail,
forced by .ic for the initial operating point and released at t = 0. The nominal,
half-swing, 5 GHz, common-mode and sweep runs each use their own seed, so the divider is
shown to start from several arbitrary states. In every one of the nom, half, f5g, cm0 and
cm1 runs at tt, ss and ff the first whole fb period (from the second fb rising edge, 4 to
15 ns after the start) is already 32 input cycles to within 0.15 ns, and the later ones to
within 1 ps (divider bench waveforms, tt, ss, ff).
