* ==========================================================================
* ron.sp: on-resistance of the core's switching pair devices
* ==========================================================================
* Core I's devices in sqc_qvco_core, nodes forced: an n device with gate at VSUP, source on
* vss and drain 50 mV above it; then (the driver alters the sources) a p device likewise.
.param VSUP=1.8 VPL=0.9
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {VSUP}
Vpl vpl 0 {VPL}
* band 0, trim 32 (100000)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {VSUP}
Xcore ip in qp qn cm1 cm2 cm3 cm4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 vpl vdd 0 sqc_qvco_core
Vqp qp 0 {VSUP/2}
Vqn qn 0 {VSUP/2}
Vcm2 cm2 0 0
Vcm4 cm4 0 {VSUP}
Vcm1 cm1 0 0
Vcm3 cm3 0 {VSUP}
Vin in 0 {VSUP}
Vip ip 0 0.05
.end
