* ==========================================================================
* model_div_noise.sp: the feedback divider's stages at their switching points
* ==========================================================================
* One instance for each stage on the path from the oscillator's edge to fb (each leaf as the
* divider has it), its input held by noiseless sources where its output crosses its switching
* point, its output loaded as in the divider; .noise at that output gives the stage's own
* noise (the held inputs carry none of the stages before it).  The driver integrates each
* spectrum over the band the edge sees and divides by the edge's slew from the divider's
* transient (benches/model.py, divider_jitter).
*   D1, D2  sqc_div2_cml: the slave latch in track (clock steered), its data (the master's
*           outputs) held at their common mode, so the output sits balanced; loaded by the
*           next stage's input.  (The master holds then; its edge comes a half period apart.)
*   C1      sqc_cml2cmos: the self-biased inverter at its own threshold (its natural bias).
*   C2      sqc_cml2cmos: the output inverter, y swept to where o crosses vdd/2.
*   TA      sqc_div8_tspc: each stage's clocked output inverter (clock high) with its input
*           node swept to the output's half-supply crossing: qb1, qb2 (falling in the path:
*           the inverter on n21, n22) and qb3 (rising: the inverter on n23).
*   TB      the buffers between the stages: c2 (qb1 held), d16 (qb2 held), qf (qb3 held).
*   TC      stage 3's evaluate node n23 (n13 high, d16 swept) and the fb driver (qf held).
.param tramp=50n ck1hi=1.75 ck1lo=1.35 ck2hi=1.8 ck2lo=1.2 cmlin=1.5 cout=15f ibias=50u
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
* bias stand-in, as in the divider bench: the unit current into the diode-connected unit nfet
Ib 0 vbn {ibias}
XMb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
* --- D1: first divide-by-2, slave in track at the I predriver's levels
Vk1p k1p 0 {ck1hi}
Vk1n k1n 0 {ck1lo}
Xd1 k1p k1n d1p d1n vbn vdd 0 sqc_div2_cml
Bd1mp xd1.mp 0 V = 0.5*(v(d1p)+v(d1n)) ; master outputs held at their common mode
Bd1mn xd1.mn 0 V = 0.5*(v(d1p)+v(d1n))
Xl1 d1p d1n l1p l1n vbn vdd 0 sqc_div2_cml ; load: the second divide-by-2's clock
* --- D2: second divide-by-2, clocked at the first one's output levels
Vk2p k2p 0 {ck2hi}
Vk2n k2n 0 {ck2lo}
Xd2 k2p k2n d2p d2n vbn vdd 0 sqc_div2_cml
Bd2mp xd2.mp 0 V = 0.5*(v(d2p)+v(d2n))
Bd2mn xd2.mn 0 V = 0.5*(v(d2p)+v(d2n))
Xl2 d2p d2n l2o vbn vdd 0 sqc_cml2cmos ; load: the CML-to-CMOS stage
* --- C1, C2: CML to CMOS, inputs held (AC-coupled: any level)
Vc in3 0 {cmlin}
Xc1 in3 in3 o1 vbn vdd 0 sqc_cml2cmos
Xl3 o1 l3a l3b vdd 0 sqc_div8_tspc ; load: the TSPC chain's clock
Xc2 in3 in3 o2 vbn vdd 0 sqc_cml2cmos
Vc2y xc2.y 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to o2's trip
Xl4 o2 l4a l4b vdd 0 sqc_div8_tspc ; load: the TSPC chain's clock
* --- TA: the TSPC stages' clocked output inverters
Vta_ck ta_ck 0 {vdd}
Xta ta_ck ta_d16 ta_fb vdd 0 sqc_div8_tspc
Vta1 xta.n21 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to qb1's trip
Vta_c2 xta.c2 0 {vdd} ; stage 2's clock high
Vta2 xta.n22 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to qb2's trip
Vta_d16 ta_d16 0 {vdd} ; stage 3's clock high
Vta3 xta.n23 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to qb3's trip
Cta_fb ta_fb 0 {cout}
* --- TB: the inverters between the stages
Vtb_ck tb_ck 0 0
Xtb tb_ck tb_d16 tb_fb vdd 0 sqc_div8_tspc
Vtb1 xtb.qb1 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to c2's trip
Vtb2 xtb.qb2 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to d16's trip
Vtb3 xtb.qb3 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to qf's trip
Ctb_d16 tb_d16 0 {cout} ; wire to the band-search counter (as the divider bench)
Ctb_fb tb_fb 0 {cout}
* --- TC: stage 3's evaluate node and the fb driver
Vtc_ck tc_ck 0 0
Xtc tc_ck tc_d16 tc_fb vdd 0 sqc_div8_tspc
Vtc_n13 xtc.n13 0 {vdd} ; stage 3's n1 high: n23 falls when d16 rises
Vtc_d16 tc_d16 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to n23's trip
Vtc1 xtc.qf 0 dc 0.9 pwl(0 0 {tramp} {vdd} {2*tramp} 0) ; swept to fb's trip
Ctc_fb tc_fb 0 {cout} ; wire to the PFD (as the divider bench)
* a source with an AC value for .noise (input-referred figures are not used)
Vnin xin 0 dc 0 ac 1
Rin xin 0 1k
.csparam vmax={vdd} vh={vdd/2} tramp={tramp} tstop={2*tramp}
.control
* each held input where its output crosses vdd/2: all inputs ramp up and down at once (the
* instances are independent), slowly against every node's time constant; the mean of the two
* crossings cancels the output's lag (a DC sweep of the dynamic TSPC nodes converges slowly,
* point by point: a minute a sweep)
tran 0.5n $&tstop 0 0.5n
meas tran t_c2u when v(o2)=$&vh cross=1
meas tran t_c2d when v(o2)=$&vh cross=2
meas tran t_qb1u when v(xta.qb1)=$&vh cross=1
meas tran t_qb1d when v(xta.qb1)=$&vh cross=2
meas tran t_qb2u when v(xta.qb2)=$&vh cross=1
meas tran t_qb2d when v(xta.qb2)=$&vh cross=2
meas tran t_qb3u when v(xta.qb3)=$&vh cross=1
meas tran t_qb3d when v(xta.qb3)=$&vh cross=2
meas tran t_c2bu when v(xtb.c2)=$&vh cross=1
meas tran t_c2bd when v(xtb.c2)=$&vh cross=2
meas tran t_d16u when v(tb_d16)=$&vh cross=1
meas tran t_d16d when v(tb_d16)=$&vh cross=2
meas tran t_qfu when v(xtb.qf)=$&vh cross=1
meas tran t_qfd when v(xtb.qf)=$&vh cross=2
meas tran t_n23u when v(xtc.n23)=$&vh cross=1
meas tran t_n23d when v(xtc.n23)=$&vh cross=2
meas tran t_fbu when v(tc_fb)=$&vh cross=1
meas tran t_fbd when v(tc_fb)=$&vh cross=2
let t_c2 = 0.5*(t_c2u + 2*$&tramp - t_c2d)*$&vmax/$&tramp
let t_qb1 = 0.5*(t_qb1u + 2*$&tramp - t_qb1d)*$&vmax/$&tramp
let t_qb2 = 0.5*(t_qb2u + 2*$&tramp - t_qb2d)*$&vmax/$&tramp
let t_qb3 = 0.5*(t_qb3u + 2*$&tramp - t_qb3d)*$&vmax/$&tramp
let t_c2b = 0.5*(t_c2bu + 2*$&tramp - t_c2bd)*$&vmax/$&tramp
let t_d16 = 0.5*(t_d16u + 2*$&tramp - t_d16d)*$&vmax/$&tramp
let t_qf = 0.5*(t_qfu + 2*$&tramp - t_qfd)*$&vmax/$&tramp
let t_n23 = 0.5*(t_n23u + 2*$&tramp - t_n23d)*$&vmax/$&tramp
let t_fb = 0.5*(t_fbu + 2*$&tramp - t_fbd)*$&vmax/$&tramp
print t_c2 t_qb1 t_qb2 t_qb3 t_c2b t_d16 t_qf t_n23 t_fb
alter vc2y dc = t_c2
alter vta1 dc = t_qb1
alter vta2 dc = t_qb2
alter vta3 dc = t_qb3
alter vtb1 dc = t_c2b
alter vtb2 dc = t_d16
alter vtb3 dc = t_qf
alter vtc_d16 dc = t_n23
alter vtc1 dc = t_fb
op
let dc_d1 = v(d1p)-v(d1n)
let dc_d2 = v(d2p)-v(d2n)
let dc_c1 = v(xc1.y)
let dc_c2 = v(o2)
let dc_qb1 = v(xta.qb1)
let dc_c2b = v(xtb.c2)
let dc_qb2 = v(xta.qb2)
let dc_d16 = v(tb_d16)
let dc_n23 = v(xtc.n23)
let dc_qb3 = v(xta.qb3)
let dc_qf = v(xtb.qf)
let dc_fb = v(tc_fb)
print dc_d1 dc_d2 dc_c1 dc_c2 dc_qb1 dc_c2b dc_qb2 dc_d16 dc_n23 dc_qb3 dc_qf dc_fb
noise v(d1p,d1n) vnin dec 20 1k 200g
setplot previous
wrdata n_d1.txt onoise_spectrum
noise v(d2p,d2n) vnin dec 20 1k 200g
setplot previous
wrdata n_d2.txt onoise_spectrum
noise v(xc1.y) vnin dec 20 1k 200g
setplot previous
wrdata n_y.txt onoise_spectrum
noise v(o2) vnin dec 20 1k 200g
setplot previous
wrdata n_ck1.txt onoise_spectrum
noise v(xta.qb1) vnin dec 20 1k 200g
setplot previous
wrdata n_qb1.txt onoise_spectrum
noise v(xtb.c2) vnin dec 20 1k 200g
setplot previous
wrdata n_c2.txt onoise_spectrum
noise v(xta.qb2) vnin dec 20 1k 200g
setplot previous
wrdata n_qb2.txt onoise_spectrum
noise v(tb_d16) vnin dec 20 1k 200g
setplot previous
wrdata n_d16.txt onoise_spectrum
noise v(xtc.n23) vnin dec 20 1k 200g
setplot previous
wrdata n_n23.txt onoise_spectrum
noise v(xta.qb3) vnin dec 20 1k 200g
setplot previous
wrdata n_qb3.txt onoise_spectrum
noise v(xtb.qf) vnin dec 20 1k 200g
setplot previous
wrdata n_qf.txt onoise_spectrum
noise v(tc_fb) vnin dec 20 1k 200g
setplot previous
wrdata n_fb.txt onoise_spectrum
.endc
.end
