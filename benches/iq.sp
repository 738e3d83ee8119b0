* ==========================================================================
* iq.sp: I/Q error and duty of one mismatch sample, and its trim search
* ==========================================================================
* The oscillator with its real loads, the detector and the sense flip-flop; the control block
* is the logic's stand-in (sense read, qflip, trim search on the detector's decisions). One
* sample is three runs of this deck on the same netlist and header (the same mismatch): the
* search of chop phase 0 and that of chop phase 1, side by side (PHASE = 0, 1), then the final
* code held from the start (PHASE = -1, TRIM0 = the final code). Each run is one transient.
* Method and timeline: doc/benches.md, section iq.

.param VDD=1.8  ; supply of the corner (the driver sets it)
.param BAND=8  ; main band code; the tail code follows the fixed map
.param TBAND=8  ; tail code (the driver reads it from the map)
.param AMP=14  ; the oscillator's amplitude code (the driver sets the corner's, qvco_lib.amp_code)
.param IBIAS=50u  ; the bias stand-in's unit current (the driver sets the corner's, sqc_env.unit_bias)
.param VC=0.85  ; control voltage, mid-window
.param KQ=10m  ; start kick of Q's coil: +10m starts Q lagging I, -10m leading
.param LMM_I=0  ; coil mismatch of core I's main coil (fraction of L)
.param LMM_Q=0  ; coil mismatch of core Q's main coil
.param TRIM0=32  ; trim code from the start: 32 (mid, the untrimmed state) or the final code
.param PHASE=0  ; the chop phase this run searches (0, 1), or -1: the final code's run
.param DIR=1  ; 1: the chop-0 decision is 1 below the flip code (trim raises C on I)
.param TSTEP=5p  ; largest time step: 50 a cycle
.param T_SENSE=4n  ; the sequencer stand-in reads sense, sets qflip = not sense
.param T_SEARCH=4.5n  ; first trim step (just after a decision edge of clk)
.param NWAIT=2  ; reference cycles a trim step (a decision at the last edge read)
.param T_RANGE=6n  ; at each end of the trim code (0, 63): settling and a window
.param RANGE=1  ; final code's run: 1 visits the trim code's ends after its window (the reach)
.param TSTOP=120n  ; end of the run (the driver sets it from the run's timeline)
.param C_SER=50f  ; serialiser clock input and its wire, each output (datasheet)

.csparam vddv={VDD}
.csparam tsense={T_SENSE}
.csparam tsearch={T_SEARCH}
.csparam tdec={NWAIT*8n}
.csparam phase={PHASE}
.csparam tc0={T_SEARCH+NWAIT*8n-0.5n}
.csparam trange={T_RANGE}
.csparam do_range={RANGE}
.csparam dir={DIR}

.include bench_header.spice
.include bench_cells.spice
.options method=trap
.options klu  ; KLU: the same figures as Sparse (to 1e-4 deg), 13-19 % less CPU (doc/benches.md, iq)

Vdd vdd 0 {VDD}
* stand-in for sqc_bias: its unit current at the corner (IBIAS, the driver's sqc_env.unit_bias)
* into the diode-connected unit nfet (the project's convention), with a 1 pF hold capacitor
Ibias 0 vbn {IBIAS}
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Cvbn vbn 0 1p

*--- the oscillator: band and tail codes, trim bits (set by the control block), vc held
Vb3 b3 0 {VDD*(floor(BAND/8)-2*floor(BAND/16))}
Vb2 b2 0 {VDD*(floor(BAND/4)-2*floor(BAND/8))}
Vb1 b1 0 {VDD*(floor(BAND/2)-2*floor(BAND/4))}
Vb0 b0 0 {VDD*(BAND-2*floor(BAND/2))}
Vtb3 tb3 0 {VDD*(floor(TBAND/8)-2*floor(TBAND/16))}
Vtb2 tb2 0 {VDD*(floor(TBAND/4)-2*floor(TBAND/8))}
Vtb1 tb1 0 {VDD*(floor(TBAND/2)-2*floor(TBAND/4))}
Vtb0 tb0 0 {VDD*(TBAND-2*floor(TBAND/2))}
Va0 a0 0 {VDD*(floor(AMP/1)-2*floor(AMP/2))}
Va1 a1 0 {VDD*(floor(AMP/2)-2*floor(AMP/4))}
Va2 a2 0 {VDD*(floor(AMP/4)-2*floor(AMP/8))}
Va3 a3 0 {VDD*(floor(AMP/8)-2*floor(AMP/16))}
Va4 a4 0 {VDD*(floor(AMP/16)-2*floor(AMP/32))}
* trim code: one level (the code's value in volts, set by the control block), decoded into
* the six bits as the logic's register drives them
Vtcode tcode 0 dc {TRIM0}
Bt5 t5 0 V = {VDD}*(floor((v(tcode)+0.25)/32) - 2*floor((v(tcode)+0.25)/64))
Bt4 t4 0 V = {VDD}*(floor((v(tcode)+0.25)/16) - 2*floor((v(tcode)+0.25)/32))
Bt3 t3 0 V = {VDD}*(floor((v(tcode)+0.25)/8) - 2*floor((v(tcode)+0.25)/16))
Bt2 t2 0 V = {VDD}*(floor((v(tcode)+0.25)/4) - 2*floor((v(tcode)+0.25)/8))
Bt1 t1 0 V = {VDD}*(floor((v(tcode)+0.25)/2) - 2*floor((v(tcode)+0.25)/4))
Bt0 t0 0 V = {VDD}*(floor(v(tcode)+0.25) - 2*floor((v(tcode)+0.25)/2))
Vvc vc 0 {VC}
XQ ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vdd 0 sqc_qvco

* start: a current through each main coil in the operating point, released at t = 0 (I) and
* a quarter period later (Q, sign KQ sets the rotation sense); open circuits afterwards
Ikick_i in ip pwl(0 10m 2p 0)
Ikick_q qn qp pwl(0 {KQ} 62.5p {KQ} 64.5p 0)

*--- the buffers with their real loads: the same cell for I and Q; the divider's first stage
*    on the I predriver and its identical dummy on Q (design review P2)
Xbi ip in i ib ipp ipn 0 vbn vdd 0 sqc_buf
Xbq qp qn q qb qpp qpn qflip vbn vdd 0 sqc_buf
Xdiv ipp ipn d1p d1n vbn vdd 0 sqc_div2_cml
Xdummy qpp qpn d2p d2n vbn vdd 0 sqc_div2_cml
Cser_i i 0 {C_SER}
Cser_ib ib 0 {C_SER}
Cser_q q 0 {C_SER}
Cser_qb qb 0 {C_SER}

*--- the sense flip-flop on the tanks, the detector on the buffer outputs
Xsense ip in qp qn sense vbn vdd 0 sqc_qsense
Xdet i ib q qb chop clk dec vbn vdd 0 sqc_iqdet
* the reference clock as the detector sees it: 125 MHz, 30 ps edges, rising 0.5 ns before
* each trim step
Vclk clk 0 pulse(0 {VDD} {T_SEARCH-0.5n-8n*floor((T_SEARCH-0.5n)/8n)} 30p 30p 3.97n 8n)
* logic outputs held by the control block
Vqflip qflip 0 dc 0
Vchop chop 0 dc 0

.save v(i) v(ib) v(q) v(qb) v(ip) v(in) v(qp) v(qn) v(dec) v(sense) v(tcode) v(vbn)
.tran {TSTEP} {TSTOP} 0 {TSTEP}

.control
* --- the logic's stand-in; every step pauses the one transient, sets the logic's outputs
*     (alter) and resumes it
let vdd_v = vddv
stop when time > $&tsense
run
* sense: qflip = not sense (the outputs then run I, Q, Ib, Qb)
let sense_rd = v(sense)[length(time)-1] gt vdd_v/2
let qflip_v = (1 - sense_rd)*vdd_v
alter vqflip dc = $&qflip_v
print sense_rd
if phase > -0.5
  * trim search in chop phase PHASE: a binary search over the 6-bit code from code 0; the
  * decision of the last clk edge of each step (read 0.5 ns after it) keeps or drops the
  * trial bit
  delete all
  stop when time > $&tsearch
  resume
  let chop_v = phase*vdd_v
  alter vchop dc = $&chop_v
  let tnext = tsearch
  let k = 6*phase
  let code = 0
  let bit = 32
  while bit > 0.5
    let trial = code + bit
    alter vtcode dc = $&trial
    let tnext = tnext + tdec
    delete all
    stop when time > $&tnext
    resume
    let dv = v(dec)[length(time)-1]
    let dd = dv gt vdd_v/2
    let amb = (dv gt 0.2*vdd_v) and (dv lt 0.8*vdd_v)
    * keep the bit while the trial code is still below the flip in this chop phase
    let below = (dd eq dir)
    if phase > 0.5
      let below = (dd ne dir)
    end
    if below
      let code = trial
    end
    echo step $&k ph $&phase trial $&trial dec $&dd amb $&amb t $&tnext
    let k = k + 1
    let bit = bit/2
  end
  * the last step's decision edge is the end of the run (TSTOP): no resume after it, which
  * would start the transient again
  let flip = code
  print flip
else
  * the final code, held from the start (TRIM0); its window ends at t_c0, the time the
  * untrimmed window ends in the search runs; then the trim range: the code's ends,
  * T_RANGE each
  let t_c0 = tc0
  let t_c63 = t_c0 + trange
  if do_range > 0.5
    delete all
    stop when time > $&t_c0
    resume
    alter vtcode dc = 0
    delete all
    stop when time > $&t_c63
    resume
    alter vtcode dc = 63
  end
  print t_c0 t_c63
  delete all
  resume
end
let t_end = time[length(time)-1]
print t_end
wrdata iq.txt v(i) v(ib) v(q) v(qb) v(ip) v(in) v(qp) v(qn) v(dec) v(tcode) v(vbn)
.endc
.end
