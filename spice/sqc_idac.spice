* ==========================================================================
* sqc_idac: the oscillator's core-current DAC (the amplitude code)
* ==========================================================================
* Ports: out (the core's n centre-tap node, to be sunk), a4..a0 (amplitude code, CMOS levels,
* a4 the MSB), vbn (the bias cell's unit nfet gate), vdd, vss.
* I = (24 + 2 * code) * I_unit, I_unit the bias cell's unit current (50 uA at tt).
* Low-overdrive units: vbn's unit nfet (w=4 l=0.5) leaves its units 0.23 V of saturation voltage
* at ss; here a local mirror copies two unit currents through a pfet mirror into a diode of the
* DAC's own unit (w=64 l=1, 8 x the unit's W/L), and each DAC unit carries one unit current at
* that overdrive: 0.086 V of saturation voltage at ss (design note: The core-current DAC's
* headroom at ss).
.subckt sqc_idac out a4 a3 a2 a1 a0 vbn vdd vss
* --- the local reference: two unit currents from vbn, mirrored into the DAC's own diode
XMr pr vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=2 m=2 ; two of the bias cell's unit nfet: 2 I_unit; its drain near vbn (the bias diode's) keeps the copy exact
XPd pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 mult=2 m=2 ; lvt diode: its foot 0.03-0.1 V over vbn at tt, ss, ff, so XMr copies the bias diode at its drain voltage; l=4 for little drain error against XPm
XPm g pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 mult=2 m=2 ; the mirror's output: 2 I_unit into the DAC's diode
XRl g x vss sky130_fd_pr__res_high_po w=0.69 l=6.5 ; level shift 2 I_unit x R: I_unit is vbg over a res_high_po replica, so the drop holds ~0.35 V at every corner; the diode's drain sits at the DAC's drain
XMl x g vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=2 m=2 ; the DAC's diode: two DAC units
XRf g gf vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 ; ~20 kOhm: with the units' gates (~100 pF) a low-pass (~80 kHz) on the reference's noise, which the units multiply by 43
* --- base: 24 units always on
XMb0 out gf vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=24 m=24
* bit k: 2^(k+1) units under a switch whose gate is a_k. Switch lvt, 5 um a unit: a few mV of
* drop, a small share of the units' margin; off, it opens the bit (no current, no leak path)
XMa0 out a0 s0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
XMu0 s0 gf vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=2 m=2
XMa1 out a1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
XMu1 s1 gf vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=4 m=4
XMa2 out a2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XMu2 s2 gf vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=8 m=8
XMa3 out a3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
XMu3 s3 gf vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=16 m=16
XMa4 out a4 s4 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15
XMu4 s4 gf vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=32 m=32
.ends sqc_idac
