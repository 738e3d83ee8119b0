* ==========================================================================
* model_bias_noise.sp: low-frequency noise of the bias reference and of the core current source
* ==========================================================================
* The reference chain as the top has it (sqc_bgr into sqc_bias), with the cells' own loads:
* .noise at vbn, the unit current's gate that every tail, the core current source and sqc_vref
* take (instance 1: the bandgap's and the bias cell's noise); the same bias cell with vbg held at
* the bandgap's operating point by a noiseless source (instance 2: the bias cell's own).  The
* driver takes the bandgap's part as the difference of the two densities.  .noise at vbg gives
* the bandgap's own output noise (its figure).
* The core current source (as sqc_qvco has it, from the driver: the core-current DAC at the
* corner's amplitude code, or a single mirror device, on nodes dcs gcs) with its gate held at
* vbn's operating point by a noiseless source and its drain at about the core's bottom node
* (vnbot): its current (icore) and .noise of it through a 1 V/A transresistor, its own noise.
.param vnbot=0.5
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Xbg vbg vdd 0 sqc_bgr
Xb1 vbg vbn vbp vdd 0 sqc_bias
Vbg2 vbg2 0 dc 1.2 ; the bandgap's voltage without its noise (the driver's alter below)
Xb2 vbg2 vbn2 vbp2 vdd 0 sqc_bias
Vg gcs 0 dc 0.7 ; the core source's gate, held at vbn (the driver's alter below)
Vd dcs 0 dc {vnbot} ; the core's bottom node
Hcs ncs 0 Vd 1 ; 1 V/A: v(ncs) is the core source's current
Rcs ncs 0 1e12
* a source with an AC value for .noise (input-referred figures are not used)
Vnin xin 0 dc 0 ac 1
Rin xin 0 1k
.control
op
let vbg0 = v(vbg)
let vbn0 = v(vbn)
print vbg0 vbn0
alter vbg2 dc = vbg0
alter vg dc = vbn0
op
let icore = i(vd)
print icore
noise v(vbn) vnin dec 10 100 10g
setplot previous
wrdata n_vbn.txt onoise_spectrum
noise v(vbn2) vnin dec 10 100 10g
setplot previous
wrdata n_vbn_bias.txt onoise_spectrum
noise v(vbg) vnin dec 10 100 10g
setplot previous
wrdata n_vbg.txt onoise_spectrum
noise v(ncs) vnin dec 10 100 10g
setplot previous
wrdata n_cs.txt onoise_spectrum
.endc
.end
