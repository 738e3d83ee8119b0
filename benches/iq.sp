* ==========================================================================
* iq.sp: I/Q error and duty of one mismatch sample, and its trim search
* ==========================================================================
* The oscillator with its real loads, the detector and the sense flip-flop; the control block
* is the logic's stand-in (sense read, qflip, the trim search of rtl/sqc_trim.sv on the
* detector's decisions). One sample is two runs of this deck on the same netlist and header
* (the same mismatch): the search (SEARCH = 1: the coarse search, chop phase 0's fine binary
* search, chop phase 1's walk, both phases' fine ends and the coarse reference reading, in one
* transient), then the final code held from the start (SEARCH = 0, CC0 and TRIM0 the final
* code; no such run where that code is {8, 32}: the search run holds it from the start past
* that run's window). Each run is one transient. Method and timeline: doc/benches.md, section iq.

.param VDD=1.8  ; supply of the corner (the driver sets it)
.param BAND=8  ; main band code; the tail code follows the fixed map
.param TBAND=8  ; tail code (the driver reads it from the map)
.param AMP=14  ; the oscillator's amplitude code (the driver sets the corner's, qvco_lib.amp_code)
.param IBIAS=50u  ; the bias stand-in's unit current (the driver sets the corner's, sqc_env.unit_bias)
.param VC=0.85  ; control voltage, mid-window
.param KQ=10m  ; start kick of Q's coil: +10m starts Q lagging I, -10m leading
.param LMM_I=0  ; coil mismatch of core I's main coil (fraction of L)
.param LMM_Q=0  ; coil mismatch of core Q's main coil
.param TRIM0=32  ; fine trim code from the start: 32 (the untrimmed state) or the final code's
.param CC0=8  ; coarse trim code from the start: 8 (the untrimmed state) or the final code's
.param H=0  ; the coarse trials' fine code is 32 + H (rtl/sqc_trim.sv's parameter H; the driver sets it)
.param VREF_A=1  ; the coarse reference v_ref: the design's v = D0 - D1 below both flips (the logic's V_BELOW)
.param SEARCH=1  ; 1: the search run; 0: the final code's run
.param DIR=1  ; 1: the chop-0 decision is 1 below the flip code (trim raises C on I)
.param TSTEP=8p  ; largest time step: 31 a 4 GHz cycle (tt sample 2 against 1.25 ps: the same final
*                   code and flips, its lag 0.016 deg and the untrimmed 0.06 deg off; doc/benches.md, iq)
.param RHO_A=1  ; the creep's envelope after a code step, rho(t) = RHO_A exp(-t/RHO_T1) +
.param RHO_T1=6.4n  ; RHO_B exp(-t/RHO_T2): the fast part at ss (the ringing) and the slow part,
.param RHO_B=0.35  ; the largest fitted at tt, ss and ff with the slowest time constant (design
.param RHO_T2=30n  ; note: the iq bench's CPU, what the search's timeline can give up)
.param END_MAX=12  ; reference cycles from a jump at most before a fine end's reading
.param T_SENSE=4n  ; the sequencer stand-in reads sense, sets qflip = not sense
.param T_SEARCH=4.5n  ; first trim step (just after a decision edge of clk)
.param NWAIT=2  ; reference cycles a trim step (a decision at the last edge read)
.param NREAD=1  ; reference cycles from the chop switch to chop 1's first reading (the code held)
.param SLACK=5  ; decisions the walk may take beyond the binary search's six after that reading
.param JUMP_SETTLED=2  ; codes: a reading is settled when its code and the one before lie this near theirs
.param FAR=4  ; codes: a settled reading that puts the crossing this far sends the walk there
.param TSTOP=120n  ; end of the run (the driver sets it from the run's timeline)
.param C_SER=50f  ; serialiser clock input and its wire, each output (datasheet)

.csparam vddv={VDD}
.csparam tsense={T_SENSE}
.csparam tsearch={T_SEARCH}
.csparam tdec={NWAIT*8n}
.csparam search={SEARCH}
.csparam tread={NREAD*8n}
.csparam slack={SLACK}
.csparam jsettled={JUMP_SETTLED}
.csparam far={FAR}
.csparam tc0={T_SEARCH+NWAIT*8n-0.5n}
.csparam ftrial={32+H}
.csparam vrefa={VREF_A}
.csparam rhoa={RHO_A}
.csparam rhot1={RHO_T1}
.csparam rhob={RHO_B}
.csparam rhot2={RHO_T2}
.csparam endmax={END_MAX*8n}
.csparam dir={DIR}

.include bench_header.spice
.include bench_cells.spice
.options method=trap
.options klu  ; KLU: the same figures as Sparse (to 1e-4 deg), 13-19 % less CPU (doc/benches.md, iq)
.options rshunt=1e12  ; 1 TOhm from every node to ground (1 pA a volt, as pfdcp_cp.sp): without it
* the operating point was singular at the detector (ngspice named the drain of sqc_iqdet's XM2h),
* gmin stepping found one, and the final code's run then stopped at 2e-14 s (tt samples 1 and 9
* by hand; 13 of the 30 samples gave no figure in 20dc25a's CI; design note: iq samples stop at
* the start of the final code's run)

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
* trim code: the coarse and the fine code, each one level (the code's value in volts, set by
* the control block), decoded into its bits as the logic's register drives them
Vccode ccode 0 dc {CC0}
Bc3 c3 0 V = {VDD}*(floor((v(ccode)+0.25)/8) - 2*floor((v(ccode)+0.25)/16))
Bc2 c2 0 V = {VDD}*(floor((v(ccode)+0.25)/4) - 2*floor((v(ccode)+0.25)/8))
Bc1 c1 0 V = {VDD}*(floor((v(ccode)+0.25)/2) - 2*floor((v(ccode)+0.25)/4))
Bc0 c0 0 V = {VDD}*(floor(v(ccode)+0.25) - 2*floor((v(ccode)+0.25)/2))
Vtcode tcode 0 dc {TRIM0}
Bt5 t5 0 V = {VDD}*(floor((v(tcode)+0.25)/32) - 2*floor((v(tcode)+0.25)/64))
Bt4 t4 0 V = {VDD}*(floor((v(tcode)+0.25)/16) - 2*floor((v(tcode)+0.25)/32))
Bt3 t3 0 V = {VDD}*(floor((v(tcode)+0.25)/8) - 2*floor((v(tcode)+0.25)/16))
Bt2 t2 0 V = {VDD}*(floor((v(tcode)+0.25)/4) - 2*floor((v(tcode)+0.25)/8))
Bt1 t1 0 V = {VDD}*(floor((v(tcode)+0.25)/2) - 2*floor((v(tcode)+0.25)/4))
Bt0 t0 0 V = {VDD}*(floor(v(tcode)+0.25) - 2*floor((v(tcode)+0.25)/2))
Vvc vc 0 {VC}
XQ ip in qp qn vc b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 vbn vdd 0 sqc_qvco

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

* the comparator's input (the detector's filtered product, cp - cn): the walk reads it
.save v(i) v(ib) v(q) v(qb) v(ip) v(in) v(qp) v(qn) v(dec) v(sense) v(tcode) v(ccode) v(vbn) v(xdet.cp) v(xdet.cn)
.tran {TSTEP} {TSTOP} 0 {TSTEP}

.control
* --- the logic's stand-in; every step pauses the one transient, sets the logic's outputs
*     (alter) and resumes it. A reading is the decision of the clk edge that ends its wait,
*     read 0.5 ns after it, with the comparator's input x = cp - cn averaged over the
*     nanosecond before that edge (clk low: the comparator precharges, its input is quiet).
*     The wait is NWAIT cycles after a code change and NREAD after a chop change at a held code.
let vdd_v = vddv
stop when time > $&tsense
run
* sense: qflip = not sense (the outputs then run I, Q, Ib, Qb)
let sense_rd = v(sense)[length(time)-1] gt vdd_v/2
let qflip_v = (1 - sense_rd)*vdd_v
alter vqflip dc = $&qflip_v
print sense_rd
if search > 0.5
  * the untrimmed window: code {8, 32}, chop 0, up to the decision edge NWAIT cycles after
  * tsearch; the coarse search starts there
  let tnext = tsearch + tdec
  delete all
  stop when time > $&tnext
  resume
  let k = 0
  let ch = 0
  let chop_v = 0
  * --- coarse (sqc_trim.sv step 1): trials c = t + 2^bit - 1 at fine code 32 + H, kept when the
  *     reading of both chop phases, v = D0 - D1, equals v_ref, the design's sign below both
  *     flips (the logic's V_BELOW; VREF_A from the driver): nothing is read at the trim's bottom
  *     end, where the cores slip at ss (design note: the coarse reference from the design).
  *     Each trial reads the chop phase in force first; where that decision differs from
  *     v_ref's in its phase, v cannot equal v_ref and the other phase is not read (the
  *     logic's outcome is the same).
  let vra = vrefa
  let r0 = 0
  let r1 = 0
  if vra gt 0.5
    let r0 = 1
  end
  if vra lt -0.5
    let r1 = 1
  end
  let ftr = ftrial
  alter vtcode dc = $&ftr
  let tc = 0
  let cb = 8
  let j = 0
  while cb gt 0.5
    let ctr = tc + cb - 1
    alter vccode dc = $&ctr
    let tnext = tnext + tdec
    let nread = 0
    let other = 1
    let dq0 = -1
    let dq1 = -1
    while other gt 0.5
      delete all
      stop when time > $&tnext
      resume
      let dv = v(dec)[length(time)-1]
      let dd = dv gt vdd_v/2
      let amb = (dv gt 0.2*vdd_v) and (dv lt 0.8*vdd_v)
      let ta = tnext - 1.5n
      let tb = tnext - 0.5n
      meas tran xcp avg v(xdet.cp) from=$&ta to=$&tb
      meas tran xcn avg v(xdet.cn) from=$&ta to=$&tb
      let xr = xcp - xcn
      echo cstep $&j ph $&ch cc $&ctr fc $&ftr dec $&dd amb $&amb t $&tnext x $&xr
      let nread = nread + 1
      if ch gt 0.5
        let dq1 = dd
      else
        let dq0 = dd
      end
      let other = 0
      if nread lt 1.5
        let other = 1
        if abs(vra) gt 0.5
          if (ch lt 0.5) and (dd ne r0)
            let other = 0
          end
          if (ch gt 0.5) and (dd ne r1)
            let other = 0
          end
        end
      end
      if other gt 0.5
        let ch = 1 - ch
        let chop_v = ch*vdd_v
        alter vchop dc = $&chop_v
        let tnext = tnext + tread
      end
    end
    let keep = 0
    if nread gt 1.5
      let keep = ((dq0 - dq1) eq vra)
    end
    if keep gt 0.5
      let tc = tc + cb
    end
    let cb = cb/2
    let j = j + 1
  end
  let kc = tc
  print kc
  * --- fine, chop phase 0 (sqc_trim.sv step 2) at the coarse code kc: the logic's binary search
  *     over the 6-bit code from code 0; the decision of the last clk edge of each step keeps
  *     or drops the trial bit. Its fine ends are read after chop phase 1's walk (below).
  alter vccode dc = $&kc
  if ch gt 0.5
    let ch = 0
    let chop_v = 0
    alter vchop dc = $&chop_v
  end
  let code = 0
  let bit = 32
  * sums of the least-squares line x(code) over chop 0's readings: its slope s0
  let n_s = 0
  let sc = 0
  let sx = 0
  let scc = 0
  let scx = 0
  let x_b0 = 0
  let x_a0 = 0
  let got_b0 = 0
  let got_a0 = 0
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
    let ta = tnext - 1.5n
    let tb = tnext - 0.5n
    meas tran xcp avg v(xdet.cp) from=$&ta to=$&tb
    meas tran xcn avg v(xdet.cn) from=$&ta to=$&tb
    let xr = xcp - xcn
    let n_s = n_s + 1
    let sc = sc + trial
    let sx = sx + xr
    let scc = scc + trial*trial
    let scx = scx + trial*xr
    * keep the bit while the trial code is still below the flip; the codes read below rise and
    * those read above fall, so the last of each are the flip code and the next
    let below = (dd eq dir)
    if below
      let code = trial
      let x_b0 = xr
      let got_b0 = 1
    else
      let x_a0 = xr
      let got_a0 = 1
    end
    echo step $&k ph 0 trial $&trial dec $&dd amb $&amb t $&tnext x $&xr r 0 how 0
    let k = k + 1
    let bit = bit/2
  end
  let flip = code
  print flip
  * --- the comparator's threshold in x, bracketed by chop 0's readings at the flip code and
  *     the next (half a code of the slope past the one that exists at an end of the trim)
  let s0 = (n_s*scx - sc*sx)/(n_s*scc - sc*sc)
  if got_b0 and got_a0
    let vth = (x_b0 + x_a0)/2
  else
    if got_b0
      let vth = x_b0 + s0/2
    else
      let vth = x_a0 - s0/2
    end
  end
  * chop 1 turns the sign of the phase term and not the offset: x's slope there is -s0
  let s1 = -s0
  print s0 vth
  * --- chop phase 1: set chop, keep the code (chop 0's last trial), read x and the decision
  *     NREAD cycles later; then walk to the flip: the code where x crosses the threshold,
  *     predicted from the readings, until a code c reads below and c + 1 above (code 0 is
  *     never read: 1 read above gives 0; 63 read below gives 63)
  let ch = 1
  let chop_v = vdd_v
  alter vchop dc = $&chop_v
  let lo = 0
  let hi = 64
  let p = trial
  let pc = trial
  let ppc = trial
  let r = 0
  let how = 0
  let tstep1 = tread
  let nwalk = -1
  * the walk's budget after the first reading: the binary search's six decisions and SLACK
  let budget = 6 + slack
  while hi - lo gt 1
    let tnext = tnext + tstep1
    delete all
    stop when time > $&tnext
    resume
    let dv = v(dec)[length(time)-1]
    let dd = dv gt vdd_v/2
    let amb = (dv gt 0.2*vdd_v) and (dv lt 0.8*vdd_v)
    let ta = tnext - 1.5n
    let tb = tnext - 0.5n
    meas tran xcp avg v(xdet.cp) from=$&ta to=$&tb
    meas tran xcn avg v(xdet.cn) from=$&ta to=$&tb
    let xr = xcp - xcn
    echo step $&k ph 1 trial $&p dec $&dd amb $&amb t $&tnext x $&xr r $&r how $&how
    let k = k + 1
    let nwalk = nwalk + 1
    * chop 1: below the flip the decision is the other one
    if dd ne dir
      let lo = p
    else
      let hi = p
    end
    if hi - lo gt 1
      * the crossing predicted from the latest reading: r = p + (vth - x)/s1
      let r = (lo + hi)/2
      if s1 ne 0
        let r = p + (vth - xr)/s1
      end
      if r gt 1000
        let r = 1000
      end
      if r lt -1000
        let r = -1000
      end
      * the way the last decision points: up from a code read below, down from one read above
      let way = -1
      if dd ne dir
        let way = 1
      end
      let pn = floor(r + 0.5)
      let how = 1
      if nwalk gt 0.5
        * one code on, unless the last reading is settled (its code and the one before each
        * JUMP_SETTLED or fewer from the code before them: a reading after a larger jump, and the
        * next one, still hold part of it) and puts the crossing FAR codes or more away that
        * way: then the code nearest r
        let pn = p + way
        let how = 3
        let settled = (nwalk gt 1.5) and (abs(p - pc) le jsettled) and (abs(pc - ppc) le jsettled)
        if settled and (abs(r - p) ge far) and ((r - p)*way gt 0)
          let pn = floor(r + 0.5)
          let how = 1
        end
      end
      let ppc = pc
      let pc = p
      let p = pn
      if p lt lo + 1
        let p = lo + 1
      end
      if p gt hi - 1
        let p = hi - 1
      end
      * the guard: a prediction whose worse outcome leaves more to bisect than the budget
      * holds is replaced by bisection
      let wmax = p - lo
      if hi - p gt wmax
        let wmax = hi - p
      end
      let w = 1
      let nb = 0
      while w lt wmax
        let w = 2*w
        let nb = nb + 1
      end
      if nwalk + 1 + nb gt budget
        let p = floor((lo + hi)/2)
        let how = 2
      end
      alter vtcode dc = $&p
      let tstep1 = tdec
    end
  end
  let flip1 = lo
  print flip1
  * --- both chop phases' fine ends at kc (the logic reads f = 0 and f = 63 in each phase; equal
  *     decisions: TRIM_RANGE). Read after the walk, from near chop 1's flip: first the end
  *     nearer a flip, in chop 1 and then chop 0 with the code held; then the other end, in chop 0
  *     and then chop 1. A reading whose end lies across its phase's flip from the code the tanks
  *     left (the jump crossed the flip) waits, beyond NWAIT or NREAD, whole cycles until the creep
  *     left of that jump, at most rho(t) = A exp(-t/T1) + B exp(-t/T2) of it (t from the jump;
  *     the envelope of the creep fitted at tt, ss and ff), is under half the end's distance from
  *     the flip; at most END_MAX cycles from the jump (doc/benches.md, section iq)
  let dist0 = flip + 0.5
  if flip1 lt flip
    let dist0 = flip1 + 0.5
  end
  let dist63 = 62.5 - flip
  if flip1 gt flip
    let dist63 = 62.5 - flip1
  end
  let e1 = 63
  if dist0 le dist63
    let e1 = 0
  end
  let e2 = 63 - e1
  let pprev = p
  let tjump = tnext
  let nend = 0
  while nend lt 3.5
    if nend lt 0.5
      let fe = e1
      let tjump = tnext
      alter vtcode dc = $&fe
      let tnext = tnext + tdec
    end
    if (nend gt 0.5) and (nend lt 1.5)
      let ch = 1 - ch
      let chop_v = ch*vdd_v
      alter vchop dc = $&chop_v
      let tnext = tnext + tread
    end
    if (nend gt 1.5) and (nend lt 2.5)
      let pprev = e1
      let fe = e2
      let tjump = tnext
      alter vtcode dc = $&fe
      let tnext = tnext + tdec
    end
    if nend gt 2.5
      let ch = 1 - ch
      let chop_v = ch*vdd_v
      alter vchop dc = $&chop_v
      let tnext = tnext + tread
    end
    * the creep's bound: this phase's flip boundary fb (between its flip code and the next)
    let fb = flip + 0.5
    if ch gt 0.5
      let fb = flip1 + 0.5
    end
    let dend = abs(fe - fb)
    let jcross = 0
    if (pprev - fb)*(fe - fb) lt 0
      let jcross = abs(fe - pprev)
    end
    let rho = rhoa*exp(-(tnext - tjump)/rhot1) + rhob*exp(-(tnext - tjump)/rhot2)
    let nxtra = 0
    while (rho*jcross gt 0.5*dend) and (tnext - tjump lt endmax - 1n)
      let tnext = tnext + 8n
      let nxtra = nxtra + 1
      let rho = rhoa*exp(-(tnext - tjump)/rhot1) + rhob*exp(-(tnext - tjump)/rhot2)
    end
    delete all
    stop when time > $&tnext
    resume
    let dv = v(dec)[length(time)-1]
    let dd = dv gt vdd_v/2
    let amb = (dv gt 0.2*vdd_v) and (dv lt 0.8*vdd_v)
    let ta = tnext - 1.5n
    let tb = tnext - 0.5n
    meas tran xcp avg v(xdet.cp) from=$&ta to=$&tb
    meas tran xcn avg v(xdet.cn) from=$&ta to=$&tb
    let xr = xcp - xcn
    let rhoj = rho*jcross
    echo estep $&nend ph $&ch cc $&kc fc $&fe dec $&dd amb $&amb t $&tnext x $&xr extra $&nxtra left $&rhoj
    let nend = nend + 1
  end
  * the last decision edge is the end of the run: no resume after it, which would start the
  * transient again
else
  * the final code, held from the start (CC0, TRIM0); its window ends at t_c0, the time the
  * untrimmed window ends in the search run
  let t_c0 = tc0
  print t_c0
  delete all
  resume
end
let t_end = time[length(time)-1]
print t_end
* the run's load-free work count (time points, Newton iterations) beside its CPU time
rusage all
wrdata iq.txt v(i) v(ib) v(q) v(qb) v(ip) v(in) v(qp) v(qn) v(dec) v(tcode) v(ccode) v(vbn) v(xdet.cp) v(xdet.cn)
.endc
.end
