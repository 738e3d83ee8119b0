# benches: quad and ron under the sign-off run after the peak detector joined the osc bench

**Symptom.** `signoff sim signoff/sanquadclock.toml quad --corner ss` (and `ron`) stopped before
any run: "cell sqc_pkdet is not in the bench's cell list".

**Cause.** The quad and ron benches took their cell list from the osc bench (osc.CELLS), which
gained sqc_pkdet with the amplitude step on transistors (919dbe0). Their decks do not hold the
detector, and their cell lists in signoff/sanquadclock.toml rightly do not name it; the sign-off
run refuses a cell the bench was not given.

**Fix** (1c17b65). quad.py and ron.py list their own cells: the oscillator and its bias
(qvco_lib.CELLS, sqc_bgr, sqc_bias). `SQC_WORKERS=2 signoff sim signoff/sanquadclock.toml quad
--corner <c>` at 1c17b65: quadrature_from_inphase 0.20 / 0.37 / 0.14 deg, tail_window 0.33 /
0.62 / 0.20 deg, current_window 0.40 / 0.68 / 0.21 deg at tt / ss / ff; `ron --corner ss`:
tail_drive 8.01 GHz, startup_gain 3.17.

**The same, two benches more.** The CI rehearsal on a clean clone of b4adf06 gave no value for
ref_spur (pfdcp bench) and settle_time (settle bench) at any corner, for the same refusal: both
reach the oscillator through the osc bench's functions and so its cell list. Fix (477834c): the
osc bench keeps sqc_pkdet out of CELLS and adds it only in the detector's own reads
(osc.PK_CELLS); every bench that reuses osc.CELLS is back to the oscillator and its bias.
