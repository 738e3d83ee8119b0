* ==========================================================================
* model_push.sp: the oscillator's pushing by its bias and by its core current
* ==========================================================================
* The oscillator at the lock band and vc (instance, codes, tank loads and the unit-current
* stand-in Ibias from the driver, as the ISF deck has them), started in the 'lag' sense.  The
* driver runs it four times: the unit current (Ibias, which sets the core current source and
* sqc_vref's taps, as sqc_bias's vbn does in the top) scaled by 1 -+ dscale, then the core
* current alone moved by -+ dscale of its nominal (Iinj pulls it from the core's bottom node,
* beside the core current source).  Each run prints the frequency over ncyc cycles after tstart
* and the mean of vbn and of the bottom node.
.param tstart=10n ncyc=32 tstop=21n
.include bench_header.spice
.include bench_cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Iinj xq.nbot 0 dc 0 ; extra core current (set by the driver)
.end
