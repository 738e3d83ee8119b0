* sqc_qvco: the energy-circulating quadrature VCO (parent: instances only).
* Main tanks: core I on ip/in, core Q on qp/qn, each with a 5.0 nH coil and a varactor set.
* Tail tanks: n tails cm1-cm2 and p tails cm3-cm4, each a 2.2 nH centre-tapped coil (L_t C_t = L_m C_m / 4)
* with a 4-bit bank (C_t = C_m/2 through the code map); centre taps to the rails through
* a 7.7 nH choke (3.5 L_t) on the p side and 0.66 nH on the n side. The n side returns through an nfet mirror of vbn that holds the core
* current over corners.
.subckt sqc_qvco ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 t5 t4 t3 t2 t1 t0 vbn vdd vss
Xcore ip in qp qn cm1 cm2 cm3 cm4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 vdd vss sqc_qvco_core
Xvari ip in vc vdd vss sqc_varactor   ; core I's fine tuning
Xvarq qp qn vc vdd vss sqc_varactor   ; core Q's fine tuning
Xtbn cm1 cm2 tb3 tb2 tb1 tb0 vss sqc_tail_bank   ; n tail tank's bank
Xtbp cm3 cm4 tb3 tb2 tb1 tb0 vss sqc_tail_bank   ; p tail tank's bank
* main coils: 5.0 nH, Q 11 at 4 GHz (11.4 Ohm), ~275 um octagon in met5: 44 fF to substrate;
* L_m centres the 16 bands on 4.0 GHz at tt so that ss (-3 %) and ff (+3 %) keep the range
Xli ip in lict vss sqc_coil l=5.0n q=11 fq=4g k=0.5 cox=44f rsub=400
Xlq qp qn lqct vss sqc_coil l=5.0n q=11 fq=4g k=0.5 cox=44f rsub=400
* tail coils: 2.2 nH, Q 11 at 8 GHz (10.1 Ohm), ~185 um: 25 fF to substrate. With the tail unit
* and the identity map, L_t C_t = L_m C_m / 4 within 1.2 fF at every code (ledger, tt): the mean of
* the n and p tails' C is 1.14 C_m/2 at every code, so L_t = L_m / (2 x 1.14)
Xltn cm1 cm2 ctn vss sqc_coil l=2.2n q=11 fq=8g k=0.5 cox=25f rsub=400
Xltp cm3 cm4 ctp vss sqc_coil l=2.2n q=11 fq=8g k=0.5 cox=25f rsub=400
* n centre tap: 0.66 nH (0.3 L_t), Q 10 at 8 GHz: with the n tail nodes' common-mode capacitance it
* resonates near 2 f_o, so the 2 f_o currents of the two cores cannot close in common mode and
* are forced anti-phase (quadrature). A choke >= 3 L_t locks I and Q in phase here
* (doc/notes/osc-inphase-mode.md).
Xchn ctn nbot chnct vss sqc_coil l=0.66n q=10 fq=8g k=0.5 cox=10f rsub=400
* p centre-tap choke: 7.7 nH = 3.5 L_t, Q 10 at 8 GHz (48 Ohm), ~280 um: 50 fF to substrate
Xchp ctp vdd chpct vss sqc_coil l=7.7n q=10 fq=8g k=0.5 cox=50f rsub=400
* core current source: 80 x the 50 uA unit = 4.0 mA for both cores
XMcs nbot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=80
.ends sqc_qvco
