* ==========================================================================
* sqc_bgr: bandgap reference of sanquadclock (vbg about 1.2 V)
* ==========================================================================
* Ports: vbg (output, about 1.2 V through a 100 kOhm filter: gates only), vdd, vss.
* Three equal pfet sources on one gate (vg) feed Q1 (one pnp), R1 over Q2 (eight pnp) and R2 over
* Q3 (one pnp). The amplifier holds a = b, so each source carries I = VT ln 8 / R1 (PTAT) and
*   vbg = vr = Veb3 + (R2/R1) VT ln 8,
* the PTAT term cancelling Veb's -1.7 mV/K; R2/R1 tracks over the res corners and temperature
* (both res_high_po, one width). The amplifier's inputs sit at Veb (0.45 V at 125 C, 0.86 V at
* -40 C): an lvt pfet pair, whose source at Veb + ~0.55 V leaves its tail ~0.3 V at vdd = 1.71 V
* and -40 C, where an nfet pair would need more than Veb at 125 C.
* Start-up, in two parts (design note: the bandgap's start within 2 us). The core: Ms1 (weak,
* always on) holds st high and Ck lifts it with the supply's ramp; Ms2 then pulls vg down and Ms4
* lifts o1 (a follower, so never above st less a threshold) until a copy of the sources' current
* (Ps, mirrored by Mon into Ms3) beats Ms1 and holds st low: both injectors are then off. The
* output filter: until dl trips, a replica of the output branch at four times its current (Pb, Q3r,
* R2r) drives vr through Pc, and the transmission gate Pf/Pfn shorts Rf, so that Co charges in
* about 70 ns instead of (R2 + Rf) Co = 0.6 us; dl is charged by a copy of the sources' current
* (Pdl) once st has fallen, and when it trips the replica's gate goes to vdd and both switches open.
* At the operating point no start-up device conducts (the sense branch Ps/Mon and Ms1/Ms3 as before).
* Measured (`SQC_CORNER=<c> python3 benches/bgr.py` at tt, ss, ff and the four crossings, on the
* working tree of commit eca82aa with this start-up; design note: the bandgap's start within 2 us):
* vbg 1.2151-1.2204 V (-0.43 % to 0 against tt), within 0.5 % down to a 1.50-1.60 V supply,
* 0.089-0.197 mW, within 1 % of its final value 0.31-0.48 us after the start of a 100 ns supply
* ramp (2.66-4.66 us before it, the same command at eca82aa); noise 0.79-0.83 uV/rtHz at 10 kHz,
* 0.36-0.42 at 100 kHz, 59-109 nV/rtHz at 1 MHz, each within 0.1 % of that start-up's.
.subckt sqc_bgr vbg vdd vss
* --- core: three pfet sources mirrored from Pd, 10 uA each at tt
XPd vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ; diode: sets vg from M6's current
XP1 a vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ; 10 uA, as Pd
XP2 b vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ; as P1
XP3 vr vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ; as P1: the output branch, saturated at vdd - vr = 0.5 V
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one unit
XQ2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=8 m=8 ; eight units: dVeb = VT ln 8 = 54 mV at 27 C
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one unit, as Q1
XR1 b e2 vss sky130_fd_pr__res_high_po w=1 l=11 ; ~5.4 kOhm: sets I = 54 mV / R1 = 10 uA
XR2 vr e3 vss sky130_fd_pr__res_high_po w=1 l=104 ; ~48 kOhm: R2/R1 sets the temperature-flat point
* --- amplifier: lvt pfet pair, nfet mirror load, then M6 into the diode Pd
XMt t vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ; tail 10 uA, a copy of the sources
XMa da a t vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 mult=4 m=4 ; input pair, W/L 20 at 5 uA: near weak inversion for the lowest gate-source voltage (0.3 V of drain room at ff, 125 C, 1.71 V), 80 um2 for its flicker
XMb o1 b t vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 mult=4 m=4 ; as Ma; o1 falls as b rises over a
XMla da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 mult=2 m=2 ; mirror load, diode on the a side: W/L 2, its gm under half the pair's, 32 um2 for its flicker (at w=2 l=2 its noise was vbg's largest; at l=8 da left the pair no room at ff, 125 C)
XMlb o1 da vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 mult=2 m=2 ; mirror load, output side
XM6 vg o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 mult=4 m=4 ; twice Mla at twice its current: o1 rests at da, no systematic offset
XCc o1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF: the loop's dominant pole on o1
* --- start-up, core: on until the core carries a few uA (sensed as current, not as vbg: at ss, -40 C
*     vbg reached 0.74 V at under 1 uA, the amplifier's tail starved, and a vbg-gated release let go)
XPs on vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ; half a source's copy: 5 uA when the core runs
XMon on on vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; diode: mirrors Ps's current into Ms3
XMs3 st on vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; pulls st low once Ps's copy beats Ms1 (core above ~3 uA)
XMs1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ; always on, 0.3-1.5 uA over the corners: holds st high on a slow supply
XCk st vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; ~0.1 pF, about five times st's own: st follows the ramp to ~0.8 VDD at once (Ms1 alone took ~0.3 us at tt); in steady state Ms3 holds st at 13-28 mV
XMs2 vg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ; pulls vg down while st is high
XMs4 vdd st o1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; lifts o1 to st less a threshold while st is high, so that M6 holds vg when Ms2 lets go (with o1 left at 0 the core reached its current ~0.8 us after the ramp at tt); a follower, bounded by st: a pfet pulling o1 to the rail (w=1 l=0.5) left the core cycling, never settled, at ff, -40 C; at l=1 ff, -40 C needed a second kick
* --- start-up, output filter: a replica branch and a bypass of Rf until dl trips
XMrs dl st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; holds dl at 0 while st is high (it outruns Pdl with vg kicked low)
XPdl dl vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ; a sixteenth of a source: ~0.9 uA at tt once the core runs, none before; at the operating point dl sits at vdd with no current
XCdl dl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; ~1.3 pF: dl trips 0.56-1.15 us after the ramp, after vbg has settled at every corner (20x20 let go at 0.44 us at ff, 125 C, with vbg still 0.7 % low)
XMi1n fc dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; fc = not dl: high while the bypass is on
XMi1p fc dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; narrow inverter, l=0.5 for pA of leakage at 125 C (at l=0.15 each off pfet leaked 13 nA at ff, 125 C); dl moves slowly, so speed does not matter
XMi2n fcb fc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; fcb = not fc: opens Pf, Pc and closes Mrd
XMi2p fcb fc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; as Mi1p
XMi3n fcd fcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; fcd = not fcb, one stage later: the replica turns off after Pc has opened
XMi3p fcd fcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; as Mi1p
XMgn gb fcd vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ; transmission gate vg -> gb: Pb's gate joins vg only while fcd is high, so vg carries Pb's 1.1 pF of gate only in start-up
XMgp gb fcb vg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ; its pfet half; l=0.5: off, it leaks 0.3 pA into vg at ff, 125 C (46 nA at l=0.15)
XMgu gb fcd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; Pb's gate to vdd once released: the replica carries no current
XPb vrr gb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=16 m=16 ; four times P3, the same device: four times its current (55 uA at tt), in start-up only
XQ3r vss vss e3r sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=4 m=4 ; four times Q3 at four times its current: the same Veb
XR2r vrr e3r vss sky130_fd_pr__res_high_po w=1 l=104 mult=4 m=4 ; four R2 in parallel: vrr = vr at a quarter of its source resistance (12 kOhm)
XPc vr fcb vrr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ; replica onto vr: lvt, as Pf (its source sits at vr, only ~1.2 V above its gate)
XPf vbg fcb vr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ; bypass of Rf, pfet half: Co charges from the replica in ~70 ns; lvt: a pfet_01v8 bypass here held 0.5 V across it at ss, -40 C and vbg settled ~0.2 us later
XPfn vbg fc vr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; bypass, nfet half: carries the rise's lower part; as a pair, off, any excursion of vbg from vr in a DC solve turns one half on (a pfet alone across Rf let the DC sweep land on vbg = -8 kV, the xhigh_po model's negative resistance past ~190 V)
XMrd vrr fcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ; holds vrr at 0 once released (without it vrr had no DC path but the pnp's leakage); weak: it only defines the node
* --- output filter: vbg drives gates only (sqc_bias's amplifier, the peak detector's), no DC load
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF on the core's output node
XRf vr vbg vss sky130_fd_pr__res_xhigh_po w=0.35 l=16 ; ~100 kOhm, with Co: a pole at ~400 kHz on the amplifier's and the sources' noise
XCo vbg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF
.ends sqc_bgr
