* sqc_lpf: second-order passive loop filter of the sanquadclock PLL, with the
* vc force switch and the two vc window comparators.
*
* R1 = 20 kOhm res_high_po (w 1.41 um, l 85.6 um; the pump's replica is the same
* stripe): I_cp*R1 = 150 uA * 20 kOhm = 3.0 V at the nominal code 4.
* C1 = 4.6/(2 pi f_c R1) = 4.6/(2 pi * 2.6 MHz * 20 kOhm) = 14.08 pF
*      cap_mim_m3_1, 4 x (41.8 um)^2: 4 * 2 fF/um^2 * (41.8 + 0.15)^2 = 14.08 pF
* C2 = C1/20 = 0.704 pF: cap_mim_m3_1 (18.6 um)^2: 2 fF/um^2 * 18.75^2 = 0.703 pF
* Zero 1/(2 pi R1 C1) = 0.57 MHz, pole (C1+C2)/(2 pi R1 C1 C2) = 11.9 MHz,
* peak phase at sqrt of their product = 2.6 MHz.
*
* force = 1 ties vc and the R1-C1 node vz to vm = 0.472*VDD (0.85 V at tt),
* a divider of vdd (Thevenin ~5 kOhm, 90 uA) switched on only while forced:
* C1 settles with tau ~ 0.1 us at tt, 0.13 us at ss: within 1 mV in 1 us.
* near_lo = 1 when vc < 0.25*VDD, near_hi = 1 when vc > 0.725*VDD: 50 mV inside
* the narrowest 2 %-match window of the pump (ss, codes 0/4/7: 0.37-1.29 V, pfdcp
* bench), further inside at tt and ff, where the window is wider.
.subckt sqc_lpf vc force near_lo near_hi vdd vss

* --- loop filter -------------------------------------------------------------
XR1 vc vz vss sky130_fd_pr__res_high_po w=1.41 l=85.6 ; R1 = 20 kOhm: I_cp*R1 = 3.0 V at code 4
XC1 vz vss sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8 mult=4 m=4 ; C1 = 14.08 pF = 4.6/(2 pi 2.6 MHz R1)
XC2 vc vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6 ; C2 = 0.703 pF = C1/20

* --- vc force to mid-window ----------------------------------------------------
XRf1 vdd vm vss sky130_fd_pr__res_high_po w=1.41 l=45.5 ; upper leg, 10.5 kOhm
XRf2 vm fm vss sky130_fd_pr__res_high_po w=1.41 l=40 ; lower leg, 9.3 kOhm (+ XMf): vm = 0.472 VDD
XMf fm force vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ; divider on only while forced (~90 uA), ~0.1 kOhm
XSf1 vc force vm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; ties vc: Ron ~0.5 kOhm at Vgs 0.9 V
XSf2 vz force vm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ; ties the C1 node: C1 settles without R1, Ron < 1 kOhm at ss

* --- comparator thresholds and bias --------------------------------------------
XRc1 vdd th vss sky130_fd_pr__res_high_po w=0.35 l=123.5 ; 0.275 of the 450 kOhm string
XRc2 th tl vss sky130_fd_pr__res_high_po w=0.35 l=213.5 ; 0.475: th = 0.725 VDD
XRc3 tl vss vss sky130_fd_pr__res_high_po w=0.35 l=112 ; 0.25: tl = 0.25 VDD
XRbp pg vss vss sky130_fd_pr__res_high_po w=0.35 l=200 ; ~4 uA through the PMOS bias diode
XPbd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ; PMOS bias diode
XRbn vdd ng vss sky130_fd_pr__res_high_po w=0.35 l=250 ; ~4 uA through the NMOS bias diode
XNbd ng ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ; NMOS bias diode

* --- near_lo: PMOS-input comparator (threshold 0.25 VDD, 0.43-0.47 V) -------------------------
XPl0 lt pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ; tail ~4 uA
XPl1 la vc lt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ; input vc
XPl2 lo tl lt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ; input threshold
XNl1 la la vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ; mirror load
XNl2 lo la vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ; lo high when vc > tl
XPl3 near_lo lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; output inverter, long: little crowbar current
XNl3 near_lo lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; output inverter

* --- near_hi: NMOS-input comparator (threshold 0.725 VDD, 1.24-1.37 V) -------------------------
XNh0 ht ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ; tail ~4 uA
XNh1 ha th ht vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ; input threshold
XNh2 ho vc ht vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ; input vc
XPh1 ha ha vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ; mirror load
XPh2 ho ha vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ; ho high when vc < th
XPh3 near_hi ho vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; output inverter
XNh3 near_hi ho vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; output inverter

* --- estimated wires -------------------------------------------------------------
Cw_vc vc vss 20f ; estimated wire: 150 um of met2 to the oscillator's varactors
Cw_vz vz vss 10f ; estimated wire: 60 um of met1 along C1
.ends sqc_lpf
