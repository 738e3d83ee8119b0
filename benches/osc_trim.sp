* ==========================================================================
* osc_trim.sp: the I/Q trim's large-signal tank capacitance, the tanks driven
* ==========================================================================
* sqc_qvco at band 8 with its coils opened at RF (the driver's qvco_lib.open_coils), its tanks
* driven by ideal sinusoids at the oscillator's own frequency, differential peak AD and common
* mode CM (the osc bench's band-8 run at trim {8, 32}): core I from its zero crossing at t = 0,
* core Q a quarter period later, each ramped in over its first period. The pairs carry no channel
* current: each tail node is held at the pair's lower (n) or upper (p) tank node, so the device
* that is on has no drain-source voltage and the other has its gate below its threshold. A tank
* source's current is then what the tank's capacitors, banks, varactors, trim and wiring draw at
* that swing. The driver sets the codes (alter) and reads each tank's fundamental current in
* quadrature with its voltage over one period: C = b1 / (omega AD), every code from its own
* operating point. vbn from the stand-in (sqc_env.unit_bias): the bias cell's own operating point
* took 1,660 Newton iterations a code (gmin stepping), the stand-in 69.
.param VSUP=1.8 BAND=8 TAIL=8 COARSE=8 TRIM=32 AMP=14 VC=0.85 CM=0.9 AD=1.6 F0=4e9 IBIAS=50u CLOAD=25f
.include bench_header.spice
.include bench_cells.spice
.options method=trap
.options klu  ; as osc.sp
.options noopiter  ; as osc.sp: the operating point straight by gmin stepping
Vdd vdd 0 {VSUP}
Vvc vc 0 {VC}
* codes as CMOS levels: bit k of BAND, TAIL, COARSE, TRIM and AMP
Vb0 b0 0 {VSUP*(BAND-2*floor(BAND/2))}
Vb1 b1 0 {VSUP*(floor(BAND/2)-2*floor(BAND/4))}
Vb2 b2 0 {VSUP*(floor(BAND/4)-2*floor(BAND/8))}
Vb3 b3 0 {VSUP*(floor(BAND/8)-2*floor(BAND/16))}
Vtb0 tb0 0 {VSUP*(TAIL-2*floor(TAIL/2))}
Vtb1 tb1 0 {VSUP*(floor(TAIL/2)-2*floor(TAIL/4))}
Vtb2 tb2 0 {VSUP*(floor(TAIL/4)-2*floor(TAIL/8))}
Vtb3 tb3 0 {VSUP*(floor(TAIL/8)-2*floor(TAIL/16))}
Vc0 c0 0 {VSUP*(COARSE-2*floor(COARSE/2))}
Vc1 c1 0 {VSUP*(floor(COARSE/2)-2*floor(COARSE/4))}
Vc2 c2 0 {VSUP*(floor(COARSE/4)-2*floor(COARSE/8))}
Vc3 c3 0 {VSUP*(floor(COARSE/8)-2*floor(COARSE/16))}
Vt0 t0 0 {VSUP*(TRIM-2*floor(TRIM/2))}
Vt1 t1 0 {VSUP*(floor(TRIM/2)-2*floor(TRIM/4))}
Vt2 t2 0 {VSUP*(floor(TRIM/4)-2*floor(TRIM/8))}
Vt3 t3 0 {VSUP*(floor(TRIM/8)-2*floor(TRIM/16))}
Vt4 t4 0 {VSUP*(floor(TRIM/16)-2*floor(TRIM/32))}
Vt5 t5 0 {VSUP*(floor(TRIM/32)-2*floor(TRIM/64))}
Va0 a0 0 {VSUP*(AMP-2*floor(AMP/2))}
Va1 a1 0 {VSUP*(floor(AMP/2)-2*floor(AMP/4))}
Va2 a2 0 {VSUP*(floor(AMP/4)-2*floor(AMP/8))}
Va3 a3 0 {VSUP*(floor(AMP/8)-2*floor(AMP/16))}
Va4 a4 0 {VSUP*(floor(AMP/16)-2*floor(AMP/32))}
* stand-in for sqc_bias: the unit current into the diode-connected unit nfet
Ibias vdd vbn {IBIAS}
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
* the tanks: I from t = 0, Q from a quarter period later, each from its zero crossing
Bip ip 0 V = {CM} + {AD/2}*min(1, time*{F0})*sin(2*pi*{F0}*time)
Bin in 0 V = {CM} - {AD/2}*min(1, time*{F0})*sin(2*pi*{F0}*time)
Bqp qp 0 V = {CM} + {AD/2}*min(1, max(0, time*{F0}-0.25))*sin(2*pi*({F0}*time-0.25))
Bqn qn 0 V = {CM} - {AD/2}*min(1, max(0, time*{F0}-0.25))*sin(2*pi*({F0}*time-0.25))
* the pairs held off: n tails at the lower tank node, p tails at the upper
Bcm1 xq.cm1 0 V = min(v(ip), v(in))
Bcm2 xq.cm2 0 V = min(v(qp), v(qn))
Bcm3 xq.cm3 0 V = max(v(ip), v(in))
Bcm4 xq.cm4 0 V = max(v(qp), v(qn))
XQ ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vdd 0 sqc_qvco
* tank loads: the buffer's and the rotation-sense flip-flop's inputs (as osc.sp)
Cl_ip ip 0 {CLOAD}
Cl_in in 0 {CLOAD}
Cl_qp qp 0 {CLOAD}
Cl_qn qn 0 {CLOAD}
.end
