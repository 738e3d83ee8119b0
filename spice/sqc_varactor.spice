* ==========================================================================
* sqc_varactor: fine tuning of one main tank, staggered MOS varactors
* ==========================================================================
* Ports: p n (the tank's nodes), vc (control), vg0..vg3 (gate biases from sqc_vref), vss.
* Each varactor is an nfet_01v8_lvt with its gate on the tank through a MIM and its source,
* drain on vc (inversion mode, body at vss): raising vc depletes the channel, lowers C and
* raises the frequency (K_VCO > 0). Four pairs on gate biases 1.05, 0.90, 0.75, 0.60 V (from a
* bias current in res_high_po, not a fraction of vdd: design review L3) put their C(vc) steps at
* different vc; the gate's swing (~0.5 V peak) widens each step, so the sum has a near
* constant slope over the pump's window. The top bias is 1.05 V, not vdd: with the swing on
* it, gate to body stays below 1.95 V (design note: Device stress in the rail-limited core).
* Sizes from the osc bench's vc sweeps at band 8 (design note: Varactors too weak for the band steps).
.subckt sqc_varactor p n vc vg0 vg1 vg2 vg3 vss
* stagger 0 (gate at vg0 = 1.05 V: C falls at the top of the window)
XCc0p p v0p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; ~210 fF coupling, >= 2.7x the widest varactor's C
XCc0n n v0n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as p
XRb0p v0p vg0 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; 200 kOhm: eight of them < 1.5 % of the tank's Q
XRb0n v0n vg0 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as p
XV0p vc v0p vc vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5   ; widest: alone at the top of the window
XV0n vc v0n vc vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5   ; as p
* stagger 1 (vg1 = 0.90 V)
XCc1p p v1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc1n n v1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb1p v1p vg1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb1n v1n vg1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV1p vc v1p vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; middle: its step overlaps both neighbours'
XV1n vc v1n vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as p
* stagger 2 (vg2 = 0.75 V)
XCc2p p v2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc2n n v2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb2p v2p vg2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb2n v2n vg2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV2p vc v2p vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; middle: as stagger 1
XV2n vc v2n vc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5   ; as p
* stagger 3 (vg3 = 0.60 V: C falls at the bottom of the window)
XCc3p p v3p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc3n n v3n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb3p v3p vg3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb3n v3n vg3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV3p vc v3p vc vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5   ; wide: alone at the bottom of the window
XV3n vc v3n vc vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5   ; as p
Cw_p p vss 4f   ; estimated wire: 40 um of met4 from the tank bus to the varactors
Cw_n n vss 4f   ; estimated wire: as p
.ends sqc_varactor
