# pump: PFD reset pulse too long and unequal up/dn edges

**What failed.** The first sqc_pfd (TSPC edge catchers, reset through NAND and three
inverters, outputs from a minimum inverter and transmission gate) gave a reset
pulse of 213 ps on up and 241 ps on dn at tt (pfdcp bench, `_transient`, ref and
fb aligned), 227 ps on average, against 100-200 ps over corners; after the pump's
switches became transmission gates it was 269 ps at tt.

**Cause.** The static node w (not y) drove the output transmission gate, the upb
inverter and the NAND: 14 um of gate behind a 2/1 um inverter, an 84 ps rising
edge that sits inside the reset loop twice.  The two delay inverters added
another 70 ps.  The up outputs first drove a pfet switch (w=8) and the dn outputs
an nfet (w=3): unequal loads, dn rose 29 ps before up.

**Fix.** w now drives only the NAND and a 4/2 um buffer v, which drives the output
transmission gate (upb) and inverter (up): the reset loop is NAND, one inverter,
the x discharge, the y pull-up and w.  The NAND's series pair is doubled.  Equal
pump loads (transmission gates on every output) make up and dn equal within 1 ps.
Reset pulse after the fix, pfdcp bench: tt 139 ps, ss 181 ps, ff 111 ps.
