* ==========================================================================
* vc_port.sp: the oscillator's vc port across a small step
* ==========================================================================
* sqc_qvco alone with the bias cell (the driver adds the instance, its codes, sqc_bias and its
* start before .end; tank loads as the osc bench has them), vc from an ideal source: VC0 until
* T1, then VC0 + DV (50 ps ramp). The driver reads the charge into the vc port across the step
* (the port's capacitance, on a grid of TGRID, not a multiple of the period) and the frequency
* over 40 cycles in windows before and after it (the running oscillator's gain).
.param VDDV=1.8 VC0=0.9 DV=0.02 T1=70n TSTOP=95n TGRID=0.1013n
.include bench_header.spice
.include bench_cells.spice
.options method=trap
.options klu  ; KLU: a transient deck (a .noise deck keeps Sparse: KLU breaks .noise); doc/benches.md, model
Vdd vdd 0 {VDDV}
Evid vid 0 ip in 1 ; the I tank's differential voltage, for the crossings
Vvc vc 0 pwl(0 {VC0} {T1} {VC0} {T1 + 50p} {VC0 + DV})
* only what is read: the I tank's difference (the crossings) and the vc source's current (the
* port's charge); every other vector, kept and written, took 12 of its 67 s at tt
.save v(vid) i(vvc)
.tran {TGRID} {TSTOP} 0 5p
* the frequency over 40 cycles in two windows before the step and two from 2 ns after it: the
* oscillator's own drift (its bias still settling after the start) is a line through the two
* before and the line through the two after, which the driver meets at the step
.meas tran t0a when v(vid)=0 rise=1 td={T1 - 22n}
.meas tran t0b when v(vid)=0 rise=41 td={T1 - 22n}
.meas tran ta when v(vid)=0 rise=1 td={T1 - 11n}
.meas tran tb when v(vid)=0 rise=41 td={T1 - 11n}
.meas tran tc when v(vid)=0 rise=1 td={T1 + 2n}
.meas tran td when v(vid)=0 rise=41 td={T1 + 2n}
.meas tran t2a when v(vid)=0 rise=1 td={T1 + 13n}
.meas tran t2b when v(vid)=0 rise=41 td={T1 + 13n}
.meas tran f_before0 param='40/(t0b - t0a)'
.meas tran f_before param='40/(tb - ta)'
.meas tran f_after param='40/(td - tc)'
.meas tran f_after2 param='40/(t2b - t2a)'
.control
set filetype=ascii
run
let qvc = integ(vvc#branch)
linearize qvc
write port.raw qvc
* ends here: in batch mode a deck with .meas cards and a run of its own otherwise runs its
* .tran again after .endc (design note: the vc port's transient ran twice)
quit
.endc
.end
