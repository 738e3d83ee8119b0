* ==========================================================================
* sqc_qvco: the energy-circulating quadrature VCO (parent, instances only)
* ==========================================================================
* Main tanks: core I on ip/in, core Q on qp/qn, each with a 4.4 nH coil and a varactor set.
* Tail tanks: n tails cm1-cm2 (2.21 nH) and p tails cm3-cm4 (1.16 nH), centre-tapped, each with a
* differential 4-bit bank (one code map). The p centre tap goes to vdd through 1.0 nH, the n
* centre tap through 0.66 nH to the core's current source, bypassed to vss: the source sets the
* current (current-limited core, ~1.3 V differential peak at tt), the bypass keeps the n centre tap
* at RF ground. sqc_vref gives the varactor and bank-plate biases from the bias current.
.subckt sqc_qvco ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 t5 t4 t3 t2 t1 t0 vbn vdd vss
Xcore ip in qp qn cm1 cm2 cm3 cm4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 vg1 vdd vss sqc_qvco_core   ; off plates on vg1 (0.9 V)
Xvref vbn vg0 vg1 vg2 vg3 vdd vss sqc_vref   ; varactor gate and off-plate biases, from the bias current
Xvari ip in vc vg0 vg1 vg2 vg3 vss sqc_varactor   ; core I's fine tuning
Xvarq qp qn vc vg0 vg1 vg2 vg3 vss sqc_varactor   ; core Q's fine tuning
Xtbn cm1 cm2 tb3 tb2 tb1 tb0 vss sqc_tail_bank   ; n tail tank's bank
Xtbp cm3 cm4 tb3 tb2 tb1 tb0 vss sqc_tail_bank   ; p tail tank's bank
* main coils: 4.4 nH, Q 11 at 4 GHz (10.1 Ohm), ~260 um octagon in met5: 46 fF to substrate (the
* 275 um coil's, kept); L_m centres the 16 bands on 4.0 GHz at tt so that ss (-3 %) and ff (+3 %)
* keep the range. 5.4 nH before the native varactor staggers, whose fixed C moved the bands ~4 %
* down (design note: Loop bandwidth over the window with the merged varactor); 5.0 nH until the
* drawn core's extraction added ~50 fF across each tank (wiring, 84 fF a node to vss and the tails)
* and put band 0 at ss at 4.00 GHz, under range_high (design note: The extracted core's bands)
Xli ip in lict vss sqc_coil l=4.4n q=11 fq=4g k=0.5 cox=46f rsub=400
Xlq qp qn lqct vss sqc_coil l=4.4n q=11 fq=4g k=0.5 cox=46f rsub=400
* n tail coil: 2.21 nH, Q 11 at 8 GHz, ~190 um: 30 fF to substrate (kept). The n tails are current-fed
* (the source sets the pairs' current), so their tuning moves the quadrature little; the coil
* scales with the p tail's (the quad bench detunes both together)
Xltn cm1 cm2 ctn vss sqc_coil l=2.208n q=11 fq=8g k=0.5 cox=30f rsub=400
* p tail coil: 1.16 nH, Q 11 at 8 GHz, ~145 um: 21 fF to substrate (kept). The p pairs switch into
* triode against vdd, so the p tail carries the 2 f_o energy that holds quadrature. Both tail
* coils sit in the middle of the measured window of tail detuning over which quadrature is the
* only stable mode: scaled by s, band 0 needs s >= 1.4 x 0.7 and band 15 (ss) s <= 1.4 x 1.4
* (quad bench, tail_window rows; design note: In-phase mode in the current-limited core). Both
* scaled by 0.83 (from 3.1 and 1.7 nH) with the native varactor staggers: at 0.92 band 15 at ss
* sat 11.5 deg from quadrature after a balanced start, at 0.83 0.7 deg; band 0 held at 0.83 at
* tt, ss and ff and went in-phase at 0.74 (ss) (design note: Native varactors moved the bands
* and cost quadrature at band 15). With the drawn core's extraction (tails +3.6 % (n) and +8.4 % (p)
* in C at band 8, ss) and the 4.4 nH main coils: first rescaled to keep each tail's bare resonance
* over the main tank's at band 8, ss (n 2.509 nH, p 1.313 nH), where band 15 at ss sat 9.3 deg from
* quadrature after a balanced start (0.43 deg at 0.92 of them, 0.92 deg at 0.85; band 0 0.4 deg at
* both); then both times 0.88, inside that window (design note: The extracted core's bands)
Xltp cm3 cm4 ctp vss sqc_coil l=1.155n q=11 fq=8g k=0.5 cox=21f rsub=400
* n centre tap: 0.66 nH, Q 10 at 8 GHz, to the current source
Xchn ctn nbot chnct vss sqc_coil l=0.66n q=10 fq=8g k=0.5 cox=10f rsub=400
* p centre tap: 1.0 nH, Q 10 at 8 GHz, ~100 um: 12 fF to substrate. A 7.7 nH choke (3.5 L_t, the
* reference design's rule) left the in-phase mode stable once the core was current-limited
Xchp ctp vdd chpct vss sqc_coil l=1.0n q=10 fq=8g k=0.5 cox=12f rsub=400
* core current source: 36 x the 50 uA unit = 1.8 mA for both cores (~1.3 V differential peak at
* band 8, tt, with the 5.0 nH coils). Saturated at every corner (osc bench: cs_margin_v). Not more: the tank's top rides
* ~60 mV above vdd at ff (the p pairs in triode follow the p tail), so at 40 and 38 units band 0
* put 1.96 and 1.95 V between a pair's drain and body; not less: at 34 units (1.7 mA) quadrature
* was lost at band 15, ss (design note: In-phase mode in the current-limited core)
XMcs nbot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=36 m=36
* bypass of the source's drain: 2 pF (8 Ohm at 8 GHz) keeps the n centre tap at RF ground; without
* it the n tails float in common mode and quadrature weakens (34 deg from it at tt)
XCbyp nbot vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends sqc_qvco
