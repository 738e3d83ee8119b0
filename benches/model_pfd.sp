* ==========================================================================
* model_pfd.sp: PFD and pump in lock, reset pulse and edges
* ==========================================================================
* ref and fb aligned, each from a kit inverter driven through 50 Ohm by an ideal pulse; the pump
* (nominal code 4) into vc held at the lock point. Measures the reset pulse (up and dn widths)
* and the slope of up at half supply (the PFD's edge rate, for its jitter estimate).
.param vclock=0.85 tper=8n
.include bench_header.spice
.include bench_cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vsr sr 0 pulse({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
Rsr sr srr 50 ; source impedance of the reference
XIr ref srr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; kit inverter: real edges
XIrp ref srr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Vsf sf 0 pulse({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
Rsf sf sff 50
XIf fb sff 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XIfp fb sff vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xp ref fb up upb dn dnb vdd 0 sqc_pfd
Xc up upb dn dnb o hi hi lo lo vdd 0 sqc_cp
Vo o 0 {vclock}
.tran 1p 18n 0 5p
.csparam h={vdd/2}
.csparam v20={0.2*vdd}
.csparam v80={0.8*vdd}
.control
run
meas tran wu trig v(up) val=$&h rise=2 targ v(up) val=$&h fall=2
meas tran wd trig v(dn) val=$&h rise=2 targ v(dn) val=$&h fall=2
meas tran tu1 when v(up)=$&v20 rise=2
meas tran tu2 when v(up)=$&v80 rise=2
print wu wd tu1 tu2
.endc
.end
