* ==========================================================================
* sqc_vref: supply-independent bias taps for varactors and bank plates
* ==========================================================================
* Ports: vbn (the bias cell's unit nfet gate), vg0..vg3 (varactor gate biases), vdd vss.
* The unit nfet on vbn sinks the bias current (50 uA, the project's unit) from a pfet diode;
* its mirror pushes the same current down a res_high_po ladder to vss, so each tap is
* I_bias x R: not a fraction of vdd (design review L3), and it tracks the bias cell's own
* res_high_po (I ~ 1/R^2, V ~ 1/R). Taps at tt: vg0 1.21, vg1 0.84, vg2 0.67, vg3 0.50 V (ff
* 1.05-0.43, ss 1.41-0.59); vg1 also biases the main banks' off plates. vg0 drives only the
* native 3.3 V varactors (sqc_varactor), which put their C step near vc = vg + 0.2 V, at the
* pump window's top; the 1.8 V varactors sit on vg1 and vg3, whose gates with ~0.75 V of swing
* stay within 1.95 V (design note: Device stress in the rail-limited core).
.subckt sqc_vref vbn vg0 vg1 vg2 vg3 vdd vss
XMn sd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5   ; the unit nfet: 50 uA from vbn
XMd sd sd vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2   ; pfet diode: wide for ~0.15 V of saturation voltage, long for output resistance
XMo vg0 sd vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2   ; mirror 1:1 into the ladder, saturated down to vdd = vg0 + ~0.3 V
XR01 vg0 vg1 vss sky130_fd_pr__res_high_po w=0.35 l=6.8   ; ~7.4 kOhm: 0.37 V at 50 uA, vg0 at the natives' top step (3 kOhm put it 0.2 V too low for ff's window top)
XR12 vg1 vg2 vss sky130_fd_pr__res_high_po w=0.35 l=2.6   ; 3 kOhm: 0.15 V
XR23 vg2 vg3 vss sky130_fd_pr__res_high_po w=0.35 l=2.6   ; 3 kOhm: 0.15 V
XR3g vg3 vss vss sky130_fd_pr__res_high_po w=0.35 l=9.6   ; 11 kOhm: 0.55 V
XCd0 vg0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF: with the ladder's ~3 kOhm, filters its noise above ~100 MHz
XCd1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
XCd2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
XCd3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
.ends sqc_vref
