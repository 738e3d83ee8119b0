* sqc_tail_bank: 4-bit switched MIM bank on a tail tank (cm1-cm2 or cm3-cm4).
* Ports: a b (the two tail nodes), tb3..tb0 (tail code, CMOS levels), vss.
* Single-ended halves: each tail node has its own MIM to a grounded switch, so the bank adds
* differential capacitance (C_side/2 across the tank) and the same share of common-mode
* capacitance (the n tail's CM resonance, which keeps the cores in quadrature, moves with it).
* Bit k = 2^k units; a unit is 14 fF a side. Sized with the map by benches/ledger.py (tt): with
* the switches' off capacitance each code adds ~4.9 fF across the tail at 8 GHz, the main bank's
* step (C_m/2 a code, 4.2 fF) times L_m/(2 L_t), so that one identity map keeps
* L_t C_t = L_m C_m / 4 (tail tanks at twice the main tanks' bare resonance) at every code.
* Switch nfet_01v8 4.2 um a unit (~190 Ohm x 14 fF: Q ~7 a branch at 8 GHz): small, since its off
* capacitance adds to the tail node, which the tail-drive criterion wants small.
* Regular Vt (not lvt): off with Vgs = 0 while its plate swings with the ~0.3 V tail.
* The plates go to vss through 200 kOhm (res_high_po 0.35 x 200) to hold their DC when off.
.subckt sqc_tail_bank a b tb3 tb2 tb1 tb0 vss
* bit 0: 1 unit(s) a side
XC0a a x0a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=1   ; unit MIM 2.47 x 2.47 um = 14 fF
XS0a x0a tb0 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.22 pd=5.01 ps=10   ; 4.2 um a unit, grounded switch
XR0a x0a vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
XC0b b x0b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=1   ; unit MIM 2.47 x 2.47 um = 14 fF
XS0b x0b tb0 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.22 pd=5.01 ps=10   ; 4.2 um a unit, grounded switch
XR0b x0b vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
* bit 1: 2 unit(s) a side
XC1a a x1a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=2   ; unit MIM 2.47 x 2.47 um = 14 fF
XS1a x1a tb1 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=1.22 as=1.83 pd=10 ps=15   ; 4.2 um a unit, grounded switch
XR1a x1a vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
XC1b b x1b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=2   ; unit MIM 2.47 x 2.47 um = 14 fF
XS1b x1b tb1 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=1.22 as=1.83 pd=10 ps=15   ; 4.2 um a unit, grounded switch
XR1b x1b vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
* bit 2: 4 unit(s) a side
XC2a a x2a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=4   ; unit MIM 2.47 x 2.47 um = 14 fF
XS2a x2a tb2 vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=8 ad=2.44 as=3.04 pd=20 ps=25.1   ; 4.2 um a unit, grounded switch
XR2a x2a vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
XC2b b x2b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=4   ; unit MIM 2.47 x 2.47 um = 14 fF
XS2b x2b tb2 vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=8 ad=2.44 as=3.04 pd=20 ps=25.1   ; 4.2 um a unit, grounded switch
XR2b x2b vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
* bit 3: 8 unit(s) a side
XC3a a x3a sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=8   ; unit MIM 2.47 x 2.47 um = 14 fF
XS3a x3a tb3 vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 nf=16 ad=4.87 as=5.48 pd=40.1 ps=45.1   ; 4.2 um a unit, grounded switch
XR3a x3a vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
XC3b b x3b sky130_fd_pr__cap_mim_m3_1 w=2.47 l=2.47 m=8   ; unit MIM 2.47 x 2.47 um = 14 fF
XS3b x3b tb3 vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 nf=16 ad=4.87 as=5.48 pd=40.1 ps=45.1   ; 4.2 um a unit, grounded switch
XR3b x3b vss vss sky130_fd_pr__res_high_po w=0.35 l=200   ; DC path of the floating plate
Cw_a a vss 4f   ; estimated wire: 40 um of met3 from the tail node to the bank
Cw_b b vss 4f   ; estimated wire: 40 um of met3 from the tail node to the bank
.ends sqc_tail_bank
