# model bench: the bias reference's noise takes the jitter figure through sqc_vref

**What failed.** With the bias reference and the core current source as sources of their own
(benches/model.py, through the measured pushing), the model's jitter rose from 0.302 ps at tt
(commit d8281a4, no such source) to 3.05 ps at tt and 2.69 ps at ss on the first cut's
beta-multiplier bias (commit 0f4df8c), 98 % of the variance from it. On the second cut's bias
(sqc_bgr into the reworked sqc_bias, merged from the bias branch) and with the oscillator's
runs on those cells (commit d027c3e) it is 1.361 ps at tt and 1.780 ps at ss: the jitter row
(1.5 ps) misses at ss, the stretch (1.0 ps) at both. The bias cell's own noise gives 1.275 ps at
tt and 1.639 ps at ss (88 % and 85 % of the variance), the bandgap's 0.264 and 0.329 ps. Runs:
`SQC_WORKERS=1 signoff sim signoff/sanquadclock.toml model --corner tt` (and `--corner ss`).

**Cause.** vbn sets sqc_vref's ladder current as well as the core's: the varactor biases are
I x R, so the oscillator moves -984 MHz/V on vbn at tt and -1106 MHz/V at ss
(`push_vbn_mhz_v`), of which the core current alone is a small part (`push_core_mhz_ma` -8.4
MHz/mA at tt, -32 at ss, against -2.29 MHz/uA of unit current through both). vbn's slow noise
goes straight through: 100 nV/sqrt(Hz) at 1 MHz from the first cut's beta multiplier; from the
reworked cell 38 (tt) to 42 (ss) nV/sqrt(Hz) of its own devices and 8.7-9.1 from the bandgap
(whose 71-79 nV/sqrt(Hz) at vbg reach vbn through I = vbg/R). The loop passes it above its 2 MHz
bandwidth as 1/f^2 phase noise, and nothing between vbn and the ladder filters it below
~50 MHz.

**Fix (first plan, superseded below).** The other sources give 0.69 ps at ss and 0.48 ps at
tt, so the bias share must fall under 1.33 ps at ss for the row (a fifth less noise) and under
0.72 ps at ss and 0.88 ps at tt for the stretch (about half): vbn's noise into the ladder and
the core source down at 1-10 MHz, or an RC between vbn and sqc_vref's mirror gate (and the core
source's) with its corner well under the loop's bandwidth. The model carries the figures as they
are: estimates, the pushing a DC slope of two 21 ns runs at -+5 % of the unit current, the noise a
.noise of the cells at their operating point.

**Fix (sqc_bias).** vbn's noise was cut in the bias cell itself, where the model measures it:
eight unit diodes at 8 I, their pfets' gate filtered from vbp (design note: The bias line's noise
in the oscillator). An RC between vbn and sqc_vref's mirror would not show in this model, which
takes the source as vbn's density times the DC pushing on vbn. Note for the model's printout:
with the eight-unit diode, `push_ref_mhz_ua` is per uA injected into vbn's diode, about an eighth
of a uA of unit current; `push_vbn_mhz_v`, which the jitter uses, is unchanged in meaning.

