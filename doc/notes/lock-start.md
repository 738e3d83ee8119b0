# lock bench: the first closed-loop start was not in lock

**What failed.** The first run of benches/lock.py at tt (band 8) ended with f_err_ppm = 360
and pfd_err_ps = 111 after 66 reference cycles: the loop was still acquiring.

**Cause.** Two, both in the bench's start, not in the loop:
1. The lock vc came from a secant between two open-loop runs of the top 0.2 V apart; the
   tuning curve of the first-cut varactor is far from straight there, so the open-loop run at
   the solved vc gave 4.0159 GHz (0.40 % high) and the closed loop started 0.12 V from its
   lock point.
2. The pump was enabled 2 reference cycles after the first reference edge. Its reference loop
   (OTA and the 0.2 pF compensation of sqc_cp) takes about 65 ns to wake up, so for 80 ns the
   loop was open while the phase error grew to -420 ps, then answered with a 0.4 V swing of vc.

**Fix.** The lock vc now comes from the band's own tuning curve (15 points of the oscillator
alone) scaled to the top's loads by one open-loop run at mid-window, checked by an open-loop
run at the solved vc (one Newton step if more than 300 ppm off). The pump is on from t = 0 and
the reference's first edge sits on the first feedback edge of that run, so the PFD sees
aligned edges from its first comparison while the pump wakes up.

**Runs.** build/run/lock/tt (benches/lock.py, tt, first version): vc 0.964 V, open loop
4.01591 GHz, 2243 s of CPU.

## The operating point at ff

**What failed.** In the first CI run of the sign-off configuration, the lock bench at ff timed
out in its first open-loop run of the top (30 ns, vc started by `.ic` on the floating filter):
ngspice's gmin and source stepping both failed (singular matrix at a bias node of the sense
flip-flop) and its transient operating point had not finished after 30 minutes; tt and ss ran.
**Cause.** The whole top's operating point at ff converged only with vc held by a source (as in
the earlier runs with vc on an ideal source); an `.ic` on vc alone did not give it that help.
**Fix.** vc starts from an ideal source through a switch that is on for the operating point and
the first 50 ps, then open (1e13 Ohm): the same ff deck with the switch completed source
stepping and ran its 30 ns in 85 s of CPU (a development copy of the CI run's deck).
