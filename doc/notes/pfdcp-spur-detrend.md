# pfdcp bench: the spur's ramp removal took part of the ripple

**What failed.** The first spur figures of benches/pfdcp.py (tt -75.9 dBc, ss -76.3, ff -85.3 on
oscillator commit b1058d0) removed vc's residual ramp with a fitted line before taking the
fundamental. The bench's unit test (a 0.2 mV ripple at f_ref on a ramp, over two periods) read
0.173 mV: 1.3 dB low.

**Cause.** Over a whole number of periods a sine still correlates with time (the integral of
t sin(w t) is not zero), so the fitted line took part of the ripple with it.

**Fix.** The ramp is taken from vc's two ends, whole periods apart, where the ripple is the
same; the test reads 0.2 mV, and the bench's figures are from that version.
