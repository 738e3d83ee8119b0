* sqc_varactor: fine tuning of one main tank, MOS varactor pairs on staggered gate biases.
* Ports: p n (the tank's nodes), vc (control), vdd vss.
* Each varactor is an nfet_01v8_lvt with its gate on the tank through a MIM and its source,
* drain on vc (inversion mode, body at vss): raising vc depletes the channel, lowers C and
* raises the frequency (K_VCO > 0). Three pairs on gate biases 0.55, 0.70, 0.85 VDD put their
* C(vc) steps at different vc, so their sum, further smoothed by the tank swing, has a near
* constant slope over the charge pump's window (~0.5-1.2 V): the local K_VCO within +-25 %.
.subckt sqc_varactor p n vc vdd vss
* bias ladder, 100 kOhm (18 uA): taps g1 = 0.85, g2 = 0.70, g3 = 0.55 VDD
XRl1 vdd g1 vss sky130_fd_pr__res_high_po w=0.35 l=15
XRl2 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=15
XRl3 g2 g3 vss sky130_fd_pr__res_high_po w=0.35 l=15
XRl4 g3 vss vss sky130_fd_pr__res_high_po w=0.35 l=55
* stagger 1 (gate bias 0.85 VDD: C falls at the top of the window)
XCc1p p v1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 102 fF coupling, 5x the varactor's C
XCc1n n v1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; as p
XRb1p v1p g1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; 200 kOhm: < 0.3 % of the tank's Q
XRb1n v1n g1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as p
XV1p vc v1p vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; 22 fF of gate oxide
XV1n vc v1n vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as p
* stagger 2 (0.70 VDD: mid window)
XCc2p p v2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; as stagger 1
XCc2n n v2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; as stagger 1
XRb2p v2p g2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 1
XRb2n v2n g2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 1
XV2p vc v2p vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as stagger 1
XV2n vc v2n vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as stagger 1
* stagger 3 (0.55 VDD: C falls at the bottom of the window)
XCc3p p v3p sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; as stagger 1
XCc3n n v3n sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; as stagger 1
XRb3p v3p g3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 1
XRb3n v3n g3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 1
XV3p vc v3p vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as stagger 1
XV3n vc v3n vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as stagger 1
Cw_p p vss 3f   ; estimated wire: 30 um of met4 from the tank bus to the varactors
Cw_n n vss 3f   ; estimated wire: as p
.ends sqc_varactor
