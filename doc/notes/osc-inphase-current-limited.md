# osc: in-phase mode in the current-limited core

**What failed.** Once the core's current source was saturated (design note: Device stress in the
rail-limited core), the oscillator stayed in phase from a balanced start with seeded noise: Q
359.0-359.5 deg behind I at 60 ns, band 8, tt, with 1.2-2.4 mA in the source, with the tail banks
in grounded halves or differential, and with any n centre tap from 0.3 to 2.5 nH (development
runs build/run/dev_m24_noise ... dev_ctn2.5, dev_byp1.0 ... dev_byp2.2). With the n centre tap
bypassed and the p tail coil at 1.5 nH quadrature came back, but weakly held: one trim code moved
the phase 3.3 deg (dev_k_trim31/33: 91.0 and 84.3 deg; 0.48 deg a code in the rail-limited core).

**Cause.** The current source makes the n centre tap a high impedance at RF, so the n tails
float in common mode and no longer take part; what holds quadrature is the p side, whose pairs
still switch into triode against vdd. With a 2.2 nH p tail coil (bare resonance at 2 f_o) and a
7.7 nH choke the in-phase mode stayed stable; tail code 0 at band 8 (less tail C) gave 85.6 deg,
code 4 17.5 deg, codes 8-15 in phase (dev_tl*): the p tail's tuning decides, the n tail's barely
(n coil 1.5 or 3.0 nH gave the same phase with a 1.5 nH p coil: dev_g_*). The coupling grows
with the swing: 2.0 mA gave 89.2 deg where 1.5 mA gave 87.4 (trim 32, its one-unit I/Q
difference included), 1.7 mA lost quadrature at band 15, ss (11.6 deg from it).

**Fix.** The source's drain bypassed by 2 pF (the n centre tap at RF ground again), 2.0 mA, the
p centre tap through 1.0 nH instead of 7.7 nH (0.77 instead of 0.87 deg a trim code at 2 nH and
more; 0.5 nH was worse, 1.7 deg), and both tail coils placed by a measured window of tail
detuning: scaling both tail coils by s, band 0 (highest 2 f_o) needs s >= ~0.8 and band 15
(ss) s <= ~1.6 of the first values (1.2 and 2.2 nH); the coils are 1.7 nH (p) and 3.1 nH (n),
s = 1.4 of those, so that the design sits near the window's geometric middle. The quad bench
measures that window at every corner (tail_window_lo_s, tail_window_hi_s: band 0 sets the low
edge, band 15 the high edge) and the row quadrature_from_inphase at bands 0, 8, 12 and 15.

**Still open.** The coupling stays weaker than in the rail-limited core: the trim moves the phase
~1 deg a code at band 8, tt (osc bench, trim_step_deg), against the plan's ~0.3 deg.
