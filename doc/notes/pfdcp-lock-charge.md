# pfdcp bench: the loop's charge a cycle scattered, so lock was not found at ff

**What failed.** `signoff sim ... pfdcp --corner ff` (oscillator commit 0d8cbac) stopped with
"no offset with less than 0.05 fC a cycle": the Newton steps on the feedback offset went 4.1,
1.1, 1.8, 2.6 ps with charges of +0.58, -0.13, -0.15, +0.03 fC a cycle, no closer.

**Cause.** The charge was the integral of the pump's output current over one period. Each
period holds an up and a down pulse of about 17-20 fC; on the transient's time points (10 ps
at most) their integrals are good to about 1 %, so the net charge scattered by about 0.15 fC
from one run to the next, more than the 0.05 fC asked for.

**Fix.** Two. The charge is read from what the filter holds, C2 vc + C1 vz, half a nanosecond
before one reference edge and a period later (C1 and C2 from the admittance fit), with no pulse
to integrate. That alone still left steps of about 1 fC between offsets 1 ps apart (at vc
0.991 V, ff: -0.40 fC at 5.6 ps, +0.57 at 7.7, +0.52 at 8.3): the spur run's 10 ps time-step
bound moved the edges. At 2 ps the charge is a straight line of offset (0.05, 0.28, 0.53 fC at
5.6, 6.6, 7.7 ps), and the spur run keeps that bound (about 15 s a run at ff).
