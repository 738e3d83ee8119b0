# Loop bandwidth over the window with the merged varactor

**What failed.** After the current-limited oscillator core was merged (oscillator commit
b1058d0, "Core in:"), the model bench's bandwidth at the lowest local K_VCO over the pump's
2 %-match window fell below 1.5 MHz at every corner: 0.87 MHz at tt, 1.27 MHz at ss, 0.41 MHz at
ff, where the phase margin there is 26.2 deg (benches/model.py; `signoff sim ... model` at ss
and ff). The first core had given 1.82 / 1.97 / 1.77 MHz and 60.5 / 59.3 / 57.2 deg.

**Cause.** The merged varactor's slope falls across the window: at tt, band 10, the local
K_VCO of the six segments from 0.25 to 1.48 V is 203, 239, 220, 164, 105 and 52 MHz/V; at ff,
band 13, 230, 243, 180, 112, 52 and 13 MHz/V (0.23 to 1.58 V). Its top stagger is biased at
1.40 V (not VDD, for the devices' 1.95 V limit), so above about 1.2 V no varactor is left in
its step. The plan asks for the local slope within +-25 % over the window; this is x4.6 (tt)
to x18 (ff). With f_c between the filter's zero (0.57 MHz) and pole (11.9 MHz) it is nearly
proportional to I_cp R1 K_VCO, so the bandwidth spreads as much as K_VCO does, and the row's
range allows x3.

**Attempts in the pump and filter.** (1) Code 4 as built (above). (2) Code 7 (187 uA, the model
with tt's measured blocks): 1.04 to 4.03 MHz; raising I_cp R1 until the low end reaches 1.5 MHz
puts the high end near 5.6 MHz. (3) The filter: C1 and C2 move the zero and the pole, not f_c
in that region, and R1 with the pump's replica keeps I_cp R1 = (8 + code) k VDD, so a filter
change does not narrow the spread either. No pump or filter change is made.

**Fix.** Open, in the oscillator: a varactor whose local slope holds within +-25 % over the
pump's window at every corner (the top of the window needs a stagger of its own below the
1.95 V limit), or, if that cannot be had, the plan's loop-gain trim in the logic. The rows
loop_bandwidth_low and phase_margin stay in signoff/pending with these figures.
