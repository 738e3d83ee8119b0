# iq: samples stop at the start of the final code's run

**What failed.** In the CI rehearsal on a clean clone of 63af89d (2026-12-23) tt samples 1 and 9
stopped with "Timestep too small; time = 2e-14 (4e-14), trouble with node bt0#branch", after
"Warning: singular matrix: check node m.xdet.xm2h...#drain" and dynamic gmin stepping at the
operating point (sample 9 in its final code's run, `fin/iq.sp.log`). iq_error, trim_in_range and
duty then have no figure at tt. The CI of 20dc25a on the project's CI machine reported 13 of the
30 samples with no figure, tt sample 1 named first with the same message (its log lists only the
first).

**Where it stops.** Run by hand on tt sample 1's own deck (`signoff sim -j 2 --out
build/signoff/m_iq signoff/sanquadclock.toml iq --corner tt --samples 2` at 20dc25a, then the
deck copied with SEARCH = 0): the search run ends, with a singular operating point, the
coarse code 7 and flips 32 / 41; the final code's run, {7, 37} held from t = 0, stops at its
first time point. ngspice then starts the transient again on the `resume` and reaches the end,
but the bench rightly counts the aborted run as a failed run. The same deck with the
untrimmed code {8, 32} held from the start runs through.

**Cause.** An operating point that is singular without gmin (ngspice names the internal drain
node of the detector's quad device XM2h; with chop = 0 the crossed pairs' tails are off, and the
nodes between them are held by off devices alone), found by gmin stepping and then given up at
the first time step with the start kicks' 2 ps edges.

**Fix.** `.options rshunt=1e12` in iq.sp: 1 TOhm from every node to ground, 1 pA a volt, as
pfdcp_cp.sp already has. The same final-code deck then gives no singular matrix and runs to its
end (21 ns) on its first start. The 30 samples' figures with it are those of the CI run that the
README names.
