* ==========================================================================
* sqc_idac: the oscillator's core-current DAC (the amplitude code)
* ==========================================================================
* Ports: out (the core's n centre-tap node, to be sunk), a4..a0 (amplitude code, CMOS levels,
* a4 the MSB), vbn (the bias cell's unit nfet gate), vss.
* Code width 5 bits; current per LSB 2 units of vbn's unit current (100 uA at 50 uA), on top of
* 24 always-on units: I = (24 + 2 * code) * I_unit, 1.2 mA at code 0 to 4.3 mA at code 31.
* The logic sets, at start-up, the largest code whose swing keeps device stress within 1.90 V
* with this DAC still saturated (the edge of triode): codes 1-27 over the corners and crossings
* with sqc_bias's unit current (osc.py --amp-search; qvco_lib.AMP_CODE), i.e. the code absorbs the
* unit current's 32-82 uA spread (design note: The oscillator's second cut, a study of two regimes).
* Every unit is the project's unit nfet (w=4 l=0.5 on vbn), so a unit mirrors I_unit; a bit's
* units sit under a series switch nfet whose gate is the code bit.
.subckt sqc_idac out a4 a3 a2 a1 a0 vbn vss
* base: 24 units always on, under the lowest code in use (26 units at ss, 125 C, res low)
XMb0 out vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=24 m=24
* bit k: 2^(k+1) units under a switch whose gate is a_k. Switch lvt, 2.5 um a unit: its drop a
* small share of the units' saturation voltage; off, it opens the bit (no current, no leak path)
XMa0 out a0 s0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XMu0 s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=2 m=2
XMa1 out a1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
XMu1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4
XMa2 out a2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
XMu2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=8 m=8
XMa3 out a3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
XMu3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=16 m=16
XMa4 out a4 s4 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
XMu4 s4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=32 m=32
.ends sqc_idac
