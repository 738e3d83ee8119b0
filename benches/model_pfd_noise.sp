* ==========================================================================
* model_pfd_noise.sp: PFD output stage noise at its switching point
* ==========================================================================
* The input of the PFD's up driver (node va) is held by a source at the driver's trip point
* (found by a DC sweep), so up sits at half supply with the pump's switch gates as its load
* (25 fF, as the PFD's sizing states); .noise gives up's noise, integrated over all frequencies.
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Vref ref 0 0
Vfb fb 0 0
Xp ref fb up upb dn dnb vdd 0 sqc_pfd
Vva xp.va 0 dc 0.9 ac 1 ; holds the up driver's input
Cup up 0 25f ; the pump's up switch gates (one PMOS, one NMOS)
.csparam vmax={vdd} vh={vdd/2}
.control
dc vva 0 $&vmax 0.005
meas dc vtrip when v(up)=$&vh fall=1
print vtrip
alter vva dc = vtrip
noise v(up) vva dec 20 1k 200g
setplot noise2
print onoise_total
.endc
.end
