* sqc_div8_tspc: three TSPC divide-by-2 stages, 1 GHz -> 500 MHz -> 250 MHz (d16) -> 125 MHz (fb).
* Each stage is a 9-transistor TSPC flip-flop (positive edge, inverting: qb = not d) with
* its own output fed back as d, so it toggles on every rising clock edge; no state is
* illegal, so no reset is needed.  An inverter after each stage gives the next stage a
* static clock (the flip-flop's output node is dynamic while its clock is low):
* fb = qb3 through two inverters, and qb3 toggles on the rising edge of d16 = not qb2,
* which toggles on the rising edge of c2 = not qb1, which toggles on the rising edge of ck.
* Stage k:  P1 (g qb) P2 (g clk) in series pull up node n1, N1 (g qb) pulls it down:
*           n1 = not qb while clk is low;  n2 precharged high while clk is low, pulled
*           low through N2 (g n1) and N3 (g clk) when clk rises;  qb = not n2 while clk is high.
.subckt sqc_div8_tspc ck d16 fb vdd vss
* --- stage 1: ck (1 GHz) -> qb1 (500 MHz); minimum nfets, pfets 2x for the series pull-up
XP11 p1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; series pull-up pair, 2x to match a 0.42 nfet
XP12 n11 ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; series pull-up pair
XN11 n11 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; minimum: 1 ns at 1 GHz is ample
XP13 n21 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; precharge of n21 in 0.5 ns
XN12 n21 n11 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; evaluate stack, minimum
XN13 m1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; evaluate stack, minimum
XP14 qb1 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; output pull-up, drives ~4 fF
XN14 qb1 ck m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; output pull-down stack, minimum
XN15 m2 n21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; output pull-down stack, minimum
XP15 c2 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; buffer to stage 2's clock, minimum ratio 2
XN16 c2 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; buffer to stage 2's clock
* --- stage 2: c2 (500 MHz) -> qb2 (250 MHz); minimum sizes (half rate)
XP21 p2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XP22 n12 c2 p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XN21 n12 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XP23 n22 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XN22 n22 n12 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XN23 m3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XP24 qb2 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XN24 qb2 c2 m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XN25 m4 n22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
* output buffer: d16 and stage 3's clock; 2.5x minimum drives ~10 fF wire + the counter's
* input + stage 3's clock gates (~30 fF in all): 10-90 % rise 142 ps at tt, 179 ps at ss
* (divider bench), ample at 250 MHz; larger would load the dynamic qb2 more
XP25 d16 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; d16 driver, ~30 fF load
XN26 d16 qb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; d16 driver
* --- stage 3: d16 (250 MHz) -> qb3 (125 MHz), the clock of stage 3 being d16; minimum sizes
XP31 p3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XP32 n13 d16 p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XN31 n13 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XP33 n23 d16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XN32 n23 n13 m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XN33 m5 d16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XP34 qb3 n23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; as stage 1
XN34 qb3 d16 m6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
XN35 m6 n23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; as stage 1
* output buffer: fb to the PFD, two inverters (a fast edge for the PFD: its timing noise
* scales with the edge time); a one-inverter w=2/1 buffer gave a 122 ps 10-90 % rise into
* 15 fF (divider bench, tt); these two give 69 ps at tt, 90 ps at ss
XP35 qf qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; first buffer, small: light load on the dynamic qb3
XN36 qf qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; first buffer
XP36 fb qf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; fb driver, fan-out ~4 from qf, 15-25 fF load
XN37 fb qf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; fb driver
* --- estimated wire loads
Cw_c2 c2 vss 2f ; estimated wire: 15 um of met1, buffer to stage 2
Cw_q1 qb1 vss 1f ; estimated wire: 8 um of met1, feedback and buffer
Cw_q2 qb2 vss 1f ; estimated wire: 8 um of met1, feedback and buffer
Cw_q3 qb3 vss 1f ; estimated wire: 8 um of met1, feedback and buffer
Cw_d16 d16 vss 2f ; estimated wire inside the cell: 15 um of met1 to stage 3 (the route to the counter is the parent's)
Cw_qf qf vss 1f ; estimated wire: 5 um of met1 between the two fb inverters
Cw_fb fb vss 1f ; estimated wire inside the cell: 5 um of met1 to the cell edge
.ends sqc_div8_tspc
