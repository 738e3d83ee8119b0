* sqc_div2_cml: CML divide-by-2, a master-slave pair of resistor-loaded CML latches, the
* slave's output fed back crossed into the master (toggle).  One cell serves 4 -> 2 GHz
* (clock from the I predriver) and 2 -> 1 GHz (clock from the first cell); the clock is
* DC-coupled and divides with its common mode anywhere from vdd-0.1 to vdd-0.55 V.
* Master tracks while ckn is high, slave while ckp is high: op/on change just after each
* rising differential crossing of ckp-ckn.
* Tails: the unit bias device (nfet_01v8 w=4 l=0.5, 50 uA at vbn) with m=3: 150 uA a latch,
* 300 uA a cell (0.53 mW at tt, divider bench), so the Q-side dummy stays small.
.subckt sqc_div2_cml ckp ckn op on vbn vdd vss
* --- master latch: outputs mp/mn, tracks (on, op) while ckn is high
* load 4.2 kohm (w=0.69 l=7.8) * 150 uA = 0.63 V a side: gm*R of the cross pair ~2 with
* the clock balanced (tt op), ~3.4 with the whole tail in it; a 0.4 V swing (2 kohm) did
* not regenerate at 4 GHz (design note on the latch gain), and 3.7 kohm (l=6.8) lost the
* second stage at half swing with res low at 125 C (design note: Divider latch swing at the
* crossings); tau ~4.2k * 20 fF = 85 ps
XRm1 vdd mp vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; load, 0.63 V at 150 uA
XRm2 vdd mn vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; load, matched
* data pair: lvt for a low Vgs, so its common source sits high and the clock pair under it
* keeps some Vds with the clock's common mode as high as the data's
XMm1 mn on msd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ; data pair, crossed from the slave (toggle)
XMm2 mp op msd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ; data pair, matched
* cross pair wider than the data pair: low overdrive, high gm/I for the regeneration
XMm3 mn mp msh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ; regeneration, gm*R ~3
XMm4 mp mn msh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ; regeneration, matched
* clock pair: regular Vt (a higher Vgs than the data pair's puts its source lower);
* w=2 steers the tail with 0.1 V a side (half swing at ss divides) and keeps the clock
* input near 6 fF a side (two gates), under the 15 fF budget
XMm5 msd ckn mt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; clock, track
XMm6 msh ckp mt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; clock, hold
XMm7 mt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=3 m=3 ; tail, 3 x 50 uA from vbn
* --- slave latch: outputs op/on, tracks (mp, mn) while ckp is high; sizes as the master
XRs1 vdd op vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; load, as master
XRs2 vdd on vss sky130_fd_pr__res_high_po w=0.69 l=7.8 ; load, as master
XMs1 on mp ssd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ; data pair, as master
XMs2 op mn ssd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ; data pair, as master
XMs3 on op ssh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ; regeneration, as master
XMs4 op on ssh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ; regeneration, as master
XMs5 ssd ckp st vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; clock, track
XMs6 ssh ckn st vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ; clock, hold
XMs7 st vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=3 m=3 ; tail, 3 x 50 uA from vbn
* --- estimated wire loads
Cw_ckp ckp vss 1f ; estimated wire: 10 um of met2 from the cell edge to two gates
Cw_ckn ckn vss 1f ; estimated wire: 10 um of met2 from the cell edge to two gates
Cw_mp mp vss 2f ; estimated wire: 15 um of met1, master to slave
Cw_mn mn vss 2f ; estimated wire: 15 um of met1, master to slave
Cw_op op vss 5f ; estimated wire: 40 um of met2, back to the master and on to the next stage
Cw_on on vss 5f ; estimated wire: 40 um of met2, back to the master and on to the next stage
Cw_msd msd vss 1f ; estimated wire: 5 um of met1 in the stack
Cw_msh msh vss 1f ; estimated wire: 5 um of met1 in the stack
Cw_ssd ssd vss 1f ; estimated wire: 5 um of met1 in the stack
Cw_ssh ssh vss 1f ; estimated wire: 5 um of met1 in the stack
.ends sqc_div2_cml
