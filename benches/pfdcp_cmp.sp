* ==========================================================================
* pfdcp_cmp.sp: the filter's vc window comparators and static current
* ==========================================================================
* vc swept from 0 to VDD: near_lo falls and near_hi rises through half supply; then the
* filter's supply current at vc = 0.9 V with the force off.
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Vf force 0 0
Vt vc 0 0.9
Xf vc force nlo nhi vdd 0 sqc_lpf
.csparam vmax={vdd} vh={vdd/2}
.control
dc vt 0 $&vmax 0.001
meas dc near_lo_v when v(nlo)=$&vh fall=1
meas dc near_hi_v when v(nhi)=$&vh rise=1
print near_lo_v near_hi_v
op
let iq = 0 - i(vdd)
print iq
.endc
.end
