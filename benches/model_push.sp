* ==========================================================================
* model_push.sp: the oscillator's pushing by its bias and by its core current
* ==========================================================================
* The oscillator at the lock band and vc (instance, codes, tank loads and its bias cells sqc_bgr
* and sqc_bias from the driver, as the ISF deck has them), started in the 'lag' sense.  The
* driver runs it four times: the unit current (Iref, from the driver, adds to it in vbn's diode;
* vbn sets the core current source and sqc_vref's taps) moved by -+5 % of its nominal, then the
* core current alone by -+5 % of its nominal (Iinj pulls it from the core's bottom node, beside
* the core current source).  Each run prints the frequency over 32 cycles after 10 ns and the
* mean of vbn and of the bottom node.
.include bench_header.spice
.include bench_cells.spice
.options method=trap
.options klu  ; KLU: a transient deck (a .noise deck keeps Sparse: KLU breaks .noise); doc/benches.md, model
Vdd vdd 0 {vdd}
Iinj xq.nbot 0 dc 0 ; extra core current (set by the driver)
.end
