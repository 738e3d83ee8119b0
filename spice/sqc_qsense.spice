* ==========================================================================
* sqc_qsense: rotation sense flip-flop of the quadrature oscillator
* ==========================================================================
* Rotation sense of the quadrature oscillator. A CML master-slave flip-flop samples
* core Q's tank (qp/qn) on the rising edge of core I's tank (ip - in), and a small comparator
* turns the held level into a static CMOS output.
* sense = 1: Q lags I by 90 deg at the raw tanks (order I, Q, Ib, Qb); at I's rising edge
*   Q is at its negative peak. sense = 0: Q leads. qflip = not sense puts the buffer outputs
*   in the order I, Q, Ib, Qb.
* Inputs tap the tanks directly (before the Q buffer's polarity select); both AC-coupled to
* one bias pair: I to vbl (clock pairs), Q to vbh (data pair), ~4 fF seen by each side.
* vbn: bias gate of the unit nfet_01v8 w=4 l=0.5 carrying 50 uA (sqc_bias).
.subckt sqc_qsense ip in qp qn sense vbn vdd vss

*--- bias: vbh = 0.78 vdd (data pair), vbl = 0.56 vdd (clock pairs, >= 0.25 V over the tails)
XRb1 vdd vbh vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4 ; 22 kOhm, 18 uA chain
XRb2 vbh vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4 ; 22 kOhm
XRb3 vbl vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.6 ; 56 kOhm
XCbh vbh vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF decap
XCbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF decap

*--- AC coupling: 10 fF into ~4 fF of gates: 0.7 of the tank swing (>= +-0.28 V a side), ~3 fF
*    load on the tank; 80 kOhm: high-pass corner 0.15 GHz
XCkp ip ckp sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XCkn in ckn sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XCdp qp dp sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XCdn qn dn sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XRkp ckp vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm
XRkn ckn vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm
XRdp dp vbh vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm
XRdn dn vbh vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm

*--- master latch: tracks Q while I is low, holds from I's rising edge. 50 uA (unit tail),
*    7 kOhm loads: 0.35 V swing; small lvt devices (w=1): the sample is taken 90 deg from
*    Q's crossings, so neither speed nor offset is critical.
XM1 mts ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; clock pair, track side
XM2 mls ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; clock pair, hold side
XM3 mn dp mts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; data pair: mp follows qp
XM4 mp dn mts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; data pair
XM5 mp mn mls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; cross-coupled hold pair
XM6 mn mp mls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; cross-coupled hold pair
XMT1 tm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; tail 50 uA
XR1 vdd mp vss sky130_fd_pr__res_high_po w=0.35 l=7.3 ; 7 kOhm
XR2 vdd mn vss sky130_fd_pr__res_high_po w=0.35 l=7.3 ; 7 kOhm

*--- slave latch: passes the master while I is high, holds while I is low; sp follows mp
XM7 sts ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; clock pair, track side
XM8 sls ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; clock pair, hold side
XM9 sn mp sts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; data pair
XM10 sp mn sts vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; data pair
XM11 sp sn sls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; cross-coupled hold pair
XM12 sn sp sls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; cross-coupled hold pair
XMT2 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; tail 50 uA
XR3 vdd sp vss sky130_fd_pr__res_high_po w=0.35 l=7.3 ; 7 kOhm
XR4 vdd sn vss sky130_fd_pr__res_high_po w=0.35 l=7.3 ; 7 kOhm

*--- static comparator: sn > sp (Q low at I's rising edge: Q lags) gives sense = 1.
*    Tail w=1 l=0.5 on vbn: ~12 uA; the held level is static, speed is not needed.
XMO1 oa sp to vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ; input pair
XMO2 ob sn to vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ; input pair
*    Mirror load lvt: a regular pfet's diode took 1.14 V at ss, -40 C and left the input pair
*    in triode (design note: The sense comparator's headroom at ss, -40 C).
XMO3 oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ; mirror load (diode side), lvt: headroom
XMO4 ob oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ; mirror load (output side), lvt
XMO5 to vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ; tail ~12 uA
XMO6 sense ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; output inverter, minimum
XMO7 sense ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; output inverter, minimum

*--- estimated wire loads
Cw_ckp ckp vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_ckn ckn vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_dp dp vss 1f ; estimated wire: 5 um met1
Cw_dn dn vss 1f ; estimated wire: 5 um met1
Cw_mp mp vss 2f ; estimated wire: 15 um met1, master to slave
Cw_mn mn vss 2f ; estimated wire: 15 um met1, master to slave
Cw_sp sp vss 1.5f ; estimated wire: 10 um met1 to the comparator
Cw_sn sn vss 1.5f ; estimated wire: 10 um met1 to the comparator
Cw_sense sense vss 1f ; estimated wire: inside the cell (the logic's input is outside)
.ends sqc_qsense
