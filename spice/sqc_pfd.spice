* sqc_pfd: TSPC phase-frequency detector of the sanquadclock PLL.
*
* Each half is a dynamic edge catcher (one TSPC flip-flop with D = 1):
*   stage 1: x is precharged high while its clock is low and rst is low,
*            discharged by rst;
*   stage 2: y is pulled low on the clock's rising edge while x is high (the
*            edge is caught), pulled high when rst has discharged x;
*   w = not y is the static "up" (or "dn") state, kept light (it starts the
*            reset); v = not w drives upb through a transmission gate and up
*            through an inverter, so the pair switch within a few ps of each other.
* Reset: rst = up AND dn through a NAND and an inverter, so both
* outputs are high together for the reset pulse (100-200 ps): no dead zone.
.subckt sqc_pfd ref fb up upb dn dnb vdd vss

* --- ref half -> up -------------------------------------------------------
XPa1 ra1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; precharge of x, minimum: 4 ns to do it
XPa2 xa rst ra1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; blocks the precharge during reset
XNa1 xa rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; reset discharges x
XPa3 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; y high after reset (ends the pulse)
XNa2 ya xa ra2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; edge catch, series pair:
XNa3 ra2 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; with the clock edge
XPa4 wa ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; w = not y, light: the NAND and one buffer
XNa4 wa ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; w = not y
XPa7 va wa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; v = y again, strong: drives the TG into ~25 fF
XNa7 va wa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; v = not w
XPa5 upb vss va vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; transmission gate: delay of one inverter, ~25 fF of pump switch gates
XNa5 upb vdd va vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; transmission gate
XPa6 up va vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; up = not v, ~25 fF of pump switch gates
XNa6 up va vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; up = not v

* --- fb half -> dn --------------------------------------------------------
XPb1 rb1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; as the ref half
XPb2 xb rst rb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; as the ref half
XNb1 xb rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ; as the ref half
XPb3 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; as the ref half
XNb2 yb xb rb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; as the ref half
XNb3 rb2 fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; as the ref half
XPb4 wb yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; as the ref half
XNb4 wb yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; as the ref half
XPb7 vb wb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; as the ref half
XNb7 vb wb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; as the ref half
XPb5 dnb vss vb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; as the ref half
XNb5 dnb vdd vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; as the ref half
XPb6 dn vb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; as the ref half
XNb6 dn vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; as the ref half

* --- reset: NAND(w_a, w_b) and an inverter; the loop is the delay --------------------------------
XPr1 rn wa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; NAND
XPr2 rn wb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; NAND
XNr1 rn wa rr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; NAND, series pair doubled
XNr2 rr1 wb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; NAND, series pair doubled
XPr3 rst rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; rst = not rn: drives both x discharges
XNr3 rst rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; rst = not rn

* --- estimated wires -------------------------------------------------------
Cw_up up vss 3f ; estimated wire: 20 um of met1 to the pump
Cw_upb upb vss 3f ; estimated wire: 20 um of met1 to the pump
Cw_dn dn vss 3f ; estimated wire: 20 um of met1 to the pump
Cw_dnb dnb vss 3f ; estimated wire: 20 um of met1 to the pump
Cw_rst rst vss 2f ; estimated wire: 15 um of met1 across the cell
.ends sqc_pfd
