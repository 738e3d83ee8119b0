* sqc_top: the whole sanquadclock clock generator at transistor level (parent, instances only).
* ref 125 MHz in; I, Ib, Q, Qb out (CML, 50 fF serialiser loads outside); the logic's controls are ports:
*   b3..b0 band, tb3..tb0 tail code (the fixed map of spice/sqc_tail_map.txt), c3..c0 and t5..t0 the I/Q trim's coarse and fine codes,
*   a4..a0 the oscillator's amplitude code (core-current DAC),
*   qflip (Q polarity: qflip = not sense), force (vc to mid-window, pump off during band search),
*   cp_en, ic2..ic0 (pump current code), chop (detector's Q/Qb swap); observed: dec, sense, pk,
*   near_lo, near_hi, d16 (divide-by-16 tap for the band-search counter), fb, vc.
.subckt sqc_top ref i ib q qb b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 qflip force cp_en
+ ic2 ic1 ic0 chop dec sense pk near_lo near_hi d16 fb vc vdd vss
* bias: the bandgap (vbg) and the constant-swing bias (vbg over a replica of the CML loads): vbn/vbp
* to every CML tail and the oscillator's current source
Xbgr vbg vdd vss sqc_bgr
Xbias vbg vbn vbp vdd vss sqc_bias
* oscillator: core I on tip/tin, core Q on tqp/tqn
Xvco tip tin tqp tqn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vdd vss sqc_qvco
* output buffers: the same cell for I and Q (matched delay); I's polarity select tied off
Xbufi tip tin i ib ipp ipn vss vbn vdd vss sqc_buf
Xbufq tqp tqn q qb qpp qpn qflip vbn vdd vss sqc_buf
* feedback divider on the I predriver; the Q predriver carries an identical dummy (design review P2)
Xdiv ipp ipn d16 fb vbn vdd vss sqc_divider
Xdummy qpp qpn dum_p dum_n vbn vdd vss sqc_div2_cml
* rotation sense taps the tanks, before the Q polarity selector (qflip is a function of sense alone)
Xsense tip tin tqp tqn sense vbn vdd vss sqc_qsense
* peak detector on the tanks (core I's, an equal dummy on Q's): pk = 1 when the swing is over the
* target that keeps device stress; the logic's amplitude step sets the DAC code a4..a0 from it
Xpk tip tin tqp tqn pk vbn vdd vss sqc_pkdet
* I/Q detector on the buffer outputs, one decision per reference edge
Xdet i ib q qb chop ref dec vbn vdd vss sqc_iqdet
* loop: PFD, pump, filter
Xpfd ref fb up upb dn dnb vdd vss sqc_pfd
Xcp up upb dn dnb vc cp_en ic2 ic1 ic0 vdd vss sqc_cp
Xlpf vc force near_lo near_hi vdd vss sqc_lpf
.ends sqc_top
