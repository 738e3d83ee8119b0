# bias: the unit current spreads 32-82 uA over the crossings

**What failed.** At the crossings of the specification's ranges (benches/sqc_env.py,
CROSSINGS) sqc_bias gives a unit current of 31.8 uA (ss_cold), 77.2 (ff_hot), 32.6 (ff_rchigh)
and 81.7 uA (ss_rclow), against 49.7-51.1 uA at tt, ss and ff (`SQC_CORNER=<c> python3
benches/bias.py`, after the start-up fix). Run with that current in their bias stand-ins
(`python3 benches/crossings.py --bias-cell`: `SQC_IBIAS_UA`), the blocks it feeds miss:
- divider (sqc_div2_cml): at ss_cold it does not divide at all (4 GHz, nominal swing); at ff_hot
  and ss_rclow it stops dividing at half swing with the clock's common mode at the range's ends;
  with the benches' ideal 50 uA it already misses the common-mode case at ss_rclow;
- sqc_qsense: at ss_cold the sense does not settle;
- sqc_buf: 16.5 mW (ff_hot) and 15.7 mW (ss_rclow) against the plan's 13 mW;
- the oscillator: quadrature and the core source's headroom (design note: Quadrature lost at
  the crossings of the specification's ranges).

**Cause.** A beta multiplier's current is I = 1/(2 un Cox (W/L) Rs^2). The mobility falls with
temperature much faster than res_high_po rises (the kit's tc1 0.51e-3/K, tc2 1.2e-6/K^2: +9 %
from -40 to 125 C), so I rises about 1.6 times over the range; and the res corners (325 +45/-48
ohm/sq) move it 1.6 times through 1/Rs^2. The kit's resistors with a larger tc (diffusion and
n-well, 1.4-1.5e-3/K) would flatten the temperature only by widening the corner term (n-well
+-27 %, doubled by 1/Rs^2). The specification's
corners pair 125 C with res high (ss) and -40 C with res low (ff), so the two cancel there; the
crossings add them. A CML stage's swing is I R_load with res_high_po loads, so it moves as
1/(un Rs): 0.72 times nominal at ss_cold, 1.4 times at ss_rclow. The cells were sized at the
three corners, where the swing moved by a few percent.

**Fix (open).** Sizes alone do not close it: a divider latch that regenerates with 0.72 times
its swing runs out of headroom with 1.4 times it. The CML tails want a current that holds
I R_load, a reference voltage over the loads' own resistor type (a V/R reference, e.g. a
bandgap or a PTAT voltage over res_high_po: the swing then tracks only the reference); the
oscillator's core wants a current that holds its swing (an amplitude loop). Both change the
plan's bias; signoff/pending lists it (cross-bias) with each consumer's row.

**Fix (the second cut).** sqc_bias now sets its unit current as vbg / Rr, with sqc_bgr's bandgap
voltage over a replica of sqc_div2_cml's loads (design notes: bias, the amplifier could not reach
the unit pfet's gate at ss, -40 C; bgr: the amplifier's offset and its room at 1.71 V). The swing
I*R_load of the five CML load types holds within 0.977-1.026 of tt over tt, ss, ff and the four
crossings; the unit current itself moves 42.7-59.1 uA as 1/R (commit 60bc986,
`SQC_CORNER=<c> python3 benches/bias.py`; doc/crossings.md). The blocks' runs at that current
(`python3 benches/crossings.py --bias-cell`) are still to be repeated.

