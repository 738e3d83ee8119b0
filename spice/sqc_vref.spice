* ==========================================================================
* sqc_vref: bias taps for varactors and bank plates, from the bandgap
* ==========================================================================
* Ports: vbn (the bias cell's unit nfet gate), vg0..vg3 (varactor gate biases), vdd vss.
* Two unit nfets in series on vbn sink about half the unit current (0.46 I at tt) from an lvt pfet
* diode; its mirror pushes that current down a res_high_po ladder to vss. The unit current is
* vbg / Rr (sqc_bias: Rr a replica of w=0.69 res_high_po), and the ladder is of the same width and
* sheet, so each tap is vbg times a resistor ratio (and the stack's ratio): it moves neither with
* the res corner nor with temperature (with the first cut's beta multiplier the taps moved as 1/R
* and drifted the tank ~0.4 MHz/C at ss). Taps at tt: vg0 1.21, vg1 0.84, vg2 0.67, vg3 0.50 V.
* The stack (not one unit) because one unit's drain at sd moved its current against the diode's by
* 4 % between tt and ss, -40 C (l=0.5 output conductance, sd following vdd); the lvt diode puts sd
* near vbn. vg1 also biases the main banks' off plates. vg0 drives only the native 3.3 V varactors
* (sqc_varactor), which put their C step near vc = vg + 0.2 V, at the pump window's top; the 1.8 V
* varactors sit on vg1 and vg3, whose gates with ~0.75 V of swing stay within 1.95 V (design note:
* Device stress in the rail-limited core).
* Measured (`SQC_CORNER=<c> python3 benches/vref.py`, commit 60bc986; doc/crossings.md): every tap
* 0.982-1.013 of tt over tt, ss, ff and the four crossings; within 13.5 mV at 1.71 V; <= 0.104 mW.
.subckt sqc_vref vbn vg0 vg1 vg2 vg3 vdd vss
XMn sd vbn nm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; two unit nfets in series on vbn: about half the unit current, with the output conductance of one twice as long
XMn2 nm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; the second unit of the stack
XMd sd sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ; pfet diode: lvt and wide, so sd sits near vbn (the stack's drain as the unit diode's); long for output resistance
XMo vg0 sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ; mirror 1:1 into the ladder, saturated with 0.5 V under vg0 at vdd = 1.71 V; l=4 halves the error from its drain at vg0 against the diode's
XR01 vg0 vg1 vss sky130_fd_pr__res_high_po w=0.69 l=33.08 ; ~16.1 kOhm: 0.37 V, vg0 at the natives' top step
XR12 vg1 vg2 vss sky130_fd_pr__res_high_po w=0.69 l=14.59 ; ~7.4 kOhm: 0.17 V
XR23 vg2 vg3 vss sky130_fd_pr__res_high_po w=0.69 l=14.59 ; ~7.4 kOhm: 0.17 V
XR3g vg3 vss vss sky130_fd_pr__res_high_po w=0.69 l=45.09 ; ~21.8 kOhm: 0.50 V
XCd0 vg0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF: with the ladder's 7-22 kOhm, filters its noise above ~15-40 MHz
XCd1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
XCd2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
XCd3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; as vg0
.ends sqc_vref
