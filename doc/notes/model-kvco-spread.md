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
