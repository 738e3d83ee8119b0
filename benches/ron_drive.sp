* ==========================================================================
* ron_drive.sp: tail-node capacitance of the oscillator on its drawn cells alone
* ==========================================================================
* sqc_qvco's own netlist (qvco_drive.spice, written by benches/ron.py --drive) with only the
* drawn cells left in it (sqc_qvco_core, sqc_tail_bank: their extractions under signoff), the coils
* from their pi model (sqc_coil.spice, an included model file, opened at RF by the driver) and
* ideal stand-ins for the rest (ron.py names each with its value). At the top tail code, an AC
* current into the n tails (cm1-cm2), then into the p tails (cm3-cm4); the driver reads
* C_tail = 2 Im(Y)/w at 8 GHz, as the schematic run of ron.py does.
.param VSUP=1.8 BAND=15 TAIL=15 COARSE=8 TRIM=32 AMP=14 VC=0.85 CLOAD=25f
.include bench_header.spice
.include bench_cells.spice
.include sqc_coil.spice
.include qvco_drive.spice
Vddq vddq 0 {VSUP}
Vvc vc 0 {VC}
* codes as CMOS levels: bit k of BAND, TAIL, TRIM and AMP (the amplitude code)
Vb0 b0 0 {VSUP*(BAND-2*floor(BAND/2))}
Vb1 b1 0 {VSUP*(floor(BAND/2)-2*floor(BAND/4))}
Vb2 b2 0 {VSUP*(floor(BAND/4)-2*floor(BAND/8))}
Vb3 b3 0 {VSUP*(floor(BAND/8)-2*floor(BAND/16))}
Vtb0 tb0 0 {VSUP*(TAIL-2*floor(TAIL/2))}
Vtb1 tb1 0 {VSUP*(floor(TAIL/2)-2*floor(TAIL/4))}
Vtb2 tb2 0 {VSUP*(floor(TAIL/4)-2*floor(TAIL/8))}
Vtb3 tb3 0 {VSUP*(floor(TAIL/8)-2*floor(TAIL/16))}
* the coarse trim code (sqc_trim_coarse): held at its mid code 8 unless the driver sets COARSE
Vc0 c0 0 {VSUP*(floor(COARSE/1)-2*floor(COARSE/2))}
Vc1 c1 0 {VSUP*(floor(COARSE/2)-2*floor(COARSE/4))}
Vc2 c2 0 {VSUP*(floor(COARSE/4)-2*floor(COARSE/8))}
Vc3 c3 0 {VSUP*(floor(COARSE/8)-2*floor(COARSE/16))}
Vt0 t0 0 {VSUP*(TRIM-2*floor(TRIM/2))}
Vt1 t1 0 {VSUP*(floor(TRIM/2)-2*floor(TRIM/4))}
Vt2 t2 0 {VSUP*(floor(TRIM/4)-2*floor(TRIM/8))}
Vt3 t3 0 {VSUP*(floor(TRIM/8)-2*floor(TRIM/16))}
Vt4 t4 0 {VSUP*(floor(TRIM/16)-2*floor(TRIM/32))}
Vt5 t5 0 {VSUP*(floor(TRIM/32)-2*floor(TRIM/64))}
Va0 a0 0 {VSUP*(floor(AMP/1)-2*floor(AMP/2))}
Va1 a1 0 {VSUP*(floor(AMP/2)-2*floor(AMP/4))}
Va2 a2 0 {VSUP*(floor(AMP/4)-2*floor(AMP/8))}
Va3 a3 0 {VSUP*(floor(AMP/8)-2*floor(AMP/16))}
Va4 a4 0 {VSUP*(floor(AMP/16)-2*floor(AMP/32))}
* sqc_bias's output vbn: what took it (sqc_vref, the core-current DAC) has its stand-in inside
Rvbn vbn 0 1g
XQ ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vddq 0 sqc_qvco_drive
* tank loads, as osc.sp: the buffer's and the rotation-sense flip-flop's inputs
Cl_ip ip 0 {CLOAD}
Cl_in in 0 {CLOAD}
Cl_qp qp 0 {CLOAD}
Cl_qn qn 0 {CLOAD}
Itn xq.cm2 xq.cm1 dc 0 ac 1
Itp xq.cm4 xq.cm3 dc 0 ac 0
.control
op
ac lin 1 8g 8g
let ctail_n = 2*imag(1/(v(xq.cm1)-v(xq.cm2)))/(2*pi*8e9)
print ctail_n
alter itn acmag=0
alter itp acmag=1
ac lin 1 8g 8g
let ctail_p = 2*imag(1/(v(xq.cm3)-v(xq.cm4)))/(2*pi*8e9)
print ctail_p
.endc
.end
