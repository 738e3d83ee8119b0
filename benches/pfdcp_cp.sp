* ==========================================================================
* pfdcp_cp.sp: pump up and down currents against vc
* ==========================================================================
* Two pumps at current code `code`: one steered up (up = 1, dn = 0), one down, their outputs on
* a swept source vo. A DC sweep from 0.2 to 1.6 V in steps of vstep.
.param code=4 vstep=0.005
.include bench_header.spice
.include bench_cells.spice
* 1 TOhm from every node to ground (1.6 pA at most, 1e-8 of I_cp): without it the one-sided DC
* states (a rail-bound dummy node) need gmin stepping at each point
.options rshunt=1e12
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vo vo 0 0.9
Vi2 i2 0 {vdd*floor(code/4)}
Vi1 i1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vi0 i0 0 {vdd*(code-2*floor(code/2))}
Xu hi lo lo hi ou hi i2 i1 i0 vdd 0 sqc_cp ; up on: up = 1, upb = 0, dn = 0, dnb = 1
Vpu vo ou 0
Xd lo hi hi lo od hi i2 i1 i0 vdd 0 sqc_cp ; down on: up = 0, upb = 1, dn = 1, dnb = 0
Vpd vo od 0
.csparam vstep={vstep}
.control
dc vo 0.2 1.6 $&vstep
let iu = 0 - i(vpu)
let id = i(vpd)
wrdata cpdc.txt iu id
.endc
.end
