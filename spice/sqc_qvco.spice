* ==========================================================================
* sqc_qvco: the energy-circulating quadrature VCO (parent, instances only)
* ==========================================================================
* Main tanks: core I on ip/in, core Q on qp/qn, each with a 4.4 nH coil and a varactor set.
* Tail tanks: n tails cm1-cm2 and p tails cm3-cm4, centre-tapped, each with a differential 4-bit
* bank (one code map). The p centre tap goes to vdd through 1.0 nH; the n centre tap through
* 0.33 nH to the core-current DAC (sqc_idac, amplitude code a4..a0), bypassed to vss. The logic's
* amplitude step searches for the largest code at which sqc_pkdet reads the tank's swing below its
* threshold (pk 0), the threshold set for the device-stress row; on transistors at the default
* wait it can end below that code, the swing and the detector's hold still falling from the trial
* before (failing). From reset to the end of its first trial the core runs at code 16, above
* 1.95 V at tt and ff (failing). (Design notes: The oscillator's second cut, a study of two
* regimes; The amplitude step on transistors.)
* sqc_vref gives the varactor, bank-plate and tail-plate biases.
.subckt sqc_qvco ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vdd vss
Xcore ip in qp qn cm1 cm2 cm3 cm4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 vg1 vdd vss sqc_qvco_core   ; off plates and trim nodes on vg1
Xvref vbn vg0 vg1 vg2 vg3 vdd vss sqc_vref   ; varactor, plate and trim-node biases
* I/Q trim, second cut: the coarse segment (code c3..c0: c units on I's tank, 15-c on Q's) across
* both main tanks; the fine segment (t5..t0) is the tapped bank inside the core
Xtc ip in qp qn c3 c2 c1 c0 vg1 vdd vss sqc_trim_coarse   ; off plates on vg1, as the main banks'
Xvari ip in vc vg0 vg1 vg2 vg3 vss sqc_varactor   ; core I's fine tuning
Xvarq qp qn vc vg0 vg1 vg2 vg3 vss sqc_varactor   ; core Q's fine tuning
Xtbn cm1 cm2 tb3 tb2 tb1 tb0 vg3 vss sqc_tail_bank   ; n tail tank's bank, plates on vg3 (S1)
Xtbp cm3 cm4 tb3 tb2 tb1 tb0 vg3 vss sqc_tail_bank   ; p tail tank's bank, plates on vg3 (S1)
* main coils: 4.4 nH, Q 11 at 4 GHz, ~260 um octagon in met5 (46 fF to substrate): centres the
* 16 bands on 4.0 GHz at tt with the drawn core's wiring (design note: The extracted core's bands)
Xli ip in lict vss sqc_coil l=4.4n q=11 fq=4g k=0.5 cox=46f rsub=400
Xlq qp qn lqct vss sqc_coil l=4.4n q=11 fq=4g k=0.5 cox=46f rsub=400
* tail coils: 1.31 x the first cut's (2.208, 1.155 nH), the middle of the tail window at tt, ss
* and ff at the amplitude codes (design note: The tail window at the amplitude step's codes); oxide C
* scaled with the winding's side
Xltn cm1 cm2 ctn vss sqc_coil l=2.89n q=11 fq=8g k=0.5 cox=33f rsub=400
Xltp cm3 cm4 ctp vss sqc_coil l=1.52n q=11 fq=8g k=0.5 cox=24f rsub=400
* n centre tap: 0.33 nH, Q 10 at 8 GHz, to the DAC: it carries the in-phase mode's 2 f_o; with the
* 2 pF bypass in series (6.2 GHz) it holds the n tails' common mode near ground at 2 f_o (note above)
Xchn ctn nbot chnct vss sqc_coil l=0.33n q=10 fq=8g k=0.5 cox=7f rsub=400
* p centre tap: 1.0 nH, Q 10 at 8 GHz, ~100 um (a 3.5 L_t choke left the in-phase mode stable)
Xchp ctp vdd chpct vss sqc_coil l=1.0n q=10 fq=8g k=0.5 cox=12f rsub=400
* core current: 24 + 2 x code units of 50 uA (1.2-4.3 mA for both cores)
Xidac nbot a4 a3 a2 a1 a0 vbn vdd vss sqc_idac
* 2 pF (8 Ohm at 8 GHz) holds the n centre tap at RF ground; without it the n tails float in
* common mode and quadrature weakens
XCbyp nbot vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends sqc_qvco
