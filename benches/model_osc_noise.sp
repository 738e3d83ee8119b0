* ==========================================================================
* model_osc_noise.sp: oscillator noise sources at the cycle's bias points
* ==========================================================================
* The oscillator (instance from the driver) with its tank nodes held by sources at the voltages
* of one instant of the cycle (the driver alters them phase by phase); the tail nodes are held
* there too, but through 1 H, so that at the noise frequency they see their own tail network
* (a switching pair in triode injects little into the tank through it: the reference design's
* Figure 11.3.3). Two 0.5 V/A transresistors read (i_ip - i_in)/2, the differential noise
* current into core I's tank: .noise at 4 GHz (white) and at 1 kHz and 1 MHz (flicker).
.param vip=0.9 vin=0.9 vqp=0.9 vqn=0.9 vcm1=0.3 vcm2=0.3 vcm3=1.5 vcm4=1.5
.include bench_header.spice
.include bench_cells.spice
Vdd vdd 0 {vdd}
Vhip ip 0 {vip}
Vhin in 0 {vin}
Vhqp qp 0 {vqp}
Vhqn qn 0 {vqn}
Vhc1 hc1 0 {vcm1}
Lhc1 hc1 xq.cm1 1 ; holds the DC point, open at RF
Vhc2 hc2 0 {vcm2}
Lhc2 hc2 xq.cm2 1 ; holds the DC point, open at RF
Vhc3 hc3 0 {vcm3}
Lhc3 hc3 xq.cm3 1 ; holds the DC point, open at RF
Vhc4 hc4 0 {vcm4}
Lhc4 hc4 xq.cm4 1 ; holds the DC point, open at RF
Hd1 nd na Vhip 0.5 ; (i_ip - i_in)/2
Hd2 na 0 Vhin -0.5
Rd nd 0 1e12
Vin xin 0 dc 0 ac 1 ; a source with an AC value for .noise
Rin xin 0 1k
.end
