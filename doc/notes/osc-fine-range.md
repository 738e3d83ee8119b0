# osc: varactors too weak for the band steps; their slope a bell over the pump's window

**What failed.** (1) Three lvt varactor pairs of 5 x 0.5 um on gate biases 0.55, 0.70, 0.85
VDD gave 42-71 MHz of fine range over a 0.5-1.2 V window against band steps of 40-75 MHz:
overlap -23.2 MHz, K_VCO 45-117 MHz/V (benches/osc.py, tt, --window 0.5 1.2, previous run).
(2) Four pairs at 1.0, 0.8, 0.6, 0.4 VDD with widths falling from the top (14/10/8/5 um) had
the range, but their slope over the pump's window (0.27-1.49 V at tt) was a bell: at band 8,
104 / 183 / 120 MHz/V at the window's bottom, middle and top, a spread of 0.28 against 0.25
(benches/osc.py, tt, L_m 4.7 nH run: kvco_spread_max 0.284).

**Cause.** (1) Too little varactor capacitance for the band step. (2) The tank swing (~0.8 V
peak at the varactor gates) widens each stagger's C(vc) step to ~1 V, so in the middle of the
window three staggers add their slopes while each end has one alone; the top stagger cannot
move higher, its gate is already at VDD.

**Fix.** Widths 18 / 5 / 5 / 13 um (gates at 1.0 / 0.8 / 0.6 / 0.4 VDD) through 210 fF MIMs:
the end staggers wide, the middle ones narrow. Development sweeps at band 8, tt, over the
osc bench's six vc points (build/run/dev_E ... dev_H): spread 0.23 (16/8/6/9), 0.21 (17/7/5/11),
0.19 (18/5/5/13). Then L_m 5.0 nH re-centres the bands (the varactors and the smaller trim unit
moved them). After it (benches/osc.py with pfdcp.cp_window at each corner): overlap 103 MHz
(tt), 81 MHz (ss), 119 MHz (ff); range 3.57-4.65 (tt), 3.42-4.54 (ss), 3.73-4.74 GHz (ff);
K_VCO spread at most 0.20 (tt), 0.16 (ss), 0.22 (ff); local K_VCO at mid window of the band
that holds 4.0 GHz 174 MHz/V (tt, band 8).
