# iq: two samples stop at the start of a run

**What failed.** In the CI rehearsal on a clean clone of 63af89d (2026-12-23) tt samples 1 and 9
stopped with "Timestep too small; time = 2e-14 (4e-14), trouble with node bt0#branch", after
"Warning: singular matrix: check node m.xdet.xm2h...#drain" and dynamic gmin stepping at the
operating point (sample 9 in its final code's run, `fin/iq.sp.log`). iq_error, trim_in_range and
duty then have no figure at tt. A by-hand run of tt sample 2 outside signoff timed out at 1800 s
(`SQC_CORNER=tt python3 benches/iq.py --seed 2` on 6a0cec9).

**Cause (not established).** The singular matrix names the offset-cut detector's quad devices,
whose gates now sit on the buffer outputs directly; the same deck with 2cdb680's detector swapped
in also reported a singular matrix (at its AC-coupled input node) and stopped at its first time
point, but that swap broke the sample's per-device mismatch draw, so the test does not decide.

**Fix (open).** Find the floating or ill-conditioned node at the operating point (the detector's
internal nodes, the code decoders' B sources), give it a DC path, and rerun the 30 samples.
