* ==========================================================================
* pfdcp_lock.sp: PFD, pump and filter at three static edge offsets
* ==========================================================================
* Three loops (PFD, pump at code 4, filter floating from the lock point's vc), each fed the same
* reference and its own feedback edge off_k later (off_k < 0: fb first). Every edge enters as
* the field has it: an ideal pulse through 50 Ohm into a kit inverter (real edges, real source
* impedance). The driver reads each copy's up, dn, vc and the charge into its filter.
.param vclock=0.85 tper=8n off1=0 off2=50p off3=150p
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
Xer2 srr ref2 vdd 0 edge
Xer3 srr ref3 vdd 0 edge
Vf1 f1 0 pulse({vdd} 0 {1n+off1} 50p 50p {tper/2-50p} {tper})
Vf2 f2 0 pulse({vdd} 0 {1n+off2} 50p 50p {tper/2-50p} {tper})
Vf3 f3 0 pulse({vdd} 0 {1n+off3} 50p 50p {tper/2-50p} {tper})
X1 ref1 f1 up1 dn1 o1 vc1 vdd 0 hi lo loop
Vq1 o1 vc1 0 ; charge into the filter
X2 ref2 f2 up2 dn2 o2 vc2 vdd 0 hi lo loop
Vq2 o2 vc2 0 ; charge into the filter
X3 ref3 f3 up3 dn3 o3 vc3 vdd 0 hi lo loop
Vq3 o3 vc3 0 ; charge into the filter
.ic v(vc1)={vclock} v(x1.xl.vz)={vclock} v(vc2)={vclock} v(x2.xl.vz)={vclock}
.ic v(vc3)={vclock} v(x3.xl.vz)={vclock}
.save v(up1) v(dn1) v(vc1) i(vq1) v(x1.xl.vz) v(up2) v(dn2) v(vc2) i(vq2) v(x2.xl.vz) v(up3) v(dn3) v(vc3) i(vq3) v(x3.xl.vz)
.tran 1p 25.5n 0 10p
.control
run
wrdata lock.txt v(up1) v(dn1) v(vc1) i(vq1) v(x1.xl.vz) v(up2) v(dn2) v(vc2) i(vq2) v(x2.xl.vz) v(up3) v(dn3) v(vc3) i(vq3) v(x3.xl.vz)
.endc
.end
