# Mismatch of devices written with m

**What failed.** Reworking the merge of the extraction's fingers (design note: the extraction's
CPU time), one iq sample by hand at tt (benches/iq.py --seed 3, 2026-12-21) gave a trimmed error
of 0.24 deg with the equal-diffusion merge and 3.19 deg with the first all-finger merge, for the
same seed. A merge that only joins fingers in parallel must not move a mismatch sample that far.

**Cause.** The kit's subcircuits draw one mismatch sample an instance and scale its sigma by
1/sqrt(w l mult) (SKY130 device models, the delvto and carea expressions): `mult` is the
subcircuit's parameter for the number of units, and ngspice's instance multiplier `m` does not
set it. A device written with m=N alone therefore draws one unit's sigma for all N units,
sqrt(N) times the kit's. This was true of every merged extraction line since the core was drawn
(the pairs' 12-20 fingers merged with m; the MIM units with m) and of the schematics' own m=N
devices: the varactor pairs (m=2, 4, 12), the tail and main bank units, the buffers' and the
divider's tails, the pump's mirrors. The iq_error and duty samples of earlier runs were drawn
with those inflated sigmas.

**Fix.** Every schematic device with m=N also carries mult=N (59 lines in spice/), and
sqc_env.merge_parallel gives a merged line mult equal to the sum of its fingers' own (a finger's
mult is its m when it has none). netgen's sky130 setup deletes mult before matching, so LVS is
unchanged (make layout: match). With the fix the same sample gave 1.52 deg.
