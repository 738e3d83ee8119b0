* ==========================================================================
* sqc_buf: two-stage CML clock buffer with polarity select
* ==========================================================================
* Two-stage CML clock buffer, 4 GHz, one per oscillator core (I and Q).
* ip/in: one core's tank (common mode 0.7-1.1 V, 0.8-1.2 V differential peak), AC-coupled.
* pp/pn: predriver outputs (also drive the first CML divide-by-2, or its dummy on Q).
* op/on: output stage; external load 50 fF a side (serialiser clock input and its wire)
*        plus the I/Q detector input.
* sel (CMOS): 0 -> pp,op follow ip; 1 -> pp,op follow in (polarity swap, the Q buffer's
*        qflip). The I buffer is this cell with sel tied to vss, so both take the same path.
* vbn: bias gate of the unit nfet_01v8 w=4 l=0.5 carrying 50 uA (sqc_bias).
.subckt sqc_buf ip in op on pp pn sel vbn vdd vss

*--- input coupling: the tank common mode (0.7-1.1 V) is too low for an nfet pair over a
*    current tail, so the gates sit at vb (0.64 vdd) and the tank drives them through Cc.
* 128 fF against ~30 fF of gates: 0.8 of the tank swing reaches the gates (offset/slope sets
*   the duty), ~22 fF seen by the tank
XCcp ip gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCcn in gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 19.5 kOhm with Cc: high-pass corner 60 MHz, far below the clock
XRbp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=20
XRbn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=20
* bias chain 25k/11k/64k (18 uA): vb = 0.64 vdd (1.15 V at tt) leaves >= 0.3 V across the
*   stage-1 tail at ss; vb2 = 0.75 vdd (1.35 V) keeps stage 2's pair saturated at the crossing
XRva vdd vb2 vss sky130_fd_pr__res_high_po w=0.35 l=26
XRvt vb2 vb vss sky130_fd_pr__res_high_po w=0.35 l=11
XRvb vb vss vss sky130_fd_pr__res_high_po w=0.35 l=69
* decaps: hold vb and vb2 against the 8 GHz common-mode ripple coupled through the gates
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCvb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

*--- predriver (stage 1): two selectable pairs into one load (polarity select, sel = qflip on the
*    Q buffer). One tail, always on, is steered to the selected pair by two series switches
*    driven from the rails: the total current, the bias line vbn and the pairs' operating
*    points do not depend on sel, so both states present the same load to the tank, also while
*    sel switches (design note: Polarity switch without a load step). The I buffer runs pair A,
*    the Q buffer with qflip pair B: identical devices, so the two delays match.
* pair A (sel=0, straight): w=12 lvt switches 1.5 mA from ~0.8 V differential at the gates; its
*   offset (4 mV sigma a device) against the tank's slope is stage 1's share of the duty error
XM1 pn gp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3
XM2 pp gn sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3
* pair B (sel=1, crossed): identical to pair A; off, its gates load gp/gn as pair A's would
XM3 pp gp sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3
XM4 pn gn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3
* series switches: gate at vdd, 45/55/34 mV at tt/ss/ff (operating point, balanced inputs), so the
*   tail's drain sits at 0.28/0.20/0.40 V; w=10 dropped 0.13 V and left the tail 0.14 V at ss.
*   Regular Vt: the off switch, gate at vss, leaks next to nothing
XSA sa ona st vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ; selects pair A (sel=0)
XSB sb onb st vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ; selects pair B (sel=1)
* tail: 30 x 50 uA = 1.5 mA (unit device, gate on vbn for good: never switched, no charge
*   taken from the bias line when sel changes; the old gate switching dipped vbn and with it
*   the oscillator's current)
XMT st vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=30 m=30
* loads: 330 Ohm x 1.5 mA = 0.5 V: predriver common mode ~vdd-0.25 V, ~0.4 V differential peak
*   for the divider; 6 um wide, 0.4 % matching
XR1p vdd pp vss sky130_fd_pr__res_high_po w=6 l=4.8
XR1n vdd pn vss sky130_fd_pr__res_high_po w=6 l=4.8

*--- switch drive (static): ona = not sel, onb = sel, each from sel by its own path (one inverter,
*    or a fast minimum inverter and a second one). Strong pull-ups, weak long pull-downs: the
*    incoming switch's gate crosses vdd/2 0.13 ns after sel, the outgoing one's 0.5 ns after it
*    (tt), so the incoming pair conducts before the outgoing one stops (make before break) and
*    the tail's drain stays at 0.27 V (with a chain of equal minimum inverters it fell to 0 V at
*    each switch and the tail's drain kick moved vbn by 25 mV without its hold capacitor)
XMI1 ona sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ; ona = not sel: fast rise
XMI2 ona sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; ona = not sel: slow fall
XMI5 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; selb = not sel, minimum: fast
XMI6 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; selb = not sel, minimum: fast
XMI3 onb selb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ; onb = sel: fast rise
XMI4 onb selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; onb = sel: slow fall

*--- output stage (stage 2), AC-coupled from the predriver: stage 1's offsets (pair, loads) then
*    leave no DC shift at stage 2's crossing, only stage 2's own offset sets the output duty.
* 200 fF against ~55 fF of gates: 0.8 of the predriver swing reaches the gates
XCc2p pp g2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc2n pn g2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 19.5 kOhm to vb2: high-pass corner 35 MHz
XRb2p g2p vb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRb2n g2n vb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
* 2.0 mA into 375 Ohm = 0.75 V full differential swing, 65 fF a side
* w=30 lvt (6 fingers): switched by the predriver's ~0.3 V at the gates; its offset (2.6 mV sigma a
*   device) against the predriver's slope is stage 2's share of the duty error
XM5 on g2p s2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
XM6 op g2n s2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
* tail: 40 x 50 uA = 2.0 mA
XMT2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=40 m=40
* loads: 375 Ohm, 6 um wide (0.35 % matching); with 65 fF: 25 ps, fast against the 125 ps half period
XR2p vdd op vss sky130_fd_pr__res_high_po w=6 l=5.6
XR2n vdd on vss sky130_fd_pr__res_high_po w=6 l=5.6

*--- estimated wire loads (and drain junctions, which the models leave out without ad/pd)
Cw_gp gp vss 4f ; estimated wire: Cc's bottom plate and 15 um met1 to the four gates
Cw_gn gn vss 4f ; estimated wire: Cc's bottom plate and 15 um met1 to the four gates
Cw_g2p g2p vss 6f ; estimated wire: Cc2's bottom plate and 10 um met1 to stage 2
Cw_g2n g2n vss 6f ; estimated wire: Cc2's bottom plate and 10 um met1 to stage 2
Cw_pp pp vss 6f ; estimated wire: 40 um met2 to Cc2 and the divider, plus four drains' junctions
Cw_pn pn vss 6f ; estimated wire: 40 um met2 to Cc2 and the divider, plus four drains' junctions
Cw_sa sa vss 3f ; estimated wire: switch junction and 8 um met1
Cw_sb sb vss 3f ; estimated wire: switch junction and 8 um met1
Cw_st st vss 4f ; estimated wire: tail junction and 10 um met1
Cw_s2 s2 vss 8f ; estimated wire: tail junction (m=40) and 15 um met1
Cw_op op vss 5f ; estimated wire: drains and load within the cell (the outside wire is in the 50 fF)
Cw_on on vss 5f ; estimated wire: drains and load within the cell (the outside wire is in the 50 fF)
.ends sqc_buf
