* ==========================================================================
* sqc_qvco_core: the drawn core of the energy-circulating quadrature VCO
* ==========================================================================
* Two complementary cross-coupled cores (I on ip/in, Q on qp/qn); n-pair sources on cm1 (I)
* and cm2 (Q), p-pair sources on cm3 (I) and cm4 (Q), joined outside by the tail tanks.
* Each tank carries a 4-bit switched MIM bank (code b3..b0, shared by I and Q) and its half of
* the differential trim bank (code t5..t0: t*C_u on I, (63-t)*C_u on Q). vpl (0.84 V at tt, from
* sqc_vref) biases the banks' off plates and the trim nodes; the on plates sit at vpo, about
* vdd/80 from a divider in the cell (design note: The main bank's on plates below ground at ff).
* Sizes: the pairs meet the tail-drive row ([2 pi Ron(Vgs=VDD) C_tail]^-1 at the top tail code,
* ron bench); the bank LSB from the tank ledger; the fine trim's unit from the measured coupling (osc
* bench).
* Drawn by layout/sqc_qvco_core.tcl (second cut: tapped trim nodes, their bias resistors and the
* code lines' decoupling in a bottom strip): the wiring's capacitance comes from the layout's
* extraction (make layout, signoff's pex), so this schematic carries no wire estimates.
.subckt sqc_qvco_core ip in qp qn cm1 cm2 cm3 cm4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 vpl vdd vss

*** switching pairs: multi-finger, even nf so the sources are shared
* n pairs: nfet_01v8_lvt 36 um (3 um fingers): Ron(Vgs=VDD) 32 Ohm at ss; also sets the n tail C
* close to the p tail C, since both tail banks take one code (ron bench)
XMn1 ip in cm1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
XMn2 in ip cm1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
XMn3 qp qn cm2 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
XMn4 qn qp cm2 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06
* p pairs: pfet_01v8 104 um (20 fingers of 5.2 um): 39 Ohm at ss against 503 fF of p tail node, 8.19 GHz
* drawn (tail_drive >= 8; 100 um: 7.97); wider loses band 15's quadrature at ss (110 um: 7.9 deg)
XMp1 ip in cm3 vdd sky130_fd_pr__pfet_01v8 w=104 l=0.15 nf=20 ad=15.08 as=16.59 pd=109.8 ps=120.78
XMp2 in ip cm3 vdd sky130_fd_pr__pfet_01v8 w=104 l=0.15 nf=20 ad=15.08 as=16.59 pd=109.8 ps=120.78
XMp3 qp qn cm4 vdd sky130_fd_pr__pfet_01v8 w=104 l=0.15 nf=20 ad=15.08 as=16.59 pd=109.8 ps=120.78
XMp4 qn qp cm4 vdd sky130_fd_pr__pfet_01v8 w=104 l=0.15 nf=20 ad=15.08 as=16.59 pd=109.8 ps=120.78

*** band code inverters (shared by both banks): bb_k biases the bank's floating plates
* minimum inverters: they only drive 200 kOhm bias resistors. Their pfets run from vpl (0.9 V),
* not vdd: an off plate swings ~0.7 V about its bias, and at vdd it reached 2.6-2.7 V against
* the switch's gate at 0 (design note: Device stress in the rail-limited core). Their nfets run
* from vpo, not vss: an on plate swings some 32 mV about its bias, and on 0 V it went 26 mV
* below ground against the switch's gate at vdd, 1.916 V at ff (design note: The main bank's on
* plates below ground at ff).
XIbn0 bb0 b0 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIbp0 bb0 b0 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIbn1 bb1 b1 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIbp1 bb1 b1 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIbn2 bb2 b2 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIbp2 bb2 b2 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIbn3 bb3 b3 vpo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIbp3 bb3 b3 vpl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* vpo, the on plates' bias: vdd/80 from a res_high_po divider (both 0.35 um wide, so the ratio
* holds over the res corner and temperature): 21 / 23 / 24 mV at 1.71 / 1.80 / 1.89 V. It carries
* no DC load (the plates are AC-coupled), so 4.7 uA is enough. At ff the plates' lowest point
* then sits at ground (32 mV of swing), under the switch's gate-to-body 1.89 V; a larger vpo costs
* band 15's quadrature at ss from a balanced start, about 0.1 deg per 10 mV (5.60 deg at vdd/20
* against the row's 5; design note: The main bank's on plates below ground at ff).
XRpt vdd vpo vss sky130_fd_pr__res_high_po_0p35 l=336.21   ; 375 kOhm (ten 33.92 um segments, as drawn and extracted): 4.7 uA from vdd
XRpb vpo vss vss sky130_fd_pr__res_high_po_0p35 l=3.73   ; 4.74 kOhm (two 3.88 um segments): 1/79 of the top, vpo = vdd/80

*** main banks: plate - MIM - [switch] - MIM - plate, bit k = 2^k units of 19.8 fF a side
* (9.9 fF across the tank per unit when on), bottom plates on the switch side. Each bit's MIMs are
* 3 x (3 + 0.435/2^k) um: the extra area makes up the ~0.6 fF a bit of fixed loss (plate resistor,
* wiring) that put the carries up to 1.5 LSB out (design note: The main bank's carries); sizes on
* the kit's 5 nm grid. Off plates at vpl through 200 kOhm (res_high_po_0p35, the layout's device
* name), on at vpo; switch lvt 6 um a unit: ~13 Ohm x unit C keeps the bank's Q > 40 at 4 GHz.
XCi0a ip xi0a sky130_fd_pr__cap_mim_m3_1 w=2.97 l=3.47 m=1
XCi0b in xi0b sky130_fd_pr__cap_mim_m3_1 w=2.97 l=3.47 m=1
XSi0 xi0a b0 xi0b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XRi0a xi0a bb0 vss sky130_fd_pr__res_high_po_0p35 l=200
XRi0b xi0b bb0 vss sky130_fd_pr__res_high_po_0p35 l=200
XCi1a ip xi1a sky130_fd_pr__cap_mim_m3_1 w=3 l=3.22 mult=2 m=2
XCi1b in xi1b sky130_fd_pr__cap_mim_m3_1 w=3 l=3.22 mult=2 m=2
XSi1 xi1a b1 xi1b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XRi1a xi1a bb1 vss sky130_fd_pr__res_high_po_0p35 l=200
XRi1b xi1b bb1 vss sky130_fd_pr__res_high_po_0p35 l=200
XCi2a ip xi2a sky130_fd_pr__cap_mim_m3_1 w=3 l=3.11 mult=4 m=4
XCi2b in xi2b sky130_fd_pr__cap_mim_m3_1 w=3 l=3.11 mult=4 m=4
XSi2 xi2a b2 xi2b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRi2a xi2a bb2 vss sky130_fd_pr__res_high_po_0p35 l=200
XRi2b xi2b bb2 vss sky130_fd_pr__res_high_po_0p35 l=200
XCi3a ip xi3a sky130_fd_pr__cap_mim_m3_1 w=2.9 l=3.16 mult=8 m=8
XCi3b in xi3b sky130_fd_pr__cap_mim_m3_1 w=2.9 l=3.16 mult=8 m=8
XSi3 xi3a b3 xi3b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XRi3a xi3a bb3 vss sky130_fd_pr__res_high_po_0p35 l=200
XRi3b xi3b bb3 vss sky130_fd_pr__res_high_po_0p35 l=200
* Q bank: the same
XCq0a qp xq0a sky130_fd_pr__cap_mim_m3_1 w=2.97 l=3.47 m=1
XCq0b qn xq0b sky130_fd_pr__cap_mim_m3_1 w=2.97 l=3.47 m=1
XSq0 xq0a b0 xq0b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XRq0a xq0a bb0 vss sky130_fd_pr__res_high_po_0p35 l=200
XRq0b xq0b bb0 vss sky130_fd_pr__res_high_po_0p35 l=200
XCq1a qp xq1a sky130_fd_pr__cap_mim_m3_1 w=3 l=3.22 mult=2 m=2
XCq1b qn xq1b sky130_fd_pr__cap_mim_m3_1 w=3 l=3.22 mult=2 m=2
XSq1 xq1a b1 xq1b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XRq1a xq1a bb1 vss sky130_fd_pr__res_high_po_0p35 l=200
XRq1b xq1b bb1 vss sky130_fd_pr__res_high_po_0p35 l=200
XCq2a qp xq2a sky130_fd_pr__cap_mim_m3_1 w=3 l=3.11 mult=4 m=4
XCq2b qn xq2b sky130_fd_pr__cap_mim_m3_1 w=3 l=3.11 mult=4 m=4
XSq2 xq2a b2 xq2b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRq2a xq2a bb2 vss sky130_fd_pr__res_high_po_0p35 l=200
XRq2b xq2b bb2 vss sky130_fd_pr__res_high_po_0p35 l=200
XCq3a qp xq3a sky130_fd_pr__cap_mim_m3_1 w=2.9 l=3.16 mult=8 m=8
XCq3b qn xq3b sky130_fd_pr__cap_mim_m3_1 w=2.9 l=3.16 mult=8 m=8
XSq3 xq3a b3 xq3b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XRq3a xq3a bb3 vss sky130_fd_pr__res_high_po_0p35 l=200
XRq3b xq3b bb3 vss sky130_fd_pr__res_high_po_0p35 l=200

*** differential trim bank, the trim's fine segment: switched MOS capacitors on a tapped node of
* each tank (S1, S5); the coarse segment is sqc_trim_coarse, outside the core, across the same tanks
* Each tank node couples through a MIM (C_s) to its trim node (xtip xtin xtqp xtqn), which holds
* the units' gates and sits at vpl through 200 kOhm. The tap carries r = C_s/(C_s + C_p) ~ 0.6 of
* the tank's swing and passes r^2 ~ 0.35 of a unit's C step. One code moves I/Q 0.126 / 0.188 /
* 0.093 deg at tt / ss / ff (row trim_step_flip; the I/Q coupling 6.9 / 10.8 / 5.2 deg per 1 % of
* tank C, row iq_per_pct_tank_c): 0.018-0.019 % of C_m a code, 63 codes 1.1-1.2 % of C_m, +-0.55-0.6
* % (+-2.9-5.9 deg) about code 32 (sign-off run of 54e8027, the CI rehearsal; the sizes before this
* one and their figures: design note, The fine trim's sizes and figures). The units see at most
* vpl + r x swing, under 1.6 V. Control 0: channel inverted (high C); control vdd: depleted (low C).
* Core I's units take t_k inverted, Q's t_k.
XCsip ip xtip sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4   ; C_s ~60 fF: ~1.4 x the trim node's own ~45 fF (units, plate, resistor)
XCsin in xtin sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4   ; as ip
XCsqp qp xtqp sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4   ; as ip
XCsqn qn xtqn sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4   ; as ip
XRtip xtip vpl vss sky130_fd_pr__res_high_po_0p35 l=200   ; 200 kOhm to vpl: the trim node's DC, tau ~20 ns
XRtin xtin vpl vss sky130_fd_pr__res_high_po_0p35 l=200   ; as ip
XRtqp xtqp vpl vss sky130_fd_pr__res_high_po_0p35 l=200   ; as ip
XRtqn xtqn vpl vss sky130_fd_pr__res_high_po_0p35 l=200   ; as ip
* code inverters for core I: minimum devices (static loads); their outputs and the code inputs
* carry 50 and 200 fF, so the units' coupling leaves no ripple over the inverters' 1.89 V at ff
XItn0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XItp0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XItn1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XItp1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XItn2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XItp2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XItn3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XItp3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XItn4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XItp4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XItn5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XItp5 tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCdt0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF: holds the code line against the units' coupling
XCdb0 tb0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF: the inverter output carries the units' common-mode coupling
XCdt1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF: holds the code line against the units' coupling
XCdb1 tb1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF: the inverter output carries the units' common-mode coupling
XCdt2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF: holds the code line against the units' coupling
XCdb2 tb2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF: the inverter output carries the units' common-mode coupling
XCdt3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF: holds the code line against the units' coupling
XCdb3 tb3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF: the inverter output carries the units' common-mode coupling
XCdt4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF: holds the code line against the units' coupling
XCdb4 tb4 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF: the inverter output carries the units' common-mode coupling
XCdt5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF: holds the code line against the units' coupling
XCdb5 tb5 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF: the inverter output carries the units' common-mode coupling
* units: nfet_01v8 0.42 x 0.15 um (the kit's smallest), bit k = 2^k units on each trim node
XTip0 tb0 xtip tb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XTin0 tb0 xtin tb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XTqp0 t0 xtqp t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XTqn0 t0 xtqn t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XTip1 tb1 xtip tb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2
XTin1 tb1 xtin tb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2
XTqp1 t1 xtqp t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2
XTqn1 t1 xtqn t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2
XTip2 tb2 xtip tb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4
XTin2 tb2 xtin tb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4
XTqp2 t2 xtqp t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4
XTqn2 t2 xtqn t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4
XTip3 tb3 xtip tb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8
XTin3 tb3 xtin tb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8
XTqp3 t3 xtqp t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8
XTqn3 t3 xtqn t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8
XTip4 tb4 xtip tb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16
XTin4 tb4 xtin tb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16
XTqp4 t4 xtqp t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16
XTqn4 t4 xtqn t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16
XTip5 tb5 xtip tb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=32 m=32
XTin5 tb5 xtin tb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=32 m=32
XTqp5 t5 xtqp t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=32 m=32
XTqn5 t5 xtqn t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=32 m=32

.ends sqc_qvco_core
