* ==========================================================================
* sqc_tail_bank: differential 4-bit MIM bank across a tail tank
* ==========================================================================
* Ports: a b (the two tail nodes), tb3..tb0 (tail code, CMOS levels), vpb (the plates' bias), vss.
* Each unit is a - MIM - [switch] - MIM - b, as in the main banks: the bank adds differential
* capacitance (C_mim/2 a unit when on) and, whatever the code, the same common-mode load (the
* MIMs in series with their plates' junctions), so the tail tanks' common-mode impedance at
* 2 f_o does not move with the band (design note: In-phase mode in the current-limited core).
* Bit k = 2^k units; a unit is 14 fF a side. Sized with the map by benches/ledger.py: each code
* adds ~5 fF across the tail at 8 GHz, the main bank's step times L_m/(2 L_t), so that one map
* keeps L_t C_t = L_m C_m / 4 at every code.
* Switch nfet_01v8 4.2 um a unit (~190 Ohm in series with 7 fF: Q ~15 at 8 GHz): small, since its
* off capacitance adds to the tail node, which the tail-drive criterion wants small.
* Regular Vt (not lvt): off with Vgs = 0 while its plates swing with the tail.
* The plates sit at vpb (~0.5 V, sqc_vref's vg3) through 200 kOhm (res_high_po 0.35 x 200): at vss
* they swung below ground with the tail, forward-biasing the switch's junctions, and the switch's
* gate at vdd saw 1.954 V (design review S1).
.subckt sqc_tail_bank a b tb3 tb2 tb1 tb0 vpb vss

* bit 0: 1 unit(s)
XC0a a x0a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=1   ; unit MIM 2.47 x 2.47 um = 14 fF
XC0b b x0b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=1   ; the b side's MIM
XS0 x0a tb0 x0b vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98   ; 4.2 um a unit, odd fingers: equal junctions on both plates
XR0a x0a vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the a plate
XR0b x0b vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the b plate
* bit 1: 2 unit(s)
XC1a a x1a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 mult=2 m=2   ; unit MIM 2.47 x 2.47 um = 14 fF
XC1b b x1b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 mult=2 m=2   ; the b side's MIM
XS1 x1a tb1 x1b vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=3 ad=1.62 as=1.62 pd=12.4 ps=12.4   ; 4.2 um a unit, odd fingers: equal junctions on both plates
XR1a x1a vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the a plate
XR1b x1b vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the b plate
* bit 2: 4 unit(s)
XC2a a x2a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 mult=4 m=4   ; unit MIM 2.47 x 2.47 um = 14 fF
XC2b b x2b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 mult=4 m=4   ; the b side's MIM
XS2 x2a tb2 x2b vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=5 ad=2.92 as=2.92 pd=21.9 ps=21.9   ; 4.2 um a unit, odd fingers: equal junctions on both plates
XR2a x2a vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the a plate
XR2b x2b vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the b plate
* bit 3: 8 unit(s)
XC3a a x3a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 mult=8 m=8   ; unit MIM 2.47 x 2.47 um = 14 fF
XC3b b x3b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 mult=8 m=8   ; the b side's MIM
XS3 x3a tb3 x3b vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 nf=9 ad=5.41 as=5.41 pd=40.2 ps=40.2   ; 4.2 um a unit, odd fingers: equal junctions on both plates
XR3a x3a vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the a plate
XR3b x3b vpb vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the b plate
.ends sqc_tail_bank
