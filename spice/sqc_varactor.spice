* ==========================================================================
* sqc_varactor: fine tuning of one main tank, staggered MOS varactors
* ==========================================================================
* Ports: p n (the tank's nodes), vc (control), vg0..vg3 (gate biases from sqc_vref), vss.
* Each varactor is an nfet with its gate on the tank through a MIM and its source, drain on vc
* (inversion mode, body at vss): raising vc depletes the channel, lowers C and raises the
* frequency (K_VCO > 0). A varactor's C(vc) step sits near vc = vg - Vth, widened by the gate's
* swing (~0.5 V peak). Five staggers spread the steps over the whole pump window (0.26-1.54 V
* over the corners) so that the local K_VCO stays within +-25 % of its middle (design note:
* Loop bandwidth over the window with the merged varactor):
* - the window's lower half: two nfet_01v8_lvt (Vth ~0.45 V), gates on vg1 and vg3;
* - its upper half: three native nfet_03v3_nvt (Vth near zero, step near vc = vg + 0.2 V),
*   gates on vg2, vg1 and vg0. A 1.8 V device on vg0 (1.2 V at tt, 1.4 V at ss) would see
*   gate to body above 1.95 V with the swing on it (2.0 V at ss); the native is a 3.3 V device
*   (the osc bench holds it to its own rating: stress_hv_v).
* The natives' C ratio is ~2.8 against ~3.7 for the lvt (thicker oxide): they add more fixed C
* for their slope, and the bands sit ~4 % lower than with the all-lvt set.
* Sizes from vc sweeps of band 8 at tt, ss and ff (the osc bench's tuning runs).
.subckt sqc_varactor p n vc vg0 vg1 vg2 vg3 vss
* stagger 0: lvt on vg1 (0.84 V at tt): its step in the window's lower third
XCc0p p v0p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; ~210 fF coupling, ~3x the varactor's largest C
XCc0n n v0n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as p
XRb0p v0p vg1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; 200 kOhm: ten of them < 2 % of the tank's Q
XRb0n v0n vg1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as p
XV0p vc v0p vc vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5   ; widest lvt: most of the slope at the window's bottom
XV0n vc v0n vc vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5   ; as p
* stagger 1: lvt on vg3 (0.50 V): its step below the window, its tail lifts the bottom segment
XCc1p p v1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc1n n v1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb1p v1p vg3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb1n v1n vg3 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV1p vc v1p vc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5   ; 8 um: 13 um put the bottom segment 15 % above the middle
XV1n vc v1n vc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5   ; as p
* stagger 2: native on vg2 (0.67 V): step near the window's middle
XCc2p p v2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc2n n v2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb2p v2p vg2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb2n v2n vg2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV2p vc v2p vc vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 mult=2 m=2   ; 12 um (the kit bins w at 4 um, l 0.5 um): fills the dip between the lvt and the upper natives
XV2n vc v2n vc vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 mult=2 m=2   ; as p
* stagger 3: native on vg1 (0.84 V): step in the window's upper third
XCc3p p v3p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XCc3n n v3n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stagger 0
XRb3p v3p vg1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XRb3n v3n vg1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0
XV3p vc v3p vc vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 mult=4 m=4   ; 20 um
XV3n vc v3n vc vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 mult=4 m=4   ; as p
* stagger 4: native on vg0 (1.21 V at tt, 1.05 ff, 1.41 ss): step at the window's top
XCc4p p v4p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; ~210 fF, ~2.5x this varactor's largest C (~85 fF)
XCc4n n v4n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as p
XRb4p v4p vg0 vg0 sky130_fd_pr__res_high_po w=0.35 l=200   ; as stagger 0, over an nwell on vg0: its end swings ~0.6 V about 1.41 V at ss, 2.0 V to a vss body
XRb4n v4n vg0 vg0 sky130_fd_pr__res_high_po w=0.35 l=200   ; as p
XV4p vc v4p vc vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 mult=12 m=12   ; 48 um, widest: alone at the top (36 um left ff's top segment at 0.55x the window's largest)
XV4n vc v4n vc vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 mult=12 m=12   ; as p
Cw_p p vss 4f   ; estimated wire: 40 um of met4 from the tank bus to the varactors
Cw_n n vss 4f   ; estimated wire: as p
.ends sqc_varactor
