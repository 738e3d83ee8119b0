# osc: device stress in the rail-limited core

**What failed.** The first core was limited by the rails, not by its current source: at tt,
band 8, the source's drain sat at 0.12-0.15 V (triode), the tanks swung -0.10 to 1.71 V (ip at
tt; -0.24 to 1.85 V at ff) and the core drew 2.8-2.9 mA instead of 4.0. Devices saw more than
the 1.95 V up to which the kit's 1.8 V models hold (SKY130 device details, 1.8V NMOS FET,
operating voltages): the varactor gate on the vdd bias up to 2.55 V, the off bank plates (at
vdd) 2.7 V against the switch gate at 0, the trim units 2.13 V (design review L2; development
run build/run/dev_base_near/tt: nbot 0.15 V, ip 0.02-1.69 V).

**Cause.** 80 units of 50 uA (4 mA) into tanks of ~1 kOhm asked for ~2.5 V of differential
swing; the rails clipped it, and the source ran out of drain voltage. The varactor gates and
the off plates were biased at vdd and took the full swing on top of it.

**Fix.** A current-limited core: 36 units (1.8 mA for both cores), the source's drain bypassed
by 2 pF so that the n centre tap stays at RF ground; 1.35 V differential peak at band 8, tt
(1.21 V at ss, 1.48 V at ff). 40 and 38 units put 1.96 and 1.95 V between an n pair's drain and
body at band 0, ff: the tank's top rides ~60 mV above vdd there, since the p pairs in triode
follow the p tail's swing. The varactor gate biases and the off plates come from a new
leaf, sqc_vref: the bias current down a res_high_po ladder, taps 1.05, 0.90, 0.75, 0.60 V (vg1
biases the off plates). A first ladder at 1.40-0.65 V still put 2.07 V on the top varactor's
gate at band 0, vc at the window's top (its gate swings up to 0.85 V there, the varactor
depleted), and its 8 um x 2 um output pfet ran out of drain voltage (tap 1.25 V instead of 1.40,
moving 0.58 V per volt of vdd): the taps went down to 1.00-0.55 V in two steps (1.05 V still gave
1.99 V at ss) and the mirror to 48 um x 2 um.
The osc bench prints the worst terminal-pair voltage of every kit device in sqc_qvco at bands 0
and 15 and the window's ends (row device_stress) and the source's headroom (core_source_saturated).
Figures (benches/osc.py, commit 0d8cbac): stress_v 1.856 V at tt, 1.926 V at ss (the top
varactor's gate, band 0, window's top), 1.942 V at ff (an n pair's drain to body, band 0);
cs_margin_v 0.18, 0.074 and 0.28 V.
With the native varactor staggers (oscillator branch vcap) vg0 drives only natives, which the osc
bench holds to their own 3.3 V rating (stress_hv_v: 1.87 V at tt, 2.01 at ss, 1.75 at ff); their
bias resistors sit over an nwell on vg0, since to a vss body they saw 2.006 V at ss. stress_v
(the 1.8 V devices): 1.836 V at tt, 1.748 at ss, 1.930 at ff (benches/osc.py, branch vcap).
