# osc: first coil value put the bands 15 % high

**What failed.** The first cut (L_m = 4 nH, L_t = 2 nH, pairs 36 um n / 100 um p) tuned
4.15-5.18 GHz over the 16 bands at tt (benches/osc.py --window 0.5 1.2 --bands 0,15, tt):
the frequency came out at 0.99 of the main tank's bare resonance, not the 0.66 of the
reference design, and the fixed capacitance (pairs, loads, varactors, trim) was larger than
the hand estimate.

**Cause.** Hand estimate of f_o/f_bare taken from the reference design; in this design the
tails are weakly loaded by the cores (f_o/f_bare = 0.987 measured at band 8, tt).

**Fix.** L_m 5.2 nH, L_t 2.6 nH (and the chokes scaled with them): 3.63-4.54 GHz over the
bands at tt (benches/osc.py, tt, window 0.5-1.2 V by hand).

**Still open.** Band overlap: -23 MHz at the 7/8 step (tt); the varactors give 42-71 MHz of
fine range over the window against band steps of 40-75 MHz. Next: varactors ~2.5x stronger
(K_VCO is 45-117 MHz/V now against the 150-200 target), then re-centre L_m.

**Later.** Closed by the stronger varactors (doc/notes/osc-fine-range.md); with them and the
smaller trim unit (doc/notes/osc-trim-step.md) the bands moved again, and L_m went from 4.7 to
5.0 nH to centre them on 4.0 GHz at tt.
