# osc: drift after calibration exceeds the fine range at ss

**What failed.** The row drift_after_calibration (osc bench at ss) asks that, in every band the
band search can pick for 4.0 GHz, the fine range on either side of the mid-window frequency
covers the search's worst residue (half the larger neighbouring band step plus one count) plus
40 C of drift. It does not: see the figures in signoff/pending (benches/osc.py, ss). df/dT is
-1.1 MHz/C at ss and -1.5 MHz/C at ff (band 4 or 8, mid-window): 45-60 MHz over 40 C, against
fine ranges of 180-200 MHz whose upper half is the shorter (the local K_VCO falls to ~100 MHz/V
near the window's top, where no varactor stagger sits: the top gate bias is held at 1.0 V by
the device-stress limit).

**Cause.** Two parts. (1) The varactor taps are I_bias x R (sqc_vref): the beta multiplier's
current rises with temperature faster than res_high_po falls, so the taps rise ~2 mV/C and the
varactors' C with them: with the taps replaced by fixed voltages the drift at ss fell from -1.12
to -0.73 MHz/C (development run build/run/ex_ssdrfix). (2) The rest is the tank itself (the
pairs' and varactors' MOS capacitance against temperature, and the swing).

**Attempts.** (1) Varactor biases from the bias current instead of a fraction of vdd (for the
pushing, design review L3): drift -0.68 MHz/C (old ladder, tt) became -1.24 MHz/C (tt). (2) A
diode-connected nfet (20 um x 1 um) at the ladder's foot, for a falling tap: -0.98 MHz/C at ss,
-1.51 at ff, but the taps rose ~60 mV and the top varactor's gate reached 2.00-2.01 V (ss, ff):
rejected (build/run/ex_ssA_*, ex_ffA_*). (3) The figure counted, at first, every band against the
largest step of all (82.8 MHz): the search only picks the bands near 4.0 GHz, each with its own
step, which is the figure the row now reads.

**Open.** A tap with a temperature coefficient of its own that cancels the tank's (a PTAT/CTAT
mix in sqc_vref, or the bias cell's current made constant over temperature), and more K_VCO
near the window's top within the stress limit (a fourth stagger with a smaller coupling ratio).

**Later (oscillator branch vcap).** With the native varactor staggers the local K_VCO holds over
the window (design note: Loop bandwidth over the window with the merged varactor), and the
margin rose from -33.2 to -12.6 MHz at ss, -89.2 to -4.3 at ff and -63.4 to +1.9 at tt
(benches/osc.py at each corner; df/dT -0.99, -1.56 and -1.32 MHz/C). What is left is the drift
itself; the tap's temperature coefficient remains the open fix.
