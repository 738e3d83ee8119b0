# Loop bandwidth over the window with the merged varactor

**What failed.** After the current-limited oscillator core was merged (oscillator commits
b1058d0 and then 0d8cbac, both "Core in:"), the model bench's bandwidth at the lowest local
K_VCO over the pump's 2 %-match window fell below 1.5 MHz at every corner. On 0d8cbac
(benches/model.py at tt, `signoff sim ... model` at ss and ff): 0.46 / 1.27 / 0.19 MHz at
tt / ss / ff, with phase margins of 36.1 / 60.8 / 13.2 deg there; at the highest K_VCO
3.59 / 3.31 / 3.90 MHz. The first core had given 1.82 / 1.97 / 1.77 MHz and 60.5 / 59.3 /
57.2 deg. At ff the cold start cannot lock at all from the worst residue a band search leaves
(39.8 MHz below target), since the band tunes only 18.1 MHz above mid-window.

**Cause.** The merged varactor's slope falls across the window. Local K_VCO of the six
segments from the window's bottom to its top (0d8cbac): tt, band 7: 262, 258, 200, 128, 63,
21 MHz/V; ss, band 4: 234, 260, 246, 201, 144, 90; ff, band 10: 266, 217, 139, 63, 15,
3.2 MHz/V. On b1058d0 (taps 1.40-0.65 V) it was 203 to 52 at tt and 243 to 13 at ff; 0d8cbac's
taps (1.00-0.55 V) moved the steps lower still. Above the top tap's step no varactor is left
to tune. The plan asks for the local slope within +-25 % over the window; this is x12 at tt
and x80 at ff. With f_c between the filter's zero (0.57 MHz) and pole (11.9 MHz) it is nearly
proportional to I_cp R1 K_VCO, so the bandwidth spreads as much as K_VCO does, and the row's
range allows x3.

**Attempts in the pump and filter.** (1) Code 4 as built (above). (2) Code 7 (187 uA, the model
with tt's measured blocks on b1058d0): 1.04 to 4.03 MHz; raising I_cp R1 until the low end
reaches 1.5 MHz puts the high end near 5.6 MHz. (3) The filter: C1 and C2 move the zero and the
pole, not f_c in that region, and R1 with the pump's replica keeps I_cp R1 = (8 + code) k VDD,
so a filter change does not narrow the spread either. No pump or filter change is made.

**Fix.** Open, in the oscillator: a varactor whose local slope holds within +-25 % over the
pump's window at every corner (taps spread over the whole window, the top one as high as the
1.95 V limit allows), which also gives the fine range above mid-window that the worst residue
needs; failing that, the plan's loop-gain trim in the logic covers the lock point but not the
drift across the window. The rows stay in signoff/pending with these figures.

**Outcome (oscillator branch vcap).** Five varactor staggers instead of four (sqc_varactor): two
nfet_01v8_lvt (18 um on vg1, 8 um on vg3) for the window's lower half, and three native
nfet_03v3_nvt (12, 16 and 48 um on vg2, vg1 and vg0) for its upper half. The native's threshold
is near zero, so its C step sits near vc = vg + 0.2 V: with the top tap raised to 1.21 V at tt
(sqc_vref, 1.05 V at ff, 1.41 V at ss) the steps cover the window up to 1.54 V. The natives are
3.3 V devices; the 1.8 V varactors stay on taps of 0.84 V and below. Their fixed C moved the
bands ~4 % down; the main and tail coils were scaled by 0.92 to put them back (design note:
Native varactors moved the bands and cost quadrature at band 15).
Local K_VCO over the window's six segments, bottom to top (benches/model.py): tt, band 6:
191, 194, 180, 166, 171, 167 MHz/V (166-194, x1.17); ff, band 9: 191, 182, 165, 170, 160,
126 MHz/V (x1.51, within +-21 % of the middle). Bandwidth at the lowest / highest local K:
tt 2.37 / 2.74 MHz, pm 60.7 / 60.1 deg, lock 8.6 us; ff 1.99 / 2.88 MHz, pm 58.4 / 59.8 deg,
lock 8.4 us (the ff cold start now locks: the band tunes 102 MHz above mid-window against a
worst residue of 42 MHz); ss, band 4: 171, 191, 188, 174, 162, 160 MHz/V (x1.19), 2.15 / 2.52
MHz, 60.7 / 59.3 deg, lock 8.9 us. The osc bench (every band, every corner, branch vcap): range
3.50-4.51 GHz at tt, 3.36-4.35 at ss, 3.66-4.63 at ff; overlap 121 / 72 / 147 MHz; supply_spur
-47.0 / -47.1 / -45.8 dBc; stress_v 1.836 / 1.748 / 1.930 V. The model figures were made on the
branch's first commit of this fix, before the top bias resistors' body moved to vg0.
