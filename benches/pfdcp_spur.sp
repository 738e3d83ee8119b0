* ==========================================================================
* pfdcp_spur.sp: PFD, pump and filter in lock, control ripple
* ==========================================================================
* One loop (PFD, pump at code 4, filter floating from the lock point's vc) fed the reference and
* the feedback edge off1 later, the offset at which the net charge a cycle is zero (lock). Every edge enters as
* the field has it: an ideal pulse through 50 Ohm into a kit inverter (real edges, real source
* impedance). The driver reads each copy's up, dn, vc and the charge into its filter.
.param vclock=0.85 tper=8n off1=0
.include bench_header.spice
.include bench_cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
* reference: pulse generator, 50 Ohm, kit inverter (one a loop)
Vsr sr 0 pulse({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
Rsr sr srr 50 ; the reference's source impedance
.subckt edge in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; kit inverter: real edges, ~5 fF of PFD input
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends edge
.subckt loop ref fbs up dn o vc vdd vss hi lo
Rsf fbs fbr 50 ; the feedback's source impedance
Xef fbr fb vdd vss edge
Xp ref fb up upb dn dnb vdd vss sqc_pfd
Xc up upb dn dnb o hi hi lo lo vdd vss sqc_cp
Xl vc lo nlo nhi vdd vss sqc_lpf
.ends loop
Xer1 srr ref1 vdd 0 edge
Vf1 f1 0 pulse({vdd} 0 {1n+off1} 50p 50p {tper/2-50p} {tper})
X1 ref1 f1 up1 dn1 o1 vc1 vdd 0 hi lo loop
Vq1 o1 vc1 0 ; charge into the filter
.ic v(vc1)={vclock} v(x1.xl.vz)={vclock}
.save v(up1) v(dn1) v(vc1) i(vq1) v(x1.xl.vz)
.tran 1p 33.5n 0 2p
.control
run
wrdata spur.txt v(up1) v(dn1) v(vc1) i(vq1) v(x1.xl.vz)
.endc
.end
