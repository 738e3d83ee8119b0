* ==========================================================================
* sqc_vref: supply-independent bias taps for varactors and bank plates
* ==========================================================================
* Ports: vbn (the bias cell's unit nfet gate), vg0..vg3 (varactor gate biases), vdd vss.
* The unit nfet on vbn sinks the bias current (50 uA, the project's unit) from a pfet diode;
* its mirror pushes the same current down a res_high_po ladder to vss, so each tap is
* I_bias x R: it does not follow vdd (design review L3), and it tracks the bias cell's own
* res_high_po (I ~ 1/R^2, V ~ 1/R). Taps: vg0 1.40, vg1 1.15, vg2 0.90, vg3 0.65 V at tt; vg2
* also biases the main banks' off plates (0.9 V: plate +- swing stays within 0.2..1.6 V).
* Highest tap 1.40 V: a varactor gate swings ~0.5 V about it (the coupling divides the tank's
* 0.7 V), so gate to body stays below 1.95 V (design note: Device stress in the rail-limited core).
.subckt sqc_vref vbn vg0 vg1 vg2 vg3 vdd vss
XMn sd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5   ; the unit nfet: 50 uA from vbn
XMd sd sd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2   ; pfet diode; l = 2 um for output resistance
XMo vg0 sd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2   ; mirror 1:1 into the ladder; l = 2 um: ~1 MOhm, so a tap moves < 3 % of vdd's step
XR01 vg0 vg1 vss sky130_fd_pr__res_high_po w=0.35 l=4.6   ; 5 kOhm: 0.25 V at 50 uA
XR12 vg1 vg2 vss sky130_fd_pr__res_high_po w=0.35 l=4.6   ; 5 kOhm: 0.25 V
XR23 vg2 vg3 vss sky130_fd_pr__res_high_po w=0.35 l=4.6   ; 5 kOhm: 0.25 V
XR3g vg3 vss vss sky130_fd_pr__res_high_po w=0.35 l=12   ; 13 kOhm: 0.65 V
XCd0 vg0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF: with the 5 kOhm taps, filters the ladder's noise above ~60 MHz
XCd1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
XCd2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
XCd3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
.ends sqc_vref
