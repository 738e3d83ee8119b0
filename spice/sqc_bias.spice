* sqc_bias: beta-multiplier bias of sanquadclock, with start-up.
*
* The core's two branches are the project's unit devices themselves:
*   M1 nfet_01v8 w=4 l=0.5, diode: its gate is vbn, 50 uA
*   M3 pfet_01v8 w=8 l=0.5, diode: its gate is vbp, 50 uA from vdd
* so a CML tail of N x 50 uA is that nfet with m=N and its gate on vbn, and a
* PMOS source likewise on vbp.  M2 = 4 x M1 with Rs in its source:
*   I = 2 / (un Cox (W/L) Rs^2) * (1 - 1/sqrt(4))^2.
* un falls with temperature (I up) more than res_high_po rises (I down,
* squared): the current rises ~1.6x from -40 to 125 C, and 1/Rs^2 moves it
* ~1.6x between the res corners. The specification's corners pair the hot end
* with res high (ss) and the cold end with res low (ff), which cancel: 49.7-51.1
* uA at tt, ss, ff; at the crossings 32-82 uA (bias bench; design note: The
* oscillator at the crossings of the specification's ranges).
* Start-up: Ms1 (a weak always-on PMOS) lifts s; Ms2 then pushes current from
* vdd into vbn until Ms3 (gate vbn) holds s low once the core runs (design
* note: Bias start-up stalled at ss, -40 C).
.subckt sqc_bias vbn vbp vdd vss
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; the unit nfet, diode: vbn
XM2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4 ; K = 4: (1 - 1/sqrt K)^2 = 1/4
XRs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=7.15 ; sets 50 uA at tt: dVgs ~ 0.09 V
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ; the unit pfet, diode: vbp
XM4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ; mirror 1:1 into M1
* start-up
XMs1 s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ; always on, ~2 uA: weak against Ms3
XMs2 vdd s vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; injects from vdd into vbn while s is high (not from vbp: no diode stack)
XMs3 s vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ; holds s low once vbn is up
* decoupling and estimated loads
XCd vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF: holds vbn against tail kickback (tau ~ 10 ns)
Cw_vbn vbn vss 3p ; estimated load: 200 unit tail gates (~14 fF each) and 1 mm of met2
Cw_vbp vbp vss 1p ; estimated load: 40 unit pfet gates (~25 fF each) and 0.5 mm of met2
.ends sqc_bias
