* ==========================================================================
* pfdcp_r1.sp: R1 of the loop filter at its vc port
* ==========================================================================
* 1/Re(Y) at 100 MHz, where C1 is 0.1 kOhm: R1.
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Vf force 0 0
Vt vt 0 dc 0.85 ac 1
Vm vt vc 0
Xf vc force nlo nhi vdd 0 sqc_lpf
.control
ac lin 1 100meg 100meg
let y = i(vm)
let g = real(y)
print g
.endc
.end
