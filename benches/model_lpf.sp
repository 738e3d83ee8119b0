* ==========================================================================
* model_lpf.sp: loop filter admittance at the vc port
* ==========================================================================
* R1, C1 and C2 are fitted to Y(f) = j w C2 + 1/(R1 + 1/(j w C1)) by the driver.
.param vcdc=0.85
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Vf force 0 0
Vt vt 0 dc {vcdc} ac 1
Vm vt vc 0 ; current into the filter
Xf vc force nlo nhi vdd 0 sqc_lpf
.control
ac dec 10 1k 1g
let yr = real(i(vm))
let yi = imag(i(vm))
wrdata lpf_y.txt yr yi
.endc
.end
