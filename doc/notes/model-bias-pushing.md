# model bench: the bias reference's noise takes the jitter figure through sqc_vref

**What failed.** With the bias reference and the core current source as sources of their own
(benches/model.py through the measured pushing, commit 0f4df8c), the model's jitter at tt rose
from 0.302 ps (commit d8281a4, no such source) to 3.05 ps on the first cut's beta-multiplier
bias, 98 % of the variance from it (ss: 2.69 ps). On the second cut's bias (sqc_bgr into the
reworked sqc_bias, merged from the bias branch; commit a35ec78) it is 1.37 ps at tt: the bias
cell's own noise 1.28 ps (88 %), the bandgap's 0.27 ps. Each run:
`SQC_WORKERS=1 signoff sim signoff/sanquadclock.toml model --corner tt` (and `--corner ss`).

**Cause.** vbn sets sqc_vref's ladder current as well as the core's: the varactor biases are
I x R, so the oscillator moves -991 MHz/V on vbn at tt (`push_vbn_mhz_v`; -1.18 MHz per % of
the unit current, of which the core current alone gives -0.16 MHz: `push_core_mhz_ma` -8.8
MHz/mA at 1.8 mA). vbn's slow noise goes straight through: 100 nV/sqrt(Hz) at 1 MHz from the
beta multiplier, 38 nV/sqrt(Hz) from the reworked bias cell's own devices and 8.7 from the
bandgap (its 79 nV/sqrt(Hz) at vbg, through I = vbg/R). The loop passes it above its 2 MHz
bandwidth as 1/f^2 phase noise, and nothing between vbn and the ladder filters it below
~50 MHz.

**Fix (open: the bias and vref cells).** The jitter row (1.5 ps) holds at tt on the reworked
bias; the stretch (1.0 ps) needs the bias share under ~0.88 ps, i.e. vbn's noise into the
ladder and the core source down by about a third (under ~26 nV/sqrt(Hz) at 1 MHz at the same
slope), or an RC on vbn (or on the ladder's mirror gate) with its corner well under the loop's
bandwidth. The model carries the figure as it is (an estimate: the pushing is the DC slope of
two 21 ns runs at -+5 %, the noise a .noise of the cells at their operating point).
