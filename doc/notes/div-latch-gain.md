# Divider: CML latches with a 0.4 V swing did not regenerate

**What failed.** The first sqc_div2_cml (200 uA tails, 1.94 kohm loads: 0.4 V a side, lvt
data and cross pairs w=1.5, clock pair w=2, clock DC-coupled at the predriver's vdd-0.25 V)
did not divide: two cascaded cells at tt, 4 GHz, nominal swing (scratch transient in
build/run/div_scratch) settled into the balanced state, outputs equal at vdd-0.19 V with
only clock feed-through on them.

**First suspicion, wrong.** At the balanced operating point the clock pair sat in triode
under the data pair (drain 0.7 V, gate 1.75 V; tt op), so the clock common mode looked too
high. The clock was AC-coupled onto a 0.75*vdd bias; with the same 0.4 V loads the cells
still did not divide (scratch sweep, tt, 4 GHz). The clock level was not the cause.

**Cause.** Too little loop gain in the latches. Regeneration needs gm*R > 1 in the cross
pair while the sinusoidal clock still shares the tail, which it does for a good part of each
cycle. At tt op with the clock balanced each cross-pair device carried 43 uA at gm = 0.46 mS:
gm*R = 0.9 with 1.94 kohm. gm*R follows the swing over the overdrive, not the current.

**Fix.** A larger swing, 0.56 V a side (150 uA tails, m=3, into 3.7 kohm), and a cross pair
wider than the data pair (w=3 against w=2, lower overdrive): gm*R is 1.8 with the clock
balanced (tt op) and ~3 with the whole tail in the cross pair. With this latch the clock
works DC-coupled again. The divider bench divides with half swing at an input common
mode of vdd-0.10 V and of vdd-0.55 V at tt, ss and ff (runs cm0, cm1), so the AC coupling
and its bias divider were removed. The whole divider then divides up to 8.25 GHz input
at ss and 11 GHz at tt (divider bench, ss and tt).
