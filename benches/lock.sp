* ==========================================================================
* lock.sp: the whole transistor loop after a reference phase step
* ==========================================================================
* sqc_top at one band, tail and trim code (the logic's outputs as ideal sources), the pump at
* code 4. vc and C1 start at VC0 (an ideal source holds vc through a switch for the operating
* point and the first 50 ps). The reference comes from a 50 Ohm source with real edges through
* the pad and two kit inverters; its first edge at TD_REF (at the source), and from edge KSTEP
* on its edges come STEP_S early (STEP_S < 0: late). REF_ON = 0 and CP_EN = 0: open loop, no
* reference edges, the pump off (its dummy node held at VC0 with vc for the operating point) and
* the filter floating. The driver adds the oscillator's start (the kick of the chosen rotation
* sense) before .end.
.param VDDV=1.8 FREF=125meg
.param BAND=8 TAIL=8 COARSE=8 TRIM=32 AMP=14 QFLIP=0 CP_EN=1 REF_ON=1 VC0=0.85
.param TSTOP=30n TD_REF=4n STEP_S=0 KSTEP=1000000 TR_SRC=200p CPAD=0.5p KEEP_T=60p
.param TSTEP={TD_REF + (KSTEP - 0.25)/FREF}
.include bench_header.spice
.include bench_cells.spice
.include bench_refinv.spice
.options method=trap
.options klu ; KLU: the same edges as Sparse, less CPU in factor and solve (doc/benches.md, lock)
Vdd vdd 0 {VDDV}
Vddr vddr 0 {VDDV} ; the reference driver's own supply: not the loop's power

* --- the logic's codes: bit k of a code is floor(code/2^k) mod 2 --------------------
Vb3 b3 0 {VDDV*(floor(BAND/8) - 2*floor(BAND/16))}
Vb2 b2 0 {VDDV*(floor(BAND/4) - 2*floor(BAND/8))}
Vb1 b1 0 {VDDV*(floor(BAND/2) - 2*floor(BAND/4))}
Vb0 b0 0 {VDDV*(BAND - 2*floor(BAND/2))}
Vtb3 tb3 0 {VDDV*(floor(TAIL/8) - 2*floor(TAIL/16))}
Vtb2 tb2 0 {VDDV*(floor(TAIL/4) - 2*floor(TAIL/8))}
Vtb1 tb1 0 {VDDV*(floor(TAIL/2) - 2*floor(TAIL/4))}
Vtb0 tb0 0 {VDDV*(TAIL - 2*floor(TAIL/2))}
* the coarse trim code: held at its mid code 8 (nothing here searches it)
Vc3 c3 0 {VDDV*(floor(COARSE/8) - 2*floor(COARSE/16))}
Vc2 c2 0 {VDDV*(floor(COARSE/4) - 2*floor(COARSE/8))}
Vc1 c1 0 {VDDV*(floor(COARSE/2) - 2*floor(COARSE/4))}
Vc0 c0 0 {VDDV*(floor(COARSE/1) - 2*floor(COARSE/2))}
Vt5 t5 0 {VDDV*(floor(TRIM/32) - 2*floor(TRIM/64))}
Vt4 t4 0 {VDDV*(floor(TRIM/16) - 2*floor(TRIM/32))}
Vt3 t3 0 {VDDV*(floor(TRIM/8) - 2*floor(TRIM/16))}
Vt2 t2 0 {VDDV*(floor(TRIM/4) - 2*floor(TRIM/8))}
Vt1 t1 0 {VDDV*(floor(TRIM/2) - 2*floor(TRIM/4))}
Vt0 t0 0 {VDDV*(TRIM - 2*floor(TRIM/2))}
Va4 a4 0 {VDDV*(floor(AMP/16) - 2*floor(AMP/32))}
Va3 a3 0 {VDDV*(floor(AMP/8) - 2*floor(AMP/16))}
Va2 a2 0 {VDDV*(floor(AMP/4) - 2*floor(AMP/8))}
Va1 a1 0 {VDDV*(floor(AMP/2) - 2*floor(AMP/4))}
Va0 a0 0 {VDDV*(floor(AMP/1) - 2*floor(AMP/2))}
Vqflip qflip 0 {VDDV*QFLIP}
Vforce force 0 0
Ven cp_en 0 {VDDV*CP_EN}
* pump code 4 (nominal): ic2 ic1 ic0 = 1 0 0; detector chop phase 0
Vic2 ic2 0 {VDDV}
Vic1 ic1 0 0
Vic0 ic0 0 0
Vchop chop 0 0

* --- reference: 50 Ohm source, 200 ps edges, pad, kit inverters --------------------
Vra ra 0 pulse(0 {VDDV} {TD_REF} {TR_SRC} {TR_SRC} {0.5/FREF - TR_SRC} {1/FREF})
Vrb rb 0 pulse(0 {VDDV} {TD_REF - STEP_S} {TR_SRC} {TR_SRC} {0.5/FREF - TR_SRC} {1/FREF})
* the step: switched a quarter period before edge KSTEP, where both sources are low
Bsrc src 0 V = {REF_ON}*(time < {TSTEP} ? v(ra) : v(rb))
Rsrc src pad 50 ; the source's impedance
Cpad pad 0 {CPAD} ; pad, ESD and package of the reference input (an assumption)
Xrin pad 0 0 vddr vddr refb sky130_fd_sc_hd__inv_2 ; receiver: the kit's inverter
Xrdrv refb 0 0 vddr vddr ref sky130_fd_sc_hd__inv_4 ; drives the PFD and the detector's clock

* --- the whole loop --------------------------------------------------------------
* The drift run (open loop, vc held, no reference) takes sqc_top_drift in sqc_top's place on
* this card (loop_lib.drift_top writes it from spice/sqc_top.spice): the top without the divider
* past its first stage and without the PFD, which reach nothing of the oscillator's then
* (doc/benches.md, lock)
Xtop ref i ib q qb b3 b2 b1 b0 tb3 tb2 tb1 tb0 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 a4 a3 a2 a1 a0 qflip force cp_en
+ ic2 ic1 ic0 chop dec sense pk nlo nhi d16 fb vc vdd 0 sqc_top
Cser_i i 0 50f ; serialiser clock input and its wire (datasheet assumption)
Cser_ib ib 0 50f
Cser_q q 0 50f
Cser_qb qb 0 50f

* --- vc's start: held by a source through a switch for the operating point, then free --------
* (an .ic on vc alone left the whole top's operating point unsolved at ff: design note
* "lock bench: the first closed-loop start was not in lock", the operating point at ff)
Vkeep vkeep 0 {VC0}
Vkeepc keepc 0 pwl(0 1 {KEEP_T - 10p} 1 {KEEP_T} 0) ; KEEP_T: the drift run holds vc to its end
Skeep vkeep vc keepc 0 swkeep
.model swkeep sw vt=0.5 vh=0 ron=1 roff=1e13
.ic v(xtop.xlpf.vz)={VC0}

* --- open loop only (CP_EN = 0): the disabled pump's dummy node held at VC0 like vc ------------
* With en = 0 every mirror of sqc_cp is off, its dummy buffer too, so its dummy node (and the
* switch nodes behind it) floats at the operating point's leakage balance, 1.42 V at ff. The
* first feedback edge latches dn (no reference) and shares that charge onto the floating vc:
* +-17 mV, +-3 MHz at ff, a kick the closed run (its buffer holds the node at vc) never has.
* (design note: the lock point search stopped at ff)
Vkeepd keepd 0 pwl(0 {1-CP_EN} 50p {1-CP_EN} 60p 0)
Skeepd vkeep xtop.xcp.dum keepd 0 swkeep

* only the vectors the driver reads (loop_lib.top_run)
.save v(ref) v(fb) v(vc) v(i) v(ib) v(sense) i(vdd) i(vkeep)
.tran 5p {TSTOP} 0 5p
.control
run
* the run's profile in its log: time points, iterations, load, factor and solve times
rusage all
wrdata top.txt v(ref) v(fb) v(vc) v(i) v(ib) v(sense) i(vdd) i(vkeep)
.endc
.end
