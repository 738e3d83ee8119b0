# lock bench: the oscillator loads vc, and the first model left it out

**What failed.** The first complete pass of benches/lock.py at tt (old core, 4 transistor
cycles, development run) printed step_err_pct = 15.6 after only five edges: the transistor
loop moved its edge by 8 ps in the first cycle after the 400 ps step where the model moved it
by 21 ps, and stayed behind (330 against 266 ps at the fifth edge). vc jumped about 40 mV per
400 ps up pulse, where 150 uA x 400 ps on the filter's C2 (0.736 pF, measured) gives 81 mV.

**Cause.** The varactors' channels sit between vc and their gates, and the gates are tied to
the tank through 210 fF and to their bias through 200 kOhm: at the loop's frequencies vc sees
the varactor capacitance (in series with the coupling) to ground, about 0.25-0.32 pF for the
two tanks together. The filter's C2 is 0.74 pF, so the oscillator adds a third to it; the model
(and the settle form's behavioural oscillator) had only the filter's.

**Fix.** The bench measures the oscillator's vc port (benches/vc_port.sp: the charge into vc
over a 20 mV step in the oscillator's steady state, its trend before the step taken out) and
adds it to C2 in the model and as a capacitor on vc in the settle form (both lock and settle
benches). The filter itself is unchanged; whether C2 should be made smaller to keep C1/C2 near
20 with the oscillator's share is the loop design's question (the model bench's margin row).
