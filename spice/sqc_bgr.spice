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
* Start-up: Ms1 (weak, always on) lifts st; Ms2 then pulls vg down and the sources conduct, until a
* copy of their current (Ps, mirrored by Mon into Ms3) beats Ms1 and holds st low.
* Measured (`SQC_CORNER=<c> python3 benches/bgr.py` at tt, ss, ff and the four crossings, commit
* 60bc986; doc/crossings.md): vbg 1.2152-1.2204 V (-0.43 % to 0 against tt), within 0.5 % down to
* a 1.50-1.60 V supply, 0.089-0.197 mW, started 2.7-4.7 us after a 100 ns supply ramp; noise
* 0.79-0.83 uV/rtHz at 10 kHz, 0.36-0.42 at 100 kHz, 59-109 nV/rtHz at 1 MHz.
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
* --- start-up: on until the core carries a few uA (sensed as current, not as vbg: at ss, -40 C
*     vbg reached 0.74 V at under 1 uA, the amplifier's tail starved, and a vbg-gated release let go)
XPs on vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ; half a source's copy: 5 uA when the core runs
XMon on on vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; diode: mirrors Ps's current into Ms3
XMs3 st on vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ; pulls st low once Ps's copy beats Ms1 (core above ~3 uA)
XMs1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ; always on, 0.3-1.5 uA over the corners
XMs2 vg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ; pulls vg down while st is high
* --- output filter: vbg drives gates only (sqc_bias's amplifier, the peak detector's), no DC load
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF on the core's output node
XRf vr vbg vss sky130_fd_pr__res_xhigh_po w=0.35 l=16 ; ~100 kOhm, with Co: a pole at ~400 kHz on the amplifier's and the sources' noise
XCo vbg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF
.ends sqc_bgr
