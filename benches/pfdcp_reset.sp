* ==========================================================================
* pfdcp_reset.sp: reset pulse, charge and power of PFD and pump
* ==========================================================================
* Two loops (PFD, pump at code 4, filter from vmid): A with ref and fb aligned, B with fb 100 ps
* after ref. Every edge through 50 Ohm into a kit inverter. Five reference periods: one to
* settle the dynamic nodes, four measured (up and dn widths, PFD and pump supply current,
* charge into each filter). The widths count edges from 9 ns: the operating point may leave the
* reset loop balanced between levels until the first edge (at ss, -40 C it starts with up and dn
* high; design note: PFD operating point between levels).
.param vmid=0.85
.include bench_header.spice
.include bench_cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vpa vdd vpa 0 ; PFD A's supply
Vca vdd vca 0 ; pump A's supply
Vpb vdd vpb 0
Vcb vdd vcb 0
Vhi hi 0 {vdd}
Vlo lo 0 0
.subckt edge in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; kit inverter: real edges
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends edge
Vsr sr 0 pulse({vdd} 0 2n 50p 50p 3.95n 8n)
Rsr sr srr 50 ; source impedance
Xer srr ref vdd 0 edge
Vsa sa 0 pulse({vdd} 0 2n 50p 50p 3.95n 8n)
Rsa sa saa 50
Xea saa fba vdd 0 edge
Vsb sb 0 pulse({vdd} 0 2.1n 50p 50p 3.95n 8n)
Rsb sb sbb 50
Xeb sbb fbb vdd 0 edge
Xpa ref fba upa upba dna dnba vpa 0 sqc_pfd
Xca upa upba dna dnba oa hi hi lo lo vca 0 sqc_cp
Vqa oa fa 0
Xla fa lo nloa nhia vdd 0 sqc_lpf
Xpb ref fbb upb upbb dnb dnbb vpb 0 sqc_pfd
Xcb upb upbb dnb dnbb ob hi hi lo lo vcb 0 sqc_cp
Vqb ob fb 0
Xlb fb lo nlob nhib vdd 0 sqc_lpf
.ic v(fa)={vmid} v(xla.vz)={vmid} v(fb)={vmid} v(xlb.vz)={vmid}
.csparam h={vdd/2}
.tran 1p 42n 0 5p
.control
run
meas tran wu2 trig v(upa) val=$&h rise=1 td=9n targ v(upa) val=$&h fall=1 td=9n
meas tran wu3 trig v(upa) val=$&h rise=2 td=9n targ v(upa) val=$&h fall=2 td=9n
meas tran wu4 trig v(upa) val=$&h rise=3 td=9n targ v(upa) val=$&h fall=3 td=9n
meas tran wu5 trig v(upa) val=$&h rise=4 td=9n targ v(upa) val=$&h fall=4 td=9n
meas tran wd2 trig v(dna) val=$&h rise=1 td=9n targ v(dna) val=$&h fall=1 td=9n
meas tran wd3 trig v(dna) val=$&h rise=2 td=9n targ v(dna) val=$&h fall=2 td=9n
meas tran wd4 trig v(dna) val=$&h rise=3 td=9n targ v(dna) val=$&h fall=3 td=9n
meas tran wd5 trig v(dna) val=$&h rise=4 td=9n targ v(dna) val=$&h fall=4 td=9n
meas tran ipfd avg i(vpa) from=9n to=41n
meas tran icp avg i(vca) from=9n to=41n
meas tran qb integ i(vqb) from=9n to=41n
meas tran qa integ i(vqa) from=9n to=41n
print wu2 wu3 wu4 wu5 wd2 wd3 wd4 wd5 ipfd icp qb qa
.endc
.end
