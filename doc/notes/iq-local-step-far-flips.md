# iq bench: no figure where the chop phases' flips lie far apart

**What failed.** In the CI rehearsal on a clean clone of 6971731 (2026-12-21) five of the iq
bench's 30 samples (tt 8 and 9, ff 6, 8 and 9) exited with "fewer than two codes within 8 of the
final code: no local step", so the duty row, which the same runs measure, had no value at two
corners and the sign-off run ended in an error for a row that holds everywhere else.

**Cause.** The bench prints the trim's local step, the slope of the output lag over the codes the
search visited near the final code. The final code is the midpoint of the two chop phases' flip
codes. With the second cut's smaller trim step (0.2-0.3 deg a code at tt and ff) the detector's
phase offset after its multiplier spans many more codes, and those samples' flips lay 20 to 49
codes apart (7 and 56 in samples 8): no visited code fell within 8 of the midpoint. A diagnostic
figure with no row stopped the sample's rows.

**Fix.** Where fewer than two distinct visited codes lie within 8 of the final code, the slope is
taken over the codes within the distance of the second-nearest visited one, and that distance is
printed as trim_step_local_span (c569f86). By hand on c569f86 (`signoff sim
signoff/sanquadclock.toml iq --corner tt --samples 10` and the same at ff) the five samples read
1.00-1.75 deg after trim with duty 49.73-50.31 %; the span was 8-16 codes.
