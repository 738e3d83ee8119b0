* ==========================================================================
* sqc_idac: the oscillator's core-current DAC (the amplitude code)
* ==========================================================================
* Ports: out (the core's n centre-tap node, to be sunk), a4..a0 (amplitude code, CMOS levels,
* a4 the MSB), vbn (the bias cell's unit nfet gate), vdd (the local reference's supply), vss.
* I = (24 + 2 * code) * I_unit, I_unit the bias cell's unit current (50 uA at tt): 1.2 mA at
* code 0 to 4.3 mA at code 31. The logic sets, at start-up, the largest code whose tank swing
* stays under sqc_pkdet's threshold.
* Low-overdrive units: a unit nfet on vbn (w=4 l=0.5) leaves 0.23 V of saturation voltage at ss,
* more than the n centre tap has there, and at l=0.5 its current falls 8-15 % at that tap's
* 0.15-0.3 V. Here two unit currents from vbn are mirrored by a pfet pair into a local diode of
* the DAC's own unit (w=128 l=1, 16 x the unit's W/L), whose drain a resistor holds near the
* DAC's own drain; every DAC unit carries one unit current at that diode's overdrive. The units'
* gates take the diode's voltage through a low-pass (XRf and their own ~100 pF), so that the
* reference's noise, which the units multiply by 43, reaches the core only below ~80 kHz
* (design note: The core-current DAC left saturation at ss).
* Measured (`SQC_CORNER=<c> python3 benches/idac.py --code <code>`, the devices of commit 6029d6f):
* saturation voltage 0.071 / 0.087 / 0.059 V at tt / ss / ff (the bias's unit nfet: 0.184 /
* 0.230 / 0.152); current over (24 + 2 code) I_unit 0.98-1.02 at tt and ff and 0.99-1.03 at ss
* with out at 0.15-0.30 V, 0.92-0.95 at 0.10 V; the reference takes 0.29-0.45 mW; the current
* settles in 7.7-9.3 us after vbn; own output noise 78-85 pA/sqrt(Hz) at 1 MHz (the old cell
* 59-84), 1.0-1.1 nA at 100 kHz (0.14-0.21); with the bias chain's noise, 84-91 pA at 1 MHz
* (the old cell 206-236: vbn reaches the units through the low-pass).
.subckt sqc_idac out a4 a3 a2 a1 a0 vbn vdd vss
* --- the local reference: two unit currents from vbn, mirrored into the DAC's own diode
XMr pr vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=2 m=2 ; two of the bias cell's unit nfet: 2 I_unit, its drain near vbn as the bias diode's, so the copy is exact
XPd pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 mult=2 m=2 ; lvt diode at 2 I_unit: its foot sits 0.04-0.09 V over vbn at tt, ss and ff (XMr's drain as the bias diode's); l=4: little drain error against XPm
XPm g pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 mult=2 m=2 ; the mirror's output: 2 I_unit into the local diode; its drain 0.3 V under XPd's costs 0.5 % at l=4
XRl g x vss sky130_fd_pr__res_high_po w=0.69 l=6.5 ; level shift, ~3.5 kOhm: 2 I_unit R is ~0.35 V at every corner (I_unit is vbg over the bias's res_high_po replica), so XMl's drain sits at 0.19-0.28 V, where the n centre tap runs, not at its gate
XMl x g vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=2 m=2 ; the local diode: two DAC units at 2 I_unit
XRf g gf vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 ; ~20 kOhm: with the units' gates (~100 pF) a low-pass near 80 kHz on the reference's and vbn's noise; it sets the DAC's start-up, ~9 us to 1 % (the cost)
* --- base: 24 units always on. Unit w=128 l=1: 0.087 V of saturation voltage at ss (0.230 for the
*     bias's unit nfet); l=1 rather than 0.5 for a lower output conductance
XMb0 out gf vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 mult=24 m=24
* bit k: 2^(k+1) units under a switch whose gate is a_k. Switch lvt, 5 um a unit: a few mV of
* drop against the units' margin; off, it opens the bit (no current, no leak path)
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
