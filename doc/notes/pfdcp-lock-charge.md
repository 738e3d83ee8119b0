# pfdcp bench: the loop's charge a cycle scattered, so lock was not found at ff

**What failed.** `signoff sim ... pfdcp --corner ff` (oscillator commit 0d8cbac) stopped with
"no offset with less than 0.05 fC a cycle": the Newton steps on the feedback offset went 4.1,
1.1, 1.8, 2.6 ps with charges of +0.58, -0.13, -0.15, +0.03 fC a cycle, no closer.

**Cause.** The charge was the integral of the pump's output current over one period. Each
period holds an up and a down pulse of about 17-20 fC; on the transient's time points (10 ps
at most) their integrals are good to about 1 %, so the net charge scattered by about 0.15 fC
from one run to the next, more than the 0.05 fC asked for.

**Fix.** The charge is read from what the filter holds, C2 vc + C1 vz, half a nanosecond before
one reference edge and a period later (C1 and C2 from the admittance fit): node voltages on
smooth waveforms, with no pulse to integrate. The same ff case then converges in two runs
(-0.011 fC a cycle at 2.2 ps).
