* ==========================================================================
* model_buf_noise.sp: the output buffer's stages at their switching points, and its edges
* ==========================================================================
* A: the I buffer (sel low) on a tank-like differential sinusoid (the oscillator's common mode
*    and swing at the lock point, from the driver), its predriver loaded by the feedback
*    divider's first stage, each output by the serialiser's 50 fF: the transient gives each
*    stage's slew at its crossings.  At rest (the operating point: inputs equal, both stages
*    AC-coupled onto their own bias) each stage sits at its balanced switching point; .noise
*    at pp-pn, with the inputs held by the (noiseless) sources, is the predriver's own noise.
* B: the same buffer with the output stage's gates held at their bias (vb2) by sources, so
*    that .noise at op-on is the output stage's own noise.
.param fcm=0.9 famp=0.5 fosc=4e9 cser=50f ibias=50u tstop=2n
.include bench_header.spice
.include bench_cells.spice
.options method=trap
Vdd vdd 0 {vdd}
* bias stand-in: the unit current into the diode-connected unit nfet
Ib 0 vbn {ibias}
XMb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
* --- A
Vip ip 0 dc {fcm} sin({fcm} {famp} {fosc})
Vin in 0 dc {fcm} sin({fcm} {-famp} {fosc})
Xa ip in op on pp pn 0 vbn vdd 0 sqc_buf
Xda pp pn dap dan vbn vdd 0 sqc_div2_cml ; the feedback divider's first stage
Cop op 0 {cser} ; serialiser clock input and its wire
Con on 0 {cser}
* --- B
Vbi bi 0 {fcm}
Xb bi bi bop bon bpp bpn 0 vbn vdd 0 sqc_buf
Bg2p xb.g2p 0 V = v(xb.vb2) ; output stage's gates held at their bias
Bg2n xb.g2n 0 V = v(xb.vb2)
Xdb bpp bpn dbp dbn vbn vdd 0 sqc_div2_cml
Cbop bop 0 {cser}
Cbon bon 0 {cser}
* a source with an AC value for .noise (input-referred figures are not used)
Vnin xin 0 dc 0 ac 1
Rin xin 0 1k
.csparam tstop={tstop}
.control
noise v(pp,pn) vnin dec 20 1k 200g
setplot previous
wrdata n_pre.txt onoise_spectrum
noise v(bop,bon) vnin dec 20 1k 200g
setplot previous
wrdata n_out.txt onoise_spectrum
tran 0.5p $&tstop 0 0.5p
let dpre = v(pp)-v(pn)
let dout = v(op)-v(on)
let din = v(ip)-v(in)
wrdata buf_tran.txt din dpre dout
.endc
.end
