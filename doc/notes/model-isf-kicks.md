# model bench: a kick on one core gave no ISF

**What failed.** The first ISF run of benches/model.py at tt (band 8, vc 0.967 V; kicks of
4 fC across core I's tank alone, every 6 1/24 cycles from 8 ns, oscillator started without
its kick) gave phase steps whose sign alternated from one kick to the next (h from -9.3e11
to +6.4e11 rad/C between x = 0.41 and 0.42), no curve of x at all.

**Cause.** Two. A kick on one core also turns I against Q; that differential mode relaxes over
about 15 cycles (3.5 ns) and, while it does, moves the frequency of the coupled pair, so each
step read 2.5 to 6 cycles after its kick still held the last kick's drift. And without the
start kick the oscillator's own quadrature was still settling until 13 ns, past the first
kicks (I's and Q's crossings drifted 25 ps apart over 8-13 ns).

**Fix.** Kicks in pairs: I's tank, then Q's a quarter period later, at the same phase of Q's own
cycle, so the pair moves the common phase alone; h is half the pair's step (the two cores are
alike; both cores' sources are counted). The oscillator starts with its 'lag' kick and the first
pair comes at 16 ns. The same run then gives a smooth h(x) with its peak of 8.5e11 rad/C at the
rising zero crossing (benches/model.py, tt).
