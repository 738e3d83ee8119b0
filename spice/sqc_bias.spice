* ==========================================================================
* sqc_bias: the CML tails' bias of sanquadclock, at constant I*R_load
* ==========================================================================
* Ports: vbg (sqc_bgr's output, ~1.22 V; a gate here), vbn, vbp, vdd, vss.
* The project's unit convention holds: vbn is the gate of the unit nfet (nfet_01v8 w=4 l=0.5) and
* vbp the gate of the unit pfet (pfet_01v8 w=8 l=0.5), each carrying the unit current I; a CML
* tail of N units is that nfet with m=N on vbn.
* I = vbg / Rr: the amplifier holds node x (the unit pfet Pr over the replica Rr) at vbg through
* M6 and the unit pfet diode Pd, whose gate vbp Pr and P4 share. Rr is
* res_high_po of the CML loads' width and sheet (sqc_div2_cml's loads, w=0.69), so every CML
* swing I*R_load = vbg * R_load/Rr moves only with vbg and the resistors' ratio, not with the res
* corner (+-15 %) or temperature (design note: bias, the unit current spreads 32-82 uA over the
* crossings). I itself now moves as 1/R: about 50 uA at tt, more at res low and cold.
* Start-up: Ms1 (weak, always on) lifts s; Ms2 pulls vbp down, Pr and P4 conduct, vbn rises and
* Ms3 (gate vbn: half a unit nfet, half the unit current) holds s low.
* Noise (vbn sets the oscillator's varactor taps through sqc_vref, -1 to -1.7 GHz/V): the output
* branch is eight unit pfets into eight unit nfets (8 I), so vbn's own flicker, one unit diode's
* 36 of its 38 nV/sqrt(Hz) at 1 MHz (tt), falls by sqrt(8) at the same DC; and the pfets' gate is
* vbp through Rf-Cf (~320 kHz, under the loop's 2 MHz), so the loop's noise (amplifier, Pr, Pd, M6,
* Rr) and the bandgap's reach vbn only below that corner (design note: The bias line's noise in
* the oscillator). Cost: 7 I more (+0.63 mW at tt), 10 pF of MIM, start-up 2-3 us longer.
* Measured (`SQC_CORNER=<c> python3 benches/bias.py` at tt, ss, ff and the four crossings, commit
* 472ecb3): I*R_load 0.976-1.026 of tt on sqc_div2_cml's, sqc_buf's, sqc_iqdet's and sqc_qsense's
* loads; unit current 50.3 uA at tt, 42.7-59.1 uA over them; 0.73-1.13 mW; with sqc_bgr, started
* 4.6-9.3 us after a 100 ns supply ramp (2.9-6.4 us before the output branch's RC, commit 60bc986).
.subckt sqc_bias vbg vbn vbp vdd vss
* --- V/R: the unit pfet over the replica, held at vbg
XPr x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ; the unit pfet: its gate is vbp
XRr1 x r1 vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; replica: six of sqc_div2_cml's load (w=0.69 l=7.8, 4.2 kOhm), 25 kOhm in all: 50 uA at tt
XRr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; replica segment
XRr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; replica segment
XRr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; replica segment
XRr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; replica segment
XRr6 r5 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; replica segment
* --- amplifier: nfet pair (inputs at ~1.22 V), pfet mirror load; its output o1 drives M6, which sinks
*     the unit pfet diode Pd: vbp is a diode's gate, free to sit 1.35 V under vdd at ss, -40 C (an
*     amplifier output on vbp itself could not fall below ~vbg - Vth and left Pr 9 % short there)
XMx o1 x tn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ; input pair, x side: o1 falls as x rises over vbg
XMg dg vbg tn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ; input pair, vbg side
XMlg dg dg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ; mirror load, diode on the vbg side: lvt, so that its drain leaves the pair 0.5 V at ss, -40 C (a pfet_01v8 diode took 1.26 V there, the pair fell into triode and x sat 24 mV under vbg)
XMlx o1 dg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ; mirror load, output side
XMt tn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; tail, ~2 uA from vbn
XCc o1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF: the loop's dominant pole on o1 (unity gain ~5 MHz, under vbp's pole near 40 MHz)
XM6 vbp o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ; the unit nfet: carries I from Pd, o1 rests near vbn
XPd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ; the unit pfet, diode: vbp
* --- vbn: eight unit pfets (gate filtered) into eight unit nfets, diode-connected (noise: see the header)
XRf vbp vbpf vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.5 ; ~50 kOhm: with Cf a low-pass (~320 kHz) on P4's gate; no DC current, so vbpf = vbp
XCf vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; ~10 pF to vdd (P4's source): keeps the loop's noise (amplifier, Pr, Pd, M6, Rr) and the bandgap's off vbn above ~160 kHz; at power-up it holds P4 off
XP4 vbn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=8 m=8 ; eight unit pfets: 8 I into M1
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=8 m=8 ; eight unit nfets, diode: vbn as one unit's at I, with 1/sqrt(8) of one unit's flicker at vbn (its own was 36 of vbn's 38 nV/sqrt(Hz) at 1 MHz)
* --- start-up
XMs1 s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ; always on, ~2 uA: weak against Ms3
XMs2 vbp s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ; pulls vbp down while s is high: Pd, Pr and P4 conduct
XMs3 s vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ; holds s low once M1 carries a few uA
* --- decoupling and estimated loads
XCd vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF: holds vbn against tail kickback (tau ~ 10 ns)
Cw_vbn vbn vss 3p ; estimated load: 200 unit tail gates (~14 fF each) and 1 mm of met2
Cw_vbp vbp vss 1p ; estimated load: 40 unit pfet gates (~25 fF each) and 0.5 mm of met2
.ends sqc_bias
