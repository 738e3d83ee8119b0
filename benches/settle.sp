* ==========================================================================
* settle.sp: behavioural oscillator and divider on the transistor pump
* ==========================================================================
* Transistor sqc_pfd, sqc_cp (code 4) and sqc_lpf; the oscillator is a phase integrator of
* the measured tuning curve (node fosc, a table of vc that the driver adds), the divider a
* phase lag of its measured delay. The reference comes from a 50 Ohm source with real edges
* through the pad and two kit inverters; from reference edge KSTEP on its edges come STEP_S
* early (STEP_S < 0: late). FORCED = 1: vc forced by the filter (pump off) until TFORCE,
* then released; FORCED = 0: pump on and force off from t = 0, vc and C1 start at VC0.
.param VDDV=1.8 FREF=125meg NDIV=32
.param TSTOP=2u TFORCE=1u FORCED=1 VC0=0.85 PH0=0.5 DF=0 DELAY=300p CVC=0.3p
.param TD_REF=4n STEP_S=0 KSTEP=1000000 TR_SRC=200p CPAD=0.5p
.param TSTEP={TD_REF + (KSTEP - 0.25)/FREF}
.include bench_header.spice
.include bench_cells.spice
.include bench_refinv.spice
.options method=trap
.options klu ; KLU: the same edges as Sparse, less CPU in factor and solve (doc/benches.md, settle)
Vdd vdd 0 {VDDV}
Vddr vddr 0 {VDDV} ; the reference driver's own supply: not the loop's power
Vhi hi 0 {VDDV}
Vlo lo 0 0

* --- reference: 50 Ohm source, 200 ps edges, pad, kit inverters --------------------
Vra ra 0 pulse(0 {VDDV} {TD_REF} {TR_SRC} {TR_SRC} {0.5/FREF - TR_SRC} {1/FREF})
Vrb rb 0 pulse(0 {VDDV} {TD_REF - STEP_S} {TR_SRC} {TR_SRC} {0.5/FREF - TR_SRC} {1/FREF})
* the step: switched a quarter period before edge KSTEP, where both sources are low
Bsrc src 0 V = time < {TSTEP} ? v(ra) : v(rb)
Rsrc src pad 50 ; the source's impedance
Cpad pad 0 {CPAD} ; pad, ESD and package of the reference input (an assumption)
Xrin pad 0 0 vddr vddr refb sky130_fd_sc_hd__inv_2 ; receiver: the kit's inverter
Xrdrv refb 0 0 vddr vddr ref sky130_fd_sc_hd__inv_4 ; drives the PFD (and in the top the detector)

* --- loop: transistor PFD, pump (code 4: i2 i1 i0 = 1 0 0), filter -----------------
Vforce force 0 pwl(0 {VDDV*FORCED} {TFORCE} {VDDV*FORCED} {TFORCE + 0.1n} 0)
Ven en 0 pwl(0 {VDDV*(1 - FORCED)} {TFORCE} {VDDV*(1 - FORCED)} {TFORCE + 0.1n} {VDDV})
Xpfd ref fb up upb dn dnb vdd 0 sqc_pfd
Xcp up upb dn dnb vc en hi lo lo vdd 0 sqc_cp
Xlpf vc force nlo nhi vdd 0 sqc_lpf
Cvco vc 0 {CVC} ; the oscillator's vc port (varactor channels): measured by the driver

* --- behavioural oscillator and divider ------------------------------------------
* ph counts feedback cycles: d(ph)/dt = (f(vc) + DF)/NDIV; fb rises at whole cycles of ph,
* lagged by the transistor divider's delay
Bosc 0 ph I = (v(fosc) + {DF})/{NDIV}
Cph ph 0 1
Rph ph 0 1e15
Bfb fb 0 V = {VDDV/2}*(1 + tanh(40*sin(2*pi*(v(ph) - {DELAY}*(v(fosc) + {DF})/{NDIV}))))
Cfb fb 0 5f
.ic v(ph)={PH0} v(vc)={VC0} v(xlpf.vz)={VC0}

.param TMAX=50p
* only the vectors the drivers read (loop_lib.behav_run): the 603 of every node and branch took
* memory and CPU at each of some 70,000 time points (doc/benches.md, settle)
.save v(ref) v(fb) v(vc) v(up) v(dn)
.tran 10p {TSTOP} 0 {TMAX}
.control
run
* the run's profile in its log: time points, iterations, load, factor and solve times
rusage all
wrdata loop.txt v(ref) v(fb) v(vc) v(up) v(dn)
.endc
.end
