# osc: trim step three times too large, quadrature lost at the trim's ends

**What failed.** With a trim unit of nfet_01v8 1 x 0.15 um, the I/Q phase moved 1.0 deg a code
near mid code (89.45 deg at code 32, 105.98 at 16, 72.55 at 48) and the cores fell out of
quadrature at the ends (Q 206 deg behind I at code 0, 158 deg at 63): band 8, tt, mid window
(benches/osc.py, tt, first run with the kick start, rows trim_ph_t<code>_deg).

**Cause.** The unit's inversion-to-depletion swing of gate capacitance (~0.8 fF across the tank
a unit) was about three times the 2 C_u = 0.23 % of C_m that 0.3 deg needs, and 31 codes of it
(~8 % mismatch between the tanks) are more than the coupling can hold in quadrature.

**Fix.** The kit's smallest unit, 0.42 x 0.15 um: 0.39 deg a code (mean over codes 0-63) and
+12.5 / -12.0 deg at codes 0 / 63 against code 32, quadrature kept over the whole trim
(benches/osc.py, tt, L_m 5.0 nH run: trim_step_deg, trim_range_lo_deg, trim_range_hi_deg).
A smaller step needs a unit below the kit's minimum device (a MIM in series with it); 0.39 deg
takes 0.2 deg of half-step against the plan's 0.15 deg, inside the 2.0 deg budget.
