* ==========================================================================
* model_bias_noise.sp: low-frequency noise of the bias and of the core current source
* ==========================================================================
* sqc_bias alone, with its own loads (the decoupling and wire in the cell): .noise at vbn, the
* unit current's reference voltage that every tail, the core current source and sqc_vref take.
* The core current source (sqc_qvco's XMcs, its line from the driver, on nodes dcs gcs) with
* its gate held at vbn's operating point by a noiseless source and its drain at the core's
* bottom node (vnbot, from the pushing runs): .noise of its drain current through a 1 V/A
* transresistor is its own noise.
.param vnbot=0.3
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Xb vbn vbp vdd 0 sqc_bias
Vg gcs 0 dc 0.7 ; the core source's gate, held at vbn (the driver's alter below)
Vd dcs 0 dc {vnbot} ; the core's bottom node
Hcs ncs 0 Vd 1 ; 1 V/A: v(ncs) is the core source's current
Rcs ncs 0 1e12
* a source with an AC value for .noise (input-referred figures are not used)
Vnin xin 0 dc 0 ac 1
Rin xin 0 1k
.control
op
let vbn0 = v(vbn)
print vbn0
alter vg dc = vbn0
noise v(vbn) vnin dec 10 100 10g
setplot noise1
wrdata n_vbn.txt onoise_spectrum
noise v(ncs) vnin dec 10 100 10g
setplot noise3
wrdata n_cs.txt onoise_spectrum
.endc
.end
