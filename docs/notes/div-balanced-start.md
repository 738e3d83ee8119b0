# Divider: the simulator holds the CML divider in its balanced state

**What failed.** A transient of the CML divide-by-2 started from its DC operating point
never divided (scratch deck t2, tt, 4 GHz): the operating point is the perfectly balanced
state (every differential node at zero), and the simulated circuit, exactly symmetric and
free of noise, stays on it.

**Cause.** Not a circuit fault: the balanced state is an unstable equilibrium that noise and
mismatch leave at once in silicon. It does mean that a bench starting from the operating
point proves nothing about start-up.

**Fix (bench).** Every transient of the divider bench starts from a random state with a
fixed seed a run: each CML latch node anywhere in its swing, each TSPC node at either rail,
forced by .ic for the initial operating point and released at t = 0. The nominal, half-swing,
5 GHz and sweep runs each use a different seed, so the divider is shown to start from several
arbitrary states and divide by 32 within about two fb periods.
