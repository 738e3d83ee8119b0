* sqc_cml2cmos: CML to CMOS at 1 GHz.  Each CML side is AC-coupled into an inverter
* biased at its own switching threshold by a feedback resistor; the ip side's inverter
* is followed by an inverter of the same P/N ratio and length (the same threshold), so
* the CMOS output keeps the CML signal's 50 % duty whatever the input common mode and
* the corner.  The in side carries an identical self-biased inverter as a matched load,
* so the two outputs of the driving divide-by-2 see equal loads.  o is in phase with ip.
* vbn is not used (the port list is the block's fixed one; the cell draws no bias current).
.subckt sqc_cml2cmos ip in o vbn vdd vss
* --- ip side: coupling, self-biased inverter (a -> y), output inverter (y -> o)
* 52 fF (5x5 um MIM) against ~6 kohm seen at node a (Rf over the inverter gain): corner
* ~0.5 GHz, passes the 1 GHz fundamental at ~0.9; the bias point settles with Rf*C ~3 ns
* (7x7 um settled in ~6 ns and left the fb period drifting in a 44 ns bench run)
XC1 ip a sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; coupling, bottom plate on the inverter side
* Rf ~60 kohm (w=0.35 l=58): holds a at the threshold; large against the ~4 kohm CML load
XR1 y a vss sky130_fd_pr__res_high_po w=0.35 l=58 ; self-bias feedback, ~60 kohm
* minimum length for speed: at l=0.3 this stage stopped reaching the rails at 1.5 GHz
* (divider limited to 5.5 GHz input at tt, design note); the cell draws 0.09 mW at tt
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; self-biased inverter, pull-down
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ; self-biased inverter, pull-up (P/N 2.4: threshold ~vdd/2)
* same P/N ratio and length as XM1/XM2 (same threshold, so no duty shift), 2x wide to
* drive the first TSPC stage's four clock gates and its wire (~10 fF) with ~50 ps edges
XM3 o y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; output inverter, pull-down
XM4 o y vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ; output inverter, pull-up
* --- in side: identical coupling and self-biased inverter, a matched load only
XC2 in b sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; coupling, matched to XC1
XR2 z b vss sky130_fd_pr__res_high_po w=0.35 l=58 ; self-bias feedback, matched to XR1
XM5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; matched to XM1
XM6 z b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ; matched to XM2
* --- estimated wire and plate parasitics
Cp_a a vss 2f ; estimated MIM bottom-plate parasitic (25 um2 of met3) and 5 um of met1
Cp_b b vss 2f ; as Cp_a
Cw_y y vss 2f ; estimated wire: 10 um of met1, y to the output inverter
Cw_z z vss 4f ; estimated: wire and a load like the output inverter's gates, matching y
Cw_o o vss 4f ; estimated wire: 30 um of met1 to the first TSPC stage
.ends sqc_cml2cmos
