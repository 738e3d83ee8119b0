* ==========================================================================
* sqc_trim_coarse: the coarse segment of the I/Q trim, a differential 4-bit MIM bank on both tanks
* ==========================================================================
* Ports: ip in (core I's tank), qp qn (core Q's), c3..c0 (coarse code, CMOS levels), vpl (the
* banks' off-plate bias, sqc_vref's vg1), vdd, vss.
* Code c puts c units across core I's tank and 15-c across core Q's: each code moves one unit from
* Q to I, so the I-Q difference steps by two units and I's C plus Q's C holds (trim, second cut).
* The fine segment (the tapped 6-bit bank in sqc_qvco_core) sits under it.
* A unit is tank - C_m - plate - [switch] - plate - C_m - tank, as in the main banks, with a pad
* C_p from each plate to vss: on, the tank sees C_m/2; off, C_m in series with C_p, halved. With
* C_p = C_m the unit steps C_m/4 across the tank, set by a ratio of MIMs. C_p is the kit's smallest
* MIM (1 x 1 um, 2.76 fF at tt), C_m the same but longer in the low bits, where a plate's own
* wiring (one line, resistor and via set a plate, whatever the bit) takes a larger share of the
* step: 1.59 / 1.165 / 1.055 / 1 um long for bits 0-3 (design note: the coarse segment's unit).
* Bit k = 2^k units: 2^k MIMs of each kind and 2^k switch widths a side.
* Measured on the extraction (benches/trim_coarse.py, ca8a293), I-Q difference a code, tt / ss /
* ff: 0.349 / 0.407 / 0.271 % of C_m (360 fF), i.e. 2.40 / 4.39 / 1.41 deg at the core's coupling;
* every step 0.94-1.02 / 0.80-1.34 / 0.90-1.04 of that; +-2.61 / +-3.05 / +-2.03 % from end to end;
* I + Q within 0.32 fF (0.03 of a band step); 21.5 / 25.6 / 17.6 fF on each tank at code 8. The
* target: 0.35-0.45 % a code, under 0.8 x (fine span less the chop flips' spread).
* Switches nfet_01v8_lvt as the main banks' (on at Vgs ~ vdd, plates at vpo), 0.42 um a unit: ~2.5
* kOhm in series with 1.4 fF, Q ~10 at 4 GHz; small, since their junctions add to C_p and move
* with the corner. nf=1: equal junctions on both plates.
* Off plates at vpl, on plates at vpo (vdd/10, the cell's own divider; the core's is vdd/80), each
* through res_xhigh_po 0.35 x 41.33 um (two 20 um legs, as drawn and extracted; ~300 kOhm, 0.66 fF
* at 4 GHz): res_high_po's 200 kOhm at 0.35 x 200 um put ~3.5 fF on a plate and took most of a
* small unit's step (same note). Drawn by layout/sqc_trim_coarse.tcl (make layout).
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
*** plate biases: pi_k = not c_k and pq_k = not cb_k, from vpo and vpl (as the core's bb_k): an
* off plate swings about vpl, its switch's gate at 0; an on plate sits at vpo, its gate at vdd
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
* vpo: vdd/10 from a res_high_po_0p35 divider (both 0.35 um wide: the ratio holds over the res
* corner and temperature; no DC load, the plates are AC-coupled). An on plate swings about vpo by
* the tank's swing times R_on over C_m's reactance, some 0.15 V at ss for bit 0; at the core's
* vdd/80 it went 0.15 V below ground against its switch's gate at vdd, 1.86 V at ss (osc bench)
XRpt vdd vpo vss sky130_fd_pr__res_high_po_0p35 l=336.21   ; 375 kOhm (ten 33.92 um segments): 4.2 uA from vdd
XRpb vpo vss vss sky130_fd_pr__res_high_po_0p35 l=37.97   ; ~42 kOhm (two 21 um segments, as drawn and extracted): vpo = vdd/10
*** core I's tank: bit k on with c_k
* bit 0: 1 unit(s)
XCci0a ip xci0a sky130_fd_pr__cap_mim_m3_1 w=1 l=1.59   ; C_m, bottom plate on the plate
XCci0b in xci0b sky130_fd_pr__cap_mim_m3_1 w=1 l=1.59   ; C_m, the b side
XPci0a vss xci0a sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPci0b vss xci0b sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; C_p, the b side
XSci0 xci0a c0 xci0b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 0.42 um a unit
XRci0a xci0a pi0 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRci0b xci0b pi0 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
* bit 1: 2 unit(s)
XCci1a ip xci1a sky130_fd_pr__cap_mim_m3_1 w=1 l=1.165 mult=2 m=2   ; C_m, bottom plate on the plate
XCci1b in xci1b sky130_fd_pr__cap_mim_m3_1 w=1 l=1.165 mult=2 m=2   ; C_m, the b side
XPci1a vss xci1a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPci1b vss xci1b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2   ; C_p, the b side
XSci1 xci1a c1 xci1b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 0.42 um a unit
XRci1a xci1a pi1 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRci1b xci1b pi1 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
* bit 2: 4 unit(s)
XCci2a ip xci2a sky130_fd_pr__cap_mim_m3_1 w=1 l=1.055 mult=4 m=4   ; C_m, bottom plate on the plate
XCci2b in xci2b sky130_fd_pr__cap_mim_m3_1 w=1 l=1.055 mult=4 m=4   ; C_m, the b side
XPci2a vss xci2a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPci2b vss xci2b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4   ; C_p, the b side
XSci2 xci2a c2 xci2b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; 0.42 um a unit
XRci2a xci2a pi2 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRci2b xci2b pi2 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
* bit 3: 8 unit(s)
XCci3a ip xci3a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_m, bottom plate on the plate
XCci3b in xci3b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_m, the b side
XPci3a vss xci3a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPci3b vss xci3b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_p, the b side
XSci3 xci3a c3 xci3b vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; 0.42 um a unit
XRci3a xci3a pi3 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRci3b xci3b pi3 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
*** core Q's tank: bit k on with not c_k
* bit 0: 1 unit(s)
XCcq0a qp xcq0a sky130_fd_pr__cap_mim_m3_1 w=1 l=1.59   ; C_m, bottom plate on the plate
XCcq0b qn xcq0b sky130_fd_pr__cap_mim_m3_1 w=1 l=1.59   ; C_m, the b side
XPcq0a vss xcq0a sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPcq0b vss xcq0b sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; C_p, the b side
XScq0 xcq0a cb0 xcq0b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 0.42 um a unit
XRcq0a xcq0a pq0 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRcq0b xcq0b pq0 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
* bit 1: 2 unit(s)
XCcq1a qp xcq1a sky130_fd_pr__cap_mim_m3_1 w=1 l=1.165 mult=2 m=2   ; C_m, bottom plate on the plate
XCcq1b qn xcq1b sky130_fd_pr__cap_mim_m3_1 w=1 l=1.165 mult=2 m=2   ; C_m, the b side
XPcq1a vss xcq1a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPcq1b vss xcq1b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2   ; C_p, the b side
XScq1 xcq1a cb1 xcq1b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 0.42 um a unit
XRcq1a xcq1a pq1 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRcq1b xcq1b pq1 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
* bit 2: 4 unit(s)
XCcq2a qp xcq2a sky130_fd_pr__cap_mim_m3_1 w=1 l=1.055 mult=4 m=4   ; C_m, bottom plate on the plate
XCcq2b qn xcq2b sky130_fd_pr__cap_mim_m3_1 w=1 l=1.055 mult=4 m=4   ; C_m, the b side
XPcq2a vss xcq2a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPcq2b vss xcq2b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4   ; C_p, the b side
XScq2 xcq2a cb2 xcq2b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; 0.42 um a unit
XRcq2a xcq2a pq2 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRcq2b xcq2b pq2 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
* bit 3: 8 unit(s)
XCcq3a qp xcq3a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_m, bottom plate on the plate
XCcq3b qn xcq3b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_m, the b side
XPcq3a vss xcq3a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_p = C_m: the pad that halves the off C (top plate on vss)
XPcq3b vss xcq3b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8   ; C_p, the b side
XScq3 xcq3a cb3 xcq3b vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; 0.42 um a unit
XRcq3a xcq3a pq3 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; plate bias, ~300 kOhm, ~0.7 fF
XRcq3b xcq3b pq3 vss sky130_fd_pr__res_xhigh_po_0p35 l=41.33   ; the b plate's
.ends sqc_trim_coarse
