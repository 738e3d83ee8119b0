* ==========================================================================
* osc.sp: the QVCO with its tank loads and the bias cell
* ==========================================================================
* sqc_qvco at one band, tail, trim and amplitude code, vc held by a source, vbn from sqc_bias.
* VSUP is the supply (the header's own vdd parameter is the corner's). IKICK > 0 starts it
* in one rotation sense (KQ = 1: Q lags I; -1: Q leads), a kick of each tank's coil current released at t = 0 (I) and TKQ later (Q); IKICK = 0 leaves the start to
* the driver's seeded noise sources (a balanced start). Analyses come from the driver.
.param VSUP=1.8 BAND=8 TAIL=8 COARSE=8 TRIM=32 AMP=14 VC=0.85 IKICK=10m KQ=1 TKQ=62.5p CLOAD=25f
.include bench_header.spice
.include bench_cells.spice
.options method=trap
.options klu  ; KLU: the same figures as Sparse to every printed digit (doc/benches.md, osc), less CPU a time point
.options noopiter  ; the operating point straight by gmin stepping: KLU's plain Newton first try overflows (design note: KLU's first try)
Vdd vdd 0 {VSUP}
Vddq vddq 0 {VSUP}   ; the qvco's own supply, for its power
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
Xbgr vbg vdd 0 sqc_bgr
Xbias vbg vbn vbp vdd 0 sqc_bias
Va0 a0 0 {VSUP*(floor(AMP/1)-2*floor(AMP/2))}
Va1 a1 0 {VSUP*(floor(AMP/2)-2*floor(AMP/4))}
Va2 a2 0 {VSUP*(floor(AMP/4)-2*floor(AMP/8))}
Va3 a3 0 {VSUP*(floor(AMP/8)-2*floor(AMP/16))}
Va4 a4 0 {VSUP*(floor(AMP/16)-2*floor(AMP/32))}
XQ ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vddq 0 sqc_qvco
* tank loads: the buffer's and the rotation-sense flip-flop's inputs
Cl_ip ip 0 {CLOAD}
Cl_in in 0 {CLOAD}
Cl_qp qp 0 {CLOAD}
Cl_qn qn 0 {CLOAD}
* start: I's coil current released at t = 0, Q's TKQ later, in the sense KQ (open after that)
Ikick_i in ip pwl(0 {IKICK} 2p 0)
Ikick_q qn qp pwl(0 {KQ*IKICK} {TKQ} {KQ*IKICK} {TKQ+2p} 0)
.end
