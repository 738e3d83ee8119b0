# model: an ISF kick read one period off

**What failed.** After the bias cell's noise cut (h-noise at ed67b11) the model bench's jitter at
ff rose from 2.49 to 5.76 ps (`SQC_WORKERS=1 signoff sim signoff/sanquadclock.toml model --corner
ff`), 97 % of it the oscillator's own term (5677 fs against 55 fs before), although the
oscillator's noise sources at its bias points were lower than before. One of the impulse
sensitivity function's points read -3.9e14 rad/C at x = 0.501, against +-9.4e11 for the others.

**Cause.** model/sqc_vco_noise.py's isf_from_kicks fits the rising crossings before a kick and
after it, and takes from each fit the edge nearest the kick's time. A kick half a period from an
edge leaves the two fits' nearest edges on either side of it once the kick has moved the edges
by a little: the difference of the two was read as a step of one whole period (2 pi rad) in
place of the kick's few mrad. A -80 ppm shift of the frequency at ff put one kick there.

**Fix.** The shift between the two fitted edges is taken modulo the period, into [-T/2, T/2): a
small kick can only move the edge by a small part of a period. model/tests/test_vco_noise_lock.py
gains a case with every kick 0.4996 of a period after its edge, which the old code fails. On the
merge (commit de56182's tree, by hand: `SQC_WORKERS=1 signoff sim signoff/sanquadclock.toml model
--corner ff`): 1.038 ps at ff (row met, stretch missed).
