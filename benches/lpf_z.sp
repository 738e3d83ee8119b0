* ==========================================================================
* lpf_z.sp: the loop filter's admittance and its forced vc
* ==========================================================================
* Xf: sqc_lpf with force off, vc held at VC0 by a source with a 1 V AC part: i(vm) is the
* filter's admittance from 1 kHz to 1 GHz, which the driver (pfdcp_lib.filter_rc) fits to R1, C1
* and C2: Y(f) = j w C2 + 1/(R1 + 1/(j w C1)).
* Xff: sqc_lpf with force on and vc free: the vc that the band search holds (operating point).
.param VDDV=1.8 VC0=0.85
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {VDDV}
Vf force 0 0
Vt vt 0 dc {VC0} ac 1
Vm vt vc 0
Xf vc force nlo nhi vdd 0 sqc_lpf
Xff vcf vdd nlof nhif vdd 0 sqc_lpf
.control
op
let v_force = v(vcf)
print v_force
ac dec 10 1k 1g
let yr = real(i(vm))
let yi = imag(i(vm))
wrdata lpfz.txt yr yi
.endc
.end
