* sqc_divider: feedback divider, 4 GHz (I predriver, CML) -> fb 125 MHz (divide by 32,
* to the PFD) and d16 250 MHz (divide by 16, to the band-search counter).
* CML divide-by-2 (4 -> 2 GHz), CML divide-by-2 (2 -> 1 GHz), CML to CMOS, three TSPC
* divide-by-2 stages.  fb rises after a fixed delay from a rising differential crossing of
* ip-in (every 32nd); the divider needs no reset.
.subckt sqc_divider ip in d16 fb vbn vdd vss
X1 ip in h1p h1n vbn vdd vss sqc_div2_cml
X2 h1p h1n h2p h2n vbn vdd vss sqc_div2_cml
X3 h2p h2n ck1 vbn vdd vss sqc_cml2cmos
X4 ck1 d16 fb vdd vss sqc_div8_tspc
.ends sqc_divider
