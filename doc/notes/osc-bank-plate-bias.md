# osc: the main bank's on plates below ground at ff

**What failed.** Row device_stress_margin (osc.stress_v <= 1.90 V, design review T2) failed at
ff: 1.929 V in the CI rehearsal of 6971731, and 1.905 V at band 15 in the osc bench at the
amplitude code 10 that the logic's step reaches at ff on transistors (`SQC_CORNER=ff SQC_AMP=10
SQC_WORKERS=2 python3 benches/osc.py --bands 0,8,15` at 0971424): the main bank's bit-0 switch
on Q (XSq0), gate at vdd (1.89 V) to its plate xq0a, 15 mV below ground at its lowest. The same
switch bound band 15 at tt and ss too (1.817 and 1.754 V, 15-45 mV over vdd).

**Cause.** An on bit's plates sit at the band inverter's output, 0 V, through 200 kOhm, and carry
some 35 mV of the tank's common-mode swing at 2 f_o about that level (the switch between them
is a short, so what reaches them is the tanks' common mode through the MIMs). Their lowest point
falls below ground, under a gate held at vdd. Earlier attempts moved neither: the trim's code
inverters decoupled (design note: the trim's code inverters over the 1.90 V margin at ff), and a
lower amplitude code (the swing is not the cause).

**Fix.** The band inverters' nfets take their source from vpo instead of vss: a res_high_po
divider from vdd inside the core (375 kOhm over 19.5 kOhm, both 0.35 um wide so the ratio
holds over the res corner and temperature; 4.6 uA), vpo = vdd/20, 0.085 / 0.089 / 0.094 V at
1.71 / 1.80 / 1.89 V. The node carries no DC load (the plates are AC-coupled), so no port and no
tap of sqc_vref were needed: a tap of vg1 (vpl) would have moved the varactors' biases, since vg1
sees 37 kOhm down the ladder. It is drawn in the free column on the core's centre line above the
band inverters (layout/sqc_qvco_core.tcl; `make layout`: DRC clean, LVS match;
`signoff run signoff/sqc_qvco_core.toml`: SIGNOFF PASS, at 587eeb8). An on switch's Vgs falls by
vpo: 5 % at ss, 1.71 V.

**Runs** (`SIGNOFF_DIR=<dir> SQC_CORNER=<c> SQC_AMP=<code> SQC_WORKERS=2 python3 benches/osc.py
--bands 0,8,15`; before: 0971424 (ff code 10 in the worktree, the others in an export of that
commit), after: 587eeb8):

| corner, code | stress band 15 before / after (V) | stress_v before / after (V), binding device | fmin, fmax before / after (GHz) | I/Q deg per 1 % | trim step |
|---|---|---|---|---|---|
| ff, 10 | 1.9047 / 1.8931 | 1.9623 / 1.9623, core I's top varactor (xv1p, vc to v1p), band 0 | 3.6922, 4.4463 / 3.6925, 4.4463 | 13.94 / 13.96 | 0.236 / 0.229 |
| ff, 4 | 1.8998 / 1.8926 | 1.8998, the bit-0 switch / 1.8934, the trim's bit-5 inverter | 3.7306, 4.5121 / 3.7311, 4.5121 | 33.84 / 34.07 | 0.577 / 0.584 |
| ss, 30 | 1.7537 / 1.7124 | 1.8605 / 1.8605, a p pair (cm4 to qp), band 0 | 3.4251, 4.2441 / 3.4263, 4.2441 | 26.43 / 26.51 | 0.431 / 0.433 |
| tt, 16 | 1.8170 / 1.8025 | 1.9221 / 1.9221, a p pair (cm4 to qp), band 0 | 3.5566, 4.3517 / 3.5574, 4.3517 | 18.18 / 18.30 | 0.310 / 0.312 |

At band 15 the bank's switches no longer bind: their plates swing about vpo (ff, code 10: xq0a
0.116-0.189 V in the stress run's last 2 ns), so a switch's worst pair is now its gate to its
body, the supply itself (1.890 V at ff, 1.710 at ss); the worst device there is the trim's bit-5
code inverter, which holds the supply between its input and output and rides 3 mV over it
(1.893 V at ff). The bank's range moves by about 1 MHz (the on switch's junctions a little more
reverse-biased); the coupling moves by under 1 %, the trim step by up to 3 %, and the core's
power by 11-24 uW.

**Left open.** At ff and code 10, band 0 binds above 1.90 V on other devices: the top varactor's
gate (core I, xv1p, vc to v1p) 1.962 V at the window's top and the n pairs' drain to body (ip
or qp to ground) 1.937-1.959 V, the tank's top riding over vdd; at tt and code 16 a p pair's
source to drain, 1.922 V. The amplitude code, not the plates, sets these. On the fixed core the
largest code that keeps 1.90 V at ff is 4 (`SQC_CORNER=ff SQC_WORKERS=2 python3 benches/osc.py
--amp-search` at 587eeb8: band 0 at the window's ends, code 4 1.8934 V, 5 1.9046, 6 1.9171, 8
1.9401, 16 2.1504, from code 5 on the n pair's drain to body), where the coupling is 34.1 deg per
1 % and the trim step 0.58 deg (the row above).
