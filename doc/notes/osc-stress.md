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

**Fix.** A current-limited core: 40 units (2.0 mA for both cores), the source's drain bypassed
by 2 pF so that the n centre tap stays at RF ground; ~1.45 V differential peak at band 8, tt
(1.75 V at band 0, the highest R_p). The varactor gate biases and the off plates come from a new
leaf, sqc_vref: the bias current down a res_high_po ladder, taps 1.05, 0.90, 0.75, 0.60 V (vg1
biases the off plates). A first ladder at 1.40-0.65 V still put 2.07 V on the top varactor's
gate at band 0, vc at the window's top (its gate swings up to 0.85 V there, the varactor
depleted), and its 8 um x 2 um output pfet ran out of drain voltage (tap 1.25 V instead of 1.40,
moving 0.58 V per volt of vdd): the taps went down by 0.35 V and the mirror to 48 um x 2 um.
The osc bench prints the worst terminal-pair voltage of every kit device in sqc_qvco at bands 0
and 15 and the window's ends (row device_stress) and the source's headroom (core_source_saturated).
Figures: see the report of this change (benches/osc.py at tt, ss, ff).
