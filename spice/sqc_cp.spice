* sqc_cp: cascoded, current-steering charge pump of the sanquadclock PLL.
*
* Current reference (design review R1): I_ref = k*VDD / R_rep, where R_rep is a
* res_high_po replica of the loop filter's R1 (same width 1.41 um, length 85.6 um,
* same style, one straight segment) and k*VDD is a resistive divider of vdd
* (Ra 31 : Rb 5 units of the same res_high_po stripe, k = 5/36 = 0.139).  A
* PMOS-input OTA holds the replica's top node at k*VDD through P0, so
*     I_ref = (5/36)*VDD/R1  (12.5 uA at tt, 1.80 V, R1 = 20 kOhm).
* The pump current is I_ref mirrored through a 3-bit code DAC and two x8
* cascoded mirrors:
*     I_cp = I_ref * (8 + code)/8 * 8 = (8 + code) * (5/36) * VDD / R1
*     I_cp * R1 = (8 + code) * 0.139 * VDD = 3.00 V at code 4, 1.80 V supply
* so I_cp*R1 follows VDD (+-5 %) and not the resistor corner or temperature.
* Code 0..7 gives 8..15 units: 100..188 uA at tt (12.5 uA a step).
*
* Output: the up source (x8 PMOS unit, cascoded) and the down sink (x8 NMOS
* unit, cascoded) run all the time; switch pairs steer them either to out or to
* the dummy node dum, which a unity-gain amplifier holds at out, so the cascode
* drains sit at vc at every switching instant (small charge sharing).
* Cascode gates come from wide-swing mirrors: a resistor in each reference
* branch (I*R ~ 0.17 V) sets the bottom devices' Vds.
* en = 0 pulls the reference gate vg to vdd: every mirror is off, out floats.
* The 1/8-scale reference branches keep PFD + pump at 0.47 mW at tt (pfdcp bench).
.subckt sqc_cp up upb dn dnb out en i2 i1 i0 vdd vss

* --- reference: k*VDD over the replica of R1 --------------------------------
* divider: 31 + 5 units of 10 um of a 0.35 um stripe (about 29 kOhm a unit), 6 uA at tt
XRa vdd vk vss sky130_fd_pr__res_high_po w=0.35 l=310 ; 31 units: k = 5/36
XRb vk vss vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 5 units
* replica of R1: the same width, length and style as R1 in sqc_lpf
XRrep x vss vss sky130_fd_pr__res_high_po w=1.41 l=85.6 ; replica of R1 (R1*I_ref = k*VDD)
* OTA: PMOS input (common mode k*VDD ~ 0.25 V, far below vdd - Vsg), resistor tail
XRt vdd ot vss sky130_fd_pr__res_high_po w=0.35 l=80 ; tail ~8 uA: OTA only, no precision needed
XA1 oa x ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ; input on the replica node (non-inverting through P0)
XA2 vg vk ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ; input on k*VDD
XA3 oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ; mirror load, long for gain
XA4 vg oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ; output drives the reference gate vg
XP0 x vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=8 m=8 ; 8 DAC units carry I_ref into R_rep
XCc vdd vg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF: dominant pole of the reference loop
XPen vg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; en = 0: vg to vdd, every current off

* --- 3-bit DAC: (8 + code) units of I_ref/8 ---------------------------------
XD0 nref vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=8 m=8 ; base: 8 units, always on
XD1 s1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 ; bit 0: 1 unit
XD2 s2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2 ; bit 1: 2 units
XD4 s4 vg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ; bit 2: 4 units
XS1 nref i0 s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ; code switch, lvt: passes <= 6 uA with its source at ~0.9 V
XS2 nref i1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ; code switch
XS4 nref i2 s4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ; code switch

* --- wide-swing NMOS reference (1/8 of I_cp) ---------------------------------
XRcn nref nb vss sky130_fd_pr__res_high_po w=0.35 l=9 ; I*R ~ 0.17 V at code 4 (I*Rcn tracks VDD, not the corner): Vds of the bottom devices
XNdc nb nref nd1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ; cascode of the reference
XNd nd1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ; unit: Vov ~ 0.1 V at 19 uA
* copy that feeds the PMOS reference
XNmc pcg nref nm1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ; cascode
XNm nm1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ; unit copy
* --- wide-swing PMOS reference ----------------------------------------------
XRcp pb pcg vss sky130_fd_pr__res_high_po w=0.35 l=9 ; I*R ~ 0.17 V at code 4: Vsd of the bottom devices
XPdc pb pcg pd1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ; cascode of the reference
XPd pd1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ; unit: Vov ~ 0.15 V at 19 uA

* --- output: x8 cascoded source and sink, steering switches ------------------
XPo po1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20.05 l=0.5 mult=8 m=8 ; up source, 8 units (+0.25 %: centres the match window)
XPoc pu pcg po1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 mult=8 m=8 ; up cascode
XNo no1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=8 m=8 ; down sink, 8 units
XNoc nd nref no1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=8 m=8 ; down cascode
* transmission gates: Ron stays low at any vc (a lone PMOS switch with its source
* at 0.4 V, or a lone NMOS at 1.4 V, would not turn on), and each PFD output sees
* one PMOS and one NMOS gate of the same sizes: equal loads, equal edges.
XSup out upb pu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ; up to out, p side
XSun out up pu vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ; up to out, n side
XSdp dum up pu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ; up to dummy, p side
XSdn dum upb pu vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ; up to dummy, n side
XTdp out dnb nd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ; down from out, p side
XTdn out dn nd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ; down from out, n side
XTmp dum dn nd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ; down from dummy, p side
XTmn dum dnb nd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ; down from dummy, n side

* --- unity-gain amplifier: dum follows out -----------------------------------
XB1 ba out bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ; lvt input: follows vc down to ~0.5 V
XB2 dum dum bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ; inverting input tied to the output
XB3 ba ba vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ; mirror load
XB4 dum ba vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ; mirror load, output
XB5 bt nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ; tail: one unit, ~19 uA
XCd dum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF: holds dum through a pulse, compensates the follower

* --- estimated wires ---------------------------------------------------------
Cw_out out vss 10f ; estimated wire: 60 um of met2 to the filter
Cw_pu pu vss 5f ; estimated wire: 20 um of met1, switches to the up cascode
Cw_nd nd vss 5f ; estimated wire: 20 um of met1, switches to the down cascode
Cw_vg vg vss 10f ; estimated wire: 80 um of met1 along the DAC and reference
.ends sqc_cp
