# osc: the amplitude step on transistors

**Symptom.** The row amplitude_code_largest failed at ss and ff (CI rehearsal of 6971731), and
the benches ran the core at codes (tt 15, ss 12, ff 7) that the product's own amplitude step
would not reach. Those codes came from a stress search (`osc.py --amp-search`: the largest code
whose device stress at band 0 keeps 1.90 V with the DAC saturated), while the logic's step
(sqc_amp_cal) takes the largest code at which sqc_pkdet reads 0 at band 8. No bench had run the
peak detector on the oscillator's tanks (pending item amp-loop-transistors).

**Cause.** Two criteria for one code. The stress search stopped at ss on the DAC's saturation
(code 12, 1.75 V of stress), where the detector, which does not see the DAC, reads 0 up to code
30-31; at tt and ff the detector's first threshold (1.599 V differential at tt) let the code
rise past the stress margin.

**Runs.** `osc.py --pk-search` (new): the logic's binary search, five trials from the top bit,
each a transient of 80 ns from the kick with sqc_pkdet on the tanks as in sqc_top, pk averaged
over the last 4 ns (the logic's default wait is 64 ns). Stress at band 0 at the window's ends by
hand (osc.stress at codes around the step's, ss's window 0.374-1.294 V at every corner):

| detector threshold at tt | tt code | ss code | ff code |
|---|---|---|---|
| 1.599 V (ladder of 6122dcc; 0971424) | 16-17 | 30-31 | 10-11 |
| 1.550 V | 14-15 | 27 | 9 |
| 1.497 V (this ladder; 919dbe0) | 13 | 24 | 7 |

| corner | code: stress at band 0, V (worst device) |
|---|---|
| tt | 13: 1.861, 14: 1.867 (n pair, drain to body), 15: 1.893, 16: 1.919, 17: 1.940 (p pair, source to drain) |
| ff | 6: 1.912, 7: 1.924, 8: 1.935, 9: 1.945, 10: 1.955, 11: 1.991 (n pair, drain to body) |

At ff the tank's top rides at the 1.89 V supply plus the p tail's swing (the p pairs in triode
join the tank node to the p tail node at its crest), so the n pairs' drain-to-body voltage passes
1.90 V from code 6 on: the plan's 1.90 V margin at ff would leave the core at about 32 units, and
even then the tail's swing, which carries the I/Q coupling, is what breaks it. The detector's
threshold was lowered so that the step keeps the specification's 1.95 V at ff with 26 mV to
spare (code 7, 1.924 V) and the plan's 1.90 V at tt (code 13, 1.861 V); device_stress_margin at
ff stays open with this cause.

At ss the detector lets the code rise far above the old stress search's (24 against 12), which
strengthens the coupling (`SQC_CORNER=ss SQC_AMP=<code> osc.py --bands 0,8,15` at dcd7831):

| ss, code | 12 | 20 | 31 |
|---|---|---|---|
| deg per 1 % of main-tank C | 44.8 | 30.5 | 26.3 |
| trim step near the flip, deg | 0.88 | 0.55 | 0.43 |
| f_o / f_bare | 0.984 | 0.976 | 0.971 |
| device stress, V | 1.751 | 1.787 | 1.867 |
| DAC margin (cs_margin_v), V | +0.114 | -0.022 | -0.092 |
| pushing, MHz/V (supply spur, dBc) | 25.6 (-59.8) | 73.8 (-50.6) | 107 (-47.4) |
| core power, mW | 3.43 | 4.38 | 5.18 |

but it takes the DAC out of saturation (row core_source_saturated) above code ~18: the DAC's
headroom at ss is reworked in its own note.

**Fix.** The osc bench now reads the detector at the corner's code and at the next code up
(two 80 ns runs in the CI run); amplitude_code_largest is 1 when the detector reads 0 at the code
and 1 above it, i.e. when the table's code is the one the logic's step reaches. The table
(benches/qvco_lib.py, AMP_CODE) comes from `--pk-search` at each corner and crossing. The
detector's threshold is 1.497 V at tt (`benches/pkdet.py`, 919dbe0; its ladder's XRt 59.71 ->
55.26 um).

**On the reworked DAC** (design note: the core-current DAC's headroom at ss; merged at 9a45dfb,
the main bank's on plates at vpo merged at its next commit). The old DAC, in triode above about
code 18 at ss and 8-30 % short of its code's current elsewhere, let the step run high; the new
DAC gives its code's current, so the same swing comes at lower codes (`osc.py --pk-search` on
9a45dfb, detector at 1.497 V at tt):

| | tt | ss | ff | ss_cold | ff_hot | ff_rchigh | ss_rclow |
|---|---|---|---|---|---|---|---|
| old DAC (919dbe0 and 4e3d39c) | 13 | 24 | 7 | 15 | 13 | 16 | 12 |
| new DAC | 9 | 17 | 5 | 5 | 11 | 11 | 8 |

At ss_cold code 5 the start-up gain is 2.17 (`SQC_CORNER=ss_cold SQC_AMP=5 python3
benches/ron.py`, 9a45dfb; 2.27 at the reset code 16, on which the core starts). The ron bench now
judges the lower of the two codes' gains.

**The swing against the code on transistors** (`SQC_CORNER=<c> python3 benches/osc.py --pk-sweep`
at 1574d15: band 8 mid-window, 80 ns from the kick, sqc_pkdet on the tanks), the differential peak
in V at codes 0, 4, ..., 28 and 31, and the detector's threshold at the corner (benches/pkdet.py,
crossings run on the 1.50 V ladder):

| corner | 0 | 4 | 8 | 12 | 16 | 20 | 24 | 28 | 31 | threshold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.050 | 1.231 | 1.444 | 1.628 | 1.781 | 1.891 | 1.956 | 1.994 | 2.014 | 1.497 |
| ss | 0.790 | 0.985 | 1.143 | 1.306 | 1.456 | 1.586 | 1.681 | 1.739 | 1.767 | 1.482 |
| ff | 1.209 | 1.488 | 1.717 | 1.900 | 2.035 | 2.118 | 2.164 | 2.192 | 2.208 | 1.511 |

The swing flattens above code ~20 (the pairs reach triode), about 40-50 mV a code at the step's
codes. The codes the step reaches sit 1-20 mV from the threshold (tt 9: 1.480 V read 0, 10:
1.527-1.539 V read 1), within a few sigma of the comparator's noise in the logic's plant (3 mV):
a misread moves the code by one. The logic's plant tables (tests/cases/plant_*.toml, [amp]) still
hold the plan's values (0.50-2.25 V at tt, target 1.60 V); these runs are the figures to put there.
