# Divider: the CML divide-by-2 did not divide with its clock DC-coupled

**What failed.** The first sqc_div2_cml had the predriver's clock (common mode vdd - 0.25 V,
0.2 V a side) straight on the gates of the clock pair, under lvt data and cross pairs and
2 kohm loads (0.4 V a side). Two cascaded cells at tt, 4 GHz, nominal swing (scratch
transient, build/run/div_scratch, deck t2) settled into the balanced state: outputs equal
at vdd - 0.19 V with only clock feed-through on them, no division. Changing the clock
pair's width (0.5 to 2 um) and the data and cross pairs' (1.5 to 3 um) did not make it divide.

**Cause.** The clock's common mode is as high as the latch's own data levels. With the data
pair's gates at about vdd - 0.2 V, its common source sits near 0.7-0.8 V; the clock pair's
gate at 1.75 V then leaves it deep in triode (Vds ~0.2 V at tt op, deck t3), its source is
pulled down with its drain, and the "off" clock device (gate 1.35 V, Vgs ~0.8 V) still
conducts. The clock steers little of the tail current, and the latches never get the
whole tail in the cross pair.

**Fix.** AC-couple the clock (75 fF MIM a side) onto the clock pair and bias its gates
at vcb = 0.75 vdd through 20 kohm from a resistor divider in the cell (17 uA). The clock
pair's source then sits 0.35-0.5 V up (tail saturated) and its drains well above gate - Vt.
This also makes the divider indifferent to the predriver's exact common mode. Input
capacitance stays 7.1 fF a side at tt (divider bench, tt, AC at 4 GHz).
