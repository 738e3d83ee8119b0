* ==========================================================================
* sqc_iqdet: I/Q phase detector: multiplier, average, clocked comparator
* ==========================================================================
* I/Q phase detector. A port-symmetric CML Gilbert multiplier (cell 1: I on the lower
* pair, Q on the quad; cell 2: Q on the lower pair, I on the quad; both into one load), an RC
* average (tau ~1.2 ns), a static preamp (gain ~4), a second RC pole, a clocked StrongARM
* comparator deciding on each rising edge of clk, and an SR latch holding dec between decisions.
* ip/in, qp/qn: the I and Q buffer outputs (op/on): on the quads' gates directly, and AC-coupled
*   to the lower pairs' shared bias; 11.3 fF a side at 4 GHz (7.9 fF in the first cut).
* chop (CMOS): 1 swaps Q and Qb. The swap is made by selecting, in each cell, a crossed copy of
*   the lower pair (cell 2: Q crossed; cell 1: I crossed, which flips the product I x Q the same
*   way): both inputs pass identical selectable pairs, so the swap adds no skew of its own.
* dec (CMOS): with chop=0, dec=1 when I and Q are further apart than 90 deg (the error
*   |phase| - 90 is positive), dec=0 when closer; chop=1 inverts this. Offsets after the
*   multiplier (the quads' switching of the lower pairs' DC current, the loads, the preamp, the
*   comparator) shift the flip the same way in both chop phases, so the midpoint of the two flip
*   codes cancels them (design review R3); their spread is what the trim's reach must hold
*   (design review U8; design note: the detector's offset after the multiplier).
* vbn: bias gate of the unit nfet_01v8 w=4 l=0.5 carrying 50 uA (sqc_bias).
.subckt sqc_iqdet ip in qp qn chop clk dec vbn vdd vss

*--- shared input bias: vbl = 0.56 vdd for the lower pairs; I and Q see the same node (design
*    review R4). 18 uA chain of xhigh_po.
XRb1 vdd vbh vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4 ; 22 kOhm
XRb2 vbh vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4 ; 22 kOhm
XRb3 vbl vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.6 ; 56 kOhm
* decap: the common-mode 8 GHz ripple coupled back through the gates stays off the bias
XCbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

*--- inputs: the quads' gates sit directly on the inputs (DC-coupled at the buffer's output
*    common mode, vdd - 0.37 V, close to the 0.78 vdd the quads had from vbh): the quads' offset,
*    which moves the null by about its ratio to the swing at their gates (the lower pair's DC
*    current is switched by them), sees the whole swing instead of 0.75 of it. The lower pairs
*    stay AC-coupled (their offsets act in second order only): 18 fF into ~5 fF of gates,
*    80 kOhm xhigh_po to vbl, high-pass corner 80 MHz, 50x below the clock.
XCil ip ilp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCiln in iln sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCql qp qlp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCqln qn qln sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRil ilp vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm
XRiln iln vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm
XRql qlp vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm
XRqln qln vbl vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 ; 80 kOhm

*--- cell 1: I on the lower pair, Q on the quad, 25 uA a device at balance. Lower pair: small
*    lvt devices (w=2 l=0.15, Vgs ~0.68 V); their offsets move the null only in second order
*    (the product of a shifted switching point with a quadrature signal averages out). Quad:
*    nfet_01v8 w=2 l=0.3, 6.2 mV sigma a device against the lvt w=2 l=0.15's 10 mV, for twice
*    the gate area: the quad switches the lower pair's DC current, so its offset is a first-order
*    offset after the multiplier (20-24 mV at the average in the first cut's samples, ~4 deg).
* lower pair, straight (chop=0) and crossed (chop=1)
XM1a a1 ilp t1s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM1b b1 iln t1s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM1c b1 ilp t1c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM1d a1 iln t1c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* quad: I+ Q+ and I- Q- pull outp down
XM1e outp qp a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM1f outn qn a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM1g outn qp b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM1h outp qn b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
* tails: 50 uA each (unit device), gate switched by chop
XMT1s t1s g0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMT1c t1c g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5

*--- cell 2: Q on the lower pair, I on the quad; the mirror image of cell 1
XM2a a2 qlp t2s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM2b b2 qln t2s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM2c b2 qlp t2c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM2d a2 qln t2c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM2e outp ip a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM2f outn in a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM2g outn ip b2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM2h outp in b2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XMT2s t2s g0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMT2c t2c g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5

*--- chop: g0 = vbn for chop=0 (straight pairs), g1 = vbn for chop=1 (crossed); the other at vss
XMI1 chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; inverter: complementary chop
XMI2 chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; inverter: complementary chop
XMS01 vbn chopb g0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ; passes vbn for chop=0
XMS02 vbn chop g0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; passes vbn for chop=0
XMS03 g0 chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; holds g0 off for chop=1
XMS11 vbn chop g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ; passes vbn for chop=1
XMS12 vbn chopb g1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; passes vbn for chop=1
XMS13 g1 chopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; holds g1 off for chop=0

*--- load and average: 8 kOhm x 100 uA = 0.8 V full scale (~6 mV a degree near 90 deg with
*    these inputs, 27.7 mV/deg at the comparator behind the preamp, bench iqdet at tt); tau = 8k x (50 f + 2 x 25 f + the preamp's gates ~45 f) ~ 1.2 ns, settled
*    in an 8 ns decision, 8 GHz ripple down ~60x before the preamp.
*    The loads' mismatch, times the 0.4 V on them, is an offset after the multiplier: 2 um x 46
*    um gives 0.2 % a resistor (body 2.06 %/sqrt(w l), heads 6.3 %/sqrt(w) of 172 Ohm), ~1.3 mV
*    between the two; 1 x 23 um gave 3 mV.
XRLp vdd outp vss sky130_fd_pr__res_high_po w=2 l=46 ; 8 kOhm, 2 x 46 um for 0.2 % matching
XRLn vdd outn vss sky130_fd_pr__res_high_po w=2 l=46 ; 8 kOhm
XCLp outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF: common-mode ripple
XCLn outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF: common-mode ripple
XCLd outp outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; 25 fF differential: the average

*--- preamp: a static resistor-loaded pair with gain ~4, so that the StrongARM's offset (about
*    10 mV sigma, mostly its minimum latch devices) counts 4x less; its own pair is large and its
*    loads long. Its gates hang on the average (no kickback: the pair is never switched). Its
*    outputs sit at vdd - 0.4 V, the comparator's input common mode of the first cut: at vdd - 0.6
*    the StrongARM was too slow at ss to settle dec 0.5 ns after a close decision.
XMP1 pn outp ps vss sky130_fd_pr__nfet_01v8 w=16 l=1 ; input pair: 0.9 mV sigma a device, drain crossed: pp follows outp
XMP2 pp outn ps vss sky130_fd_pr__nfet_01v8 w=16 l=1 ; input pair
XMPT ps vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; tail: one unit, 50 uA
XRPp vdd pp vss sky130_fd_pr__res_high_po w=1 l=48 ; 16 kOhm: 0.4 V drop, gain gm R ~4
XRPn vdd pn vss sky130_fd_pr__res_high_po w=1 l=48 ; 16 kOhm

* second pole (tau2 = (16k + 1k) x 80 fF ~ 1.4 ns): the clock is locked to the 4 GHz, so the
*   comparator samples the 8 GHz ripple at a fixed phase; its sign follows the order and the
*   chop phase, so the midpoint can't cancel it (design note: two causes of a shifted flip).
*   The caps are ~10x the comparator's input capacitance, so its kickback stays small, and the
*   preamp's 16k brings the nodes back within the 4 ns of precharge.
XRFp pp cp vss sky130_fd_pr__res_high_po w=0.35 l=0.85 ; 1 kOhm
XRFn pn cn vss sky130_fd_pr__res_high_po w=0.35 l=0.85 ; 1 kOhm
XCFd cp cn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 20 fF differential
XCFp cp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF: common-mode kickback
XCFn cn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF: common-mode kickback

*--- StrongARM comparator: precharge while clk=0, decide on its rising edge
XMC0 cs clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ; clocked tail
XMC1 x1 cp cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ; input pair: 5.6 mV sigma, divided by the preamp's gain
XMC2 x2 cn cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ; input pair
XMC3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; regeneration: minimum, fast; its offset (~10 mV at the input) counts 4x less behind the preamp
XMC4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; regeneration: minimum, fast; its offset (~10 mV at the input) counts 4x less behind the preamp
XMC5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; regeneration: minimum, fast; its offset (~10 mV at the input) counts 4x less behind the preamp
XMC6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; regeneration: minimum, fast; its offset (~10 mV at the input) counts 4x less behind the preamp
XMC7 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; precharge
XMC8 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; precharge
XMC9 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; precharge
XMC10 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; precharge

*--- output: o1 and o2 each drive one equal inverter (the latch's state must not load one side
*    more than the other, which made a 9 deg hysteresis), then a NOR SR latch:
*    o1 low (cp > cn) sets dec=1, o2 low resets it; both high (precharge) holds.
XMV1 s1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; buffer of o1, minimum
XMV2 s1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; buffer of o1, minimum
XMV3 r1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; buffer of o2, minimum
XMV4 r1 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; buffer of o2, minimum
XMN1 n1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ; NOR1 (dec = r1 nor decb), series p x2
XMN2 dec decb n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ; NOR1
XMN3 dec r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; NOR1
XMN4 dec decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; NOR1
XMN5 n2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ; NOR2 (decb = s1 nor dec)
XMN6 decb dec n2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ; NOR2
XMN7 decb s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; NOR2
XMN8 decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; NOR2

*--- estimated wire loads
Cw_ip ip vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_in in vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_ilp ilp vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_iln iln vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_qp qp vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_qn qn vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_qlp qlp vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_qln qln vss 1.5f ; estimated wire: 10 um met1 to two gates
Cw_a1 a1 vss 1f ; estimated wire: junctions and 5 um met1
Cw_b1 b1 vss 1f ; estimated wire: junctions and 5 um met1
Cw_a2 a2 vss 1f ; estimated wire: junctions and 5 um met1
Cw_b2 b2 vss 1f ; estimated wire: junctions and 5 um met1
Cw_outp outp vss 2f ; estimated wire: 10 um met2 to the filter
Cw_outn outn vss 2f ; estimated wire: 10 um met2 to the filter
Cw_pp pp vss 2f ; estimated wire: 10 um met2 to the filter
Cw_pn pn vss 2f ; estimated wire: 10 um met2 to the filter
Cw_cp cp vss 2f ; estimated wire: 10 um met2 to the comparator
Cw_cn cn vss 2f ; estimated wire: 10 um met2 to the comparator
Cw_dec dec vss 2f ; estimated wire: inside the cell (the logic's input is outside)
.ends sqc_iqdet
