* ==========================================================================
* sqc_pkdet: the amplitude loop's peak detector on core I's tank
* ==========================================================================
* Ports: ip in (core I's tank), qp qn (core Q's tank: an equal dummy load), pk (CMOS out), vbn
* (the bias cell's unit nfet gate), vdd, vss.
* pk = 1 when the tank's differential peak exceeds the target (about 1.50 V at tt: the peak at
* band 8 at which the code the logic's step reaches keeps the core's device stress within the
* 1.95 V rating at ff, where the tank's top rides on the 1.89 V supply; the logic raises the core
* current's code until pk = 1; design note: The amplitude step on transistors).
* Each tank side is AC-coupled (Cc) onto a gate biased at vb; the two nfet followers MIp/MIn share
* a source s held by Ch and a small bleed, a full-wave peak rectifier: s = vb + k*A - Vgs - dV,
* A the peak a side, k = Cc/(Cc + the gate side's capacitance), dV the follower's extra drive for
* conducting only near the peaks (about 2.4 n VT in weak inversion). The reference follower MR,
* the same device at the same bleed, sits on vr = vb + Vt at DC: sr = vr - Vgs. The comparator
* (lvt pfet pair) sets pk when s > sr, i.e. when k*A > Vt + dV.
* vb and vr come from a res_high_po ladder carrying the bias's unit current (two unit nfets in
* series on vbn and an lvt pfet mirror, as in sqc_vref), so they are vbg times a resistor ratio
* (sqc_bias: I = vbg / Rr); the ladder is Rr's width and sheet.
* Q's tank carries the same input network and rectifier (its s unused): the tanks stay balanced.
* Measured (`SQC_CORNER=tt python3 benches/pkdet.py` on this ladder): threshold 1.497 V differential
* at tt (1.547 rising, 1.448 falling on the bench's 0.5 us ramps); the other corners and the
* crossings in doc/crossings.md (the first ladder, 6122dcc: 1.599 V at tt, 1.530-1.635 V elsewhere;
* the rectifier's dV moves with temperature: design note: pkdet, the first peak detector);
* 5.3 fF on each tank node at 4 GHz; 0.10 mW at tt.
.subckt sqc_pkdet ip in qp qn pk vbn vdd vss
* --- reference: the unit current (stack) into the ladder
XMn sd vbn nm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; two unit nfets in series on vbn: ~0.46 of the unit current (sqc_vref's stack)
XMn2 nm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; the stack's second unit
XMd sd sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ; lvt pfet diode, as sqc_vref's: its gate also biases the comparator's tail
XMo vr sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ; mirror into the ladder; vr ~1.4 V leaves it 0.3 V at vdd = 1.71 V
XRt vr vb vss sky130_fd_pr__res_high_po w=0.69 l=55.26 ; Vt: ~26.6 kOhm, ~0.61 V at tt: sets the threshold (a differential peak of 1.50 V at tt)
XRb vb vss vss sky130_fd_pr__res_high_po w=0.69 l=67.79 ; vb: ~32.5 kOhm, ~0.75 V at tt: the followers' gates fall to vb - k*A, which keeps them within 1.95 V of vdd = 1.89 V up to a 1.8 V differential peak (at vb = 0.60 V: 2.01 V at 1.6 V)
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF: holds vb against the inputs' coupled ripple
* --- core I: AC coupling, bias, full-wave rectifier
XCip ip aip sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; ~55 fF: k ~0.9 against the gate side's ~6 fF
XCin in ain sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; as XCip
XRip aip vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 ; ~180 kOhm: with Cc a 16 MHz high-pass, far under 4 GHz
XRin ain vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 ; as XRip
XMIp vdd aip s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ; follower on ip's side: conducts near ip's peaks; w=2 for ~5 fF on the tank (w=8 put 14 fF there)
XMIn vdd ain s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ; follower on in's side
XCh s vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF: ~0.4 mV of droop a half cycle at the bleed's ~1.5 uA
XMb1 s vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; bleed, ~1/32 of the unit current: s follows a falling peak within ~30 ns per 0.1 V
* --- reference follower: the same device and bleed, at DC on vr
XMR vdd vr sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ; as MIp: sr = vr - Vgs
XChr sr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; as Ch
XMb2 sr vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; as Mb1
* --- core Q: the same input network and rectifier, a dummy load (its source node unused)
XCqp qp aqp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; as XCip
XCqn qn aqn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; as XCip
XRqp aqp vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 ; as XRip
XRqn aqn vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 ; as XRip
XMQp vdd aqp sq vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ; as MIp
XMQn vdd aqn sq vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ; as MIn
XChq sq vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; as Ch
XMb3 sq vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; as Mb1
* --- comparator: lvt pfet pair (inputs ~0.7-0.8 V), nfet mirror; o rises as s rises over sr
XMt ct sd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ; tail, a quarter of the ladder's current (~6 uA)
XMa da s ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ; pair, s side
XMc o sr ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ; pair, sr side: its drain is the output
XMla da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ; mirror load, diode on the s side
XMlb o da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ; mirror load, output side
XMi1p ob o vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ; inverter: squares o
XMi1n ob o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ; inverter
XMi2p pk ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; output inverter: pk = 1 when s > sr
XMi2n pk ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; output inverter
.ends sqc_pkdet
