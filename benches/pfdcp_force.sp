* ==========================================================================
* pfdcp_force.sp: the filter's vc force from 0 V
* ==========================================================================
* vc and C1's node start at 0 V, the pump absent; force rises at 10 ns. vz at 1 us and 3 us,
* vc at 3 us.
.include bench_header.spice
.include bench_cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vf force 0 pwl(0 0 10n 0 10.1n {vdd})
Xf vc force nlo nhi vdd 0 sqc_lpf
.ic v(vc)=0 v(xf.vz)=0
.tran 1n 3.01u 0 1n
.control
run
meas tran vz1 find v(xf.vz) at=1.01u
meas tran vc3 find v(vc) at=3.01u
meas tran vz3 find v(xf.vz) at=3.01u
print vz1 vc3 vz3
.endc
.end
