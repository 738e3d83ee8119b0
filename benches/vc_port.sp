* ==========================================================================
* vc_port.sp: the oscillator run into its steady state, then a vc step
* ==========================================================================
* sqc_qvco alone (its tank loads as the osc bench has them; the driver adds the instance, its
* codes and its start before .end) with vc from an ideal source: VC0 until T1, then VC0 + DV
* (50 ps ramp). The driver reads (on a grid of TGRID, not a multiple of the period) the mean of
* every node of the oscillator before T1: its slow states (varactor gates, bias taps) for a
* warm start of the loop runs; and the charge into the vc port and the frequency across the
* step: the port's capacitance and K_VCO at VC0.
.param VDDV=1.8 VC0=0.9 DV=0.02 T1=250n TSTOP=300n TGRID=0.1013n
.include bench_header.spice
.include bench_cells.spice
.options method=trap
Vdd vdd 0 {VDDV}
Evid vid 0 ip in 1 ; the I tank's differential voltage, for the crossings
Vvc vc 0 pwl(0 {VC0} {T1} {VC0} {T1 + 50p} {VC0 + DV})
.tran {TGRID} {TSTOP} 0 5p
* the frequency over 40 cycles just before the step and 40 cycles from 2 ns after it
.meas tran ta when v(vid)=0 rise=1 td={T1 - 11n}
.meas tran tb when v(vid)=0 rise=41 td={T1 - 11n}
.meas tran tc when v(vid)=0 rise=1 td={T1 + 2n}
.meas tran td when v(vid)=0 rise=41 td={T1 + 2n}
.meas tran f_before param='40/(tb - ta)'
.meas tran f_after param='40/(td - tc)'
.control
set filetype=ascii
run
let qvc = integ(vvc#branch)
linearize
write port.raw
.endc
.end
