* sqc_varactor: fine tuning of one main tank, MOS varactor pairs on staggered gate biases.
* Ports: p n (the tank's nodes), vc (control), vdd vss.
* Each varactor is an nfet_01v8_lvt with its gate on the tank through a MIM and its source,
* drain on vc (inversion mode, body at vss): raising vc depletes the channel, lowers C and
* raises the frequency (K_VCO > 0). Four pairs on gate biases 1.0, 0.8, 0.6, 0.4 VDD put their
* C(vc) steps at different vc; the tank swing (~0.8 V peak at the gates) widens each step, so the
* sum has a near constant slope over the charge pump's window (0.28-1.50 V over the corners).
* The end staggers are wide and the middle ones narrow: the swing-widened steps overlap in the
* middle of the window, while each end has one stagger alone (the top one's gate is at VDD, no
* higher). Widths 18/5/5/13 um: local K_VCO within +-20 % over 0.27-1.49 V at band 8, tt.
* Sizes from the osc bench's vc sweeps at band 8 (doc/notes/osc-fine-range.md).
.subckt sqc_varactor p n vc vdd vss
* bias ladder, ~100 kOhm (18 uA) from vdd: taps g1 = 0.8, g2 = 0.6, g3 = 0.4 VDD (lengths as the drops)
XRl1 vdd g1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRl2 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRl3 g2 g3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRl4 g3 vss vss sky130_fd_pr__res_high_po w=0.35 l=40
* stagger 0 (gate at VDD: C falls at the top of the window)
XCc0p p v0p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; ~210 fF coupling, >= 2.7x the widest varactor's C
XCc0n n v0n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as p
XRb0p v0p vdd vss sky130_fd_pr__res_high_po w=0.35 l=200   ; 200 kOhm: eight of them < 1.5 % of the tank's Q
XRb0n v0n vdd vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as p
XV0p vc v0p vc vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5   ; widest: alone at the top of the window
XV0n vc v0n vc vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5   ; as p
* stagger 1 (0.8 VDD)
XCc1p p v1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc1n n v1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb1p v1p g1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb1n v1n g1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV1p vc v1p vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; middle: its step overlaps both neighbours'
XV1n vc v1n vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as p
* stagger 2 (0.6 VDD)
XCc2p p v2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc2n n v2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb2p v2p g2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb2n v2n g2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV2p vc v2p vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; middle: as stagger 1
XV2n vc v2n vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as p
* stagger 3 (0.4 VDD: C falls at the bottom of the window)
XCc3p p v3p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc3n n v3n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb3p v3p g3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb3n v3n g3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV3p vc v3p vc vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5   ; wide: alone at the bottom of the window
XV3n vc v3n vc vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5   ; as p
Cw_p p vss 4f   ; estimated wire: 40 um of met4 from the tank bus to the varactors
Cw_n n vss 4f   ; estimated wire: as p
.ends sqc_varactor
