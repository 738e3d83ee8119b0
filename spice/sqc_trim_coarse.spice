* ==========================================================================
* sqc_trim_coarse: the coarse segment of the I/Q trim, a differential 4-bit MIM bank on both tanks
* ==========================================================================
* Ports: ip in (core I's tank), qp qn (core Q's), c3..c0 (coarse code, CMOS levels), vpl (the
* banks' off-plate bias, sqc_vref's vg1), vdd, vss.
* Code c puts c units across core I's tank and 15-c across core Q's: each code moves one unit from
* Q to I, so the I-Q difference steps by two units and I's C plus Q's C holds (trim, second cut).
* The fine segment (the tapped 6-bit bank in sqc_qvco_core) sits under it.
* Each unit is plate - MIM - [switch] - MIM - plate across the tank, as the main banks: it adds
* the same C to the tank's two nodes and only the switch's state moves it. Bit k = 2^k units.
* One unit is meant to step ~0.7 fF across the tank, i.e. ~0.4 % of C_m (360 fF) of I-Q difference
* a code: the coarse step target (0.35-0.45 %, under 0.8 x the fine span less the chop flips'
* spread). The kit's smallest MIM (1 um square, 2.76 fF) on each side would step ~1.2 fF a unit,
* so bit 0 has two MIMs in series on each side (half a bit-1 side), and bits 1-3 one MIM a unit
* pair (bit 1 one, bit 2 two, bit 3 four on each side): every MIM is the same 1.2 x 1.2 um square,
* so the area and perimeter terms scale alike and the bits keep their 1:2:4:8.
* Switches nfet_01v8_lvt as the main banks (on at Vgs ~ vdd with the plates at vpo), 0.5 um a unit:
* ~2.5 kOhm at bit 0 in series with 0.95 fF, Q ~20 at 4 GHz; small, since their junctions are the
* off state's C and set the step's on/off ratio. nf=1: equal junctions on both plates.
* Off plates at vpl through 200 kOhm, on plates at vpo (vdd/80, the cell's own divider, as the
* core's): the on plates' small swing never takes them below ground against a gate at vdd.
.subckt sqc_trim_coarse ip in qp qn c3 c2 c1 c0 vpl vdd vss

*** code inverters: cb_k = not c_k (vdd/vss) drives Q's switches; minimum devices (static loads)
XIcn0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's gate line, bit 0
XIcp0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIcn1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's gate line, bit 1
XIcp1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIcn2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's gate line, bit 2
XIcp2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIcn3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's gate line, bit 3
XIcp3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
*** plate biases: pi_k = not c_k and pq_k = not cb_k, between vpo and vpl (as the core's bb_k):
* an off plate swings about vpl, under the switch's gate at 0 by at most vpl + swing; an on plate at vpo
XIin0 pi0 c0 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; I's plates, bit 0
XIip0 pi0 c0 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIqn0 pq0 cb0 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's plates, bit 0
XIqp0 pq0 cb0 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIin1 pi1 c1 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; I's plates, bit 1
XIip1 pi1 c1 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIqn1 pq1 cb1 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's plates, bit 1
XIqp1 pq1 cb1 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIin2 pi2 c2 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; I's plates, bit 2
XIip2 pi2 c2 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIqn2 pq2 cb2 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's plates, bit 2
XIqp2 pq2 cb2 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIin3 pi3 c3 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; I's plates, bit 3
XIip3 pi3 c3 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIqn3 pq3 cb3 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; Q's plates, bit 3
XIqp3 pq3 cb3 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* vpo: vdd/80 from a res_high_po_0p35 divider, as in sqc_qvco_core (no DC load: the plates are
* AC-coupled)
XRpt vdd vpo vss sky130_fd_pr__res_high_po_0p35 l=336.21   ; 375 kOhm: 4.7 uA from vdd
XRpb vpo vss vss sky130_fd_pr__res_high_po_0p35 l=3.73   ; 4.74 kOhm: 1/79 of the top, vpo = vdd/80
*** core I's tank: bit k on with c_k
* bit 0: one unit, two MIMs in series on each side (the middle node held at vpl through 200 kOhm)
XCci0a ip mi0a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; 3.79 fF (2 fF/um^2 + 0.19 fF/um), the tank side
XCci0c mi0a xi0a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; in series: 1.9 fF a side, half a bit-1 side
XCci0b in mi0b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; as the a side
XCci0d mi0b xi0b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XRmci0a mi0a vpl vss sky130_fd_pr__res_high_po_0p35 l=200   ; the series node's DC
XRmci0b mi0b vpl vss sky130_fd_pr__res_high_po_0p35 l=200
XSci0 xi0a c0 xi0b vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; 0.5 um a unit
XRci0a xi0a pi0 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRci0b xi0b pi0 vss sky130_fd_pr__res_high_po_0p35 l=200
* bit 1: 2 units, 1 MIM(s) a side
XCci1a ip xi1a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; 3.79 fF each: two units' side
XCci1b in xi1b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XSci1 xi1a c1 xi1b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 0.5 um a unit
XRci1a xi1a pi1 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRci1b xi1b pi1 vss sky130_fd_pr__res_high_po_0p35 l=200
* bit 2: 4 units, 2 MIM(s) a side
XCci2a ip xi2a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=2 m=2   ; 3.79 fF each: two units' side
XCci2b in xi2b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=2 m=2
XSci2 xi2a c2 xi2b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 0.5 um a unit
XRci2a xi2a pi2 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRci2b xi2b pi2 vss sky130_fd_pr__res_high_po_0p35 l=200
* bit 3: 8 units, 4 MIM(s) a side
XCci3a ip xi3a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=4 m=4   ; 3.79 fF each: two units' side
XCci3b in xi3b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=4 m=4
XSci3 xi3a c3 xi3b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 0.5 um a unit
XRci3a xi3a pi3 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRci3b xi3b pi3 vss sky130_fd_pr__res_high_po_0p35 l=200
*** core Q's tank: bit k on with not c_k
* bit 0: one unit, two MIMs in series on each side (the middle node held at vpl through 200 kOhm)
XCcq0a qp mq0a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; 3.79 fF (2 fF/um^2 + 0.19 fF/um), the tank side
XCcq0c mq0a xq0a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; in series: 1.9 fF a side, half a bit-1 side
XCcq0b qn mq0b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; as the a side
XCcq0d mq0b xq0b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XRmcq0a mq0a vpl vss sky130_fd_pr__res_high_po_0p35 l=200   ; the series node's DC
XRmcq0b mq0b vpl vss sky130_fd_pr__res_high_po_0p35 l=200
XScq0 xq0a cb0 xq0b vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; 0.5 um a unit
XRcq0a xq0a pq0 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRcq0b xq0b pq0 vss sky130_fd_pr__res_high_po_0p35 l=200
* bit 1: 2 units, 1 MIM(s) a side
XCcq1a qp xq1a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; 3.79 fF each: two units' side
XCcq1b qn xq1b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
XScq1 xq1a cb1 xq1b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 0.5 um a unit
XRcq1a xq1a pq1 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRcq1b xq1b pq1 vss sky130_fd_pr__res_high_po_0p35 l=200
* bit 2: 4 units, 2 MIM(s) a side
XCcq2a qp xq2a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=2 m=2   ; 3.79 fF each: two units' side
XCcq2b qn xq2b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=2 m=2
XScq2 xq2a cb2 xq2b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 0.5 um a unit
XRcq2a xq2a pq2 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRcq2b xq2b pq2 vss sky130_fd_pr__res_high_po_0p35 l=200
* bit 3: 8 units, 4 MIM(s) a side
XCcq3a qp xq3a sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=4 m=4   ; 3.79 fF each: two units' side
XCcq3b qn xq3b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=4 m=4
XScq3 xq3a cb3 xq3b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 0.5 um a unit
XRcq3a xq3a pq3 vss sky130_fd_pr__res_high_po_0p35 l=200   ; plate bias, 200 kOhm
XRcq3b xq3b pq3 vss sky130_fd_pr__res_high_po_0p35 l=200
.ends sqc_trim_coarse
