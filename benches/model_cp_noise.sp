* ==========================================================================
* model_cp_noise.sp: pump output current noise at the lock point
* ==========================================================================
* Pump at code 4 with both switches to the output (the reset pulse's state in lock), then both
* to the dummy (between pulses); the output held at the lock point's vc; a 1 V/A transresistor
* reads the output current's noise.
.param vclock=0.85
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Xc up upb dn dnb o hi hi lo lo vdd 0 sqc_cp
Vo o 0 {vclock} ; holds vc
Hn nd 0 Vo 1 ; 1 V/A: v(nd) is the output current
Rn nd 0 1e12
Vin xin 0 dc 0 ac 1 ; input-referred figures are not used: any source with an AC value
Rin xin 0 1k
.csparam vmax={vdd}
.control
noise v(nd) vin dec 10 1k 20g
setplot noise1
wrdata cp_on.txt onoise_spectrum
alter vup dc = 0
alter vupb dc = $&vmax
alter vdn dc = 0
alter vdnb dc = $&vmax
noise v(nd) vin dec 10 1k 20g
setplot noise3
wrdata cp_off.txt onoise_spectrum
.endc
.end
