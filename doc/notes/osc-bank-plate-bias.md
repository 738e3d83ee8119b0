# osc: the main bank's on plates below ground at ff

**What failed.** Row device_stress_margin (osc.stress_v <= 1.90 V, design review T2) failed at
ff: 1.929 V in the CI rehearsal of 6971731, and 1.905 V at band 15 in the osc bench at the
amplitude code 10 that the logic's step reaches at ff on transistors (`SQC_CORNER=ff SQC_AMP=10
SQC_WORKERS=2 python3 benches/osc.py --bands 0,8,15` at 0971424): the main bank's bit-0 switch
on Q (XSq0), gate at vdd (1.89 V) to its plate xq0a, 15 mV below ground at its lowest. The same
switch bound band 15 at tt and ss too (1.817 and 1.754 V, 17 and 44 mV over vdd). The bench reads
the last 2 ns of a 12 ns run, while the plates settle through 200 kOhm in some 40 ns: the same
run stretched to 100 ns (the bench's stress() with its stop time at 100 ns, by hand, at 0971424)
puts the plate 26 mV below ground and the switch at 1.916 V.

**Cause.** An on bit's plates sit at the band inverter's output, 0 V, through 200 kOhm, and carry
some 32 mV of the tank's common-mode swing at 2 f_o about that level (the switch between them
is a short, so what reaches them is the tanks' common mode through the MIMs). Their lowest point
falls below ground, under a gate held at vdd. Earlier attempts moved neither: the trim's code
inverters decoupled (design note: the trim's code inverters over the 1.90 V margin at ff), and a
lower amplitude code (the swing is not the cause).

**Fix.** The band inverters' nfets take their source from vpo instead of vss: a res_high_po
divider from vdd inside the core (375 kOhm over 4.74 kOhm, both 0.35 um wide so the ratio holds
over the res corner and temperature; 4.7 uA), vpo = vdd/80, 21 / 23 / 24 mV at 1.71 / 1.80 /
1.89 V. The node carries no DC load (the plates are AC-coupled), so no port and no tap of
sqc_vref were needed: a load on vg1 (vpl) would have moved the varactors' biases, since vg1 sees
37 kOhm down the ladder. It is drawn in the free column on the core's centre line above the band
inverters (layout/sqc_qvco_core.tcl; `make layout`: DRC clean, LVS match; `signoff run
signoff/sqc_qvco_core.toml`: SIGNOFF PASS, at b577685).

**The level.** vpo is the least that lifts the plates' lowest point to ground at ff, because
each millivolt of it costs band 15's quadrature at ss from a balanced start (row
quadrature_from_inphase, 4.675 deg against 5 in the CI rehearsal of 6971731), about 0.1 deg per
10 mV: the on switch's Vgs and junction bias move with it. `SQC_CORNER=ss SQC_WORKERS=1 python3
benches/quad.py` (near_quad_err_deg, band 15) and the 100 ns stress run at ff, code 10, band 15:

| vpo | quadrature at ss (deg) | ff, 100 ns: switch's worst, plate's lowest | run |
|---|---|---|---|
| 0 (before) | 4.675 | 1.916 V, -26 mV | 0971424 |
| vdd/80, 21-24 mV | 4.897 | 1.890 V (gate to body), +1 mV | b577685 |
| vdd/40, 43 mV | 5.155 | - | 587eeb8, divider top doubled in its extraction, by hand |
| 85 mV, ideal source | 5.421 | - | 587eeb8, divider replaced in its extraction, by hand |
| vdd/20, 85-94 mV | 5.597 | 1.890 V (gate to body), +76 mV | 587eeb8 |

vdd/20 (the first try, 587eeb8) cleared the plates by 76 mV but put the quadrature row over its
limit at ss. A bias that grows with vdd faster than a divider (ss 1.71 V, ff 1.89 V) would buy
margin on both; none is drawn.

**Runs** (`SIGNOFF_DIR=<dir> SQC_CORNER=<c> SQC_AMP=<code> SQC_WORKERS=<n> python3
benches/osc.py --bands 0,8,15`; before: 0971424 (ff in the worktree, ss and tt in an export of
that commit), after: b577685):

| corner, code | stress band 15 before / after (V) | stress_v before / after (V), binding device | fmin, fmax before / after (GHz) | I/Q deg per 1 % | trim step |
|---|---|---|---|---|---|
| ff, 10 | 1.9047 / 1.8931 | 1.9623 / 1.9623, core I's top varactor (xv1p, vc to v1p), band 0 | 3.6922, 4.4463 / 3.6923, 4.4463 | 13.94 / 13.95 | 0.236 / 0.234 |
| ss, 30 | 1.7537 / 1.7276 | 1.8605 / 1.8605, a p pair (cm4 to qp), band 0 | 3.4251, 4.2441 / 3.4254, 4.2441 | 26.43 / 26.47 | 0.431 / 0.436 |
| tt, 16 | 1.8170 / 1.8025 | 1.9221 / 1.9221, a p pair (cm4 to qp), band 0 | 3.5566, 4.3517 / 3.5568, 4.3517 | 18.18 / 18.21 | 0.310 / 0.309 |

At band 15 at ff and tt the bank's switches no longer bind: a switch's worst pair is now its gate
to its body, the supply itself, and the worst device there is the trim's bit-5 code inverter,
which holds the supply between its input and output and rides 3 mV over it (1.893 V at ff, in
the 12 ns and the 100 ns runs). At ss (1.71 V) the bit-0 switch still binds band 15, 18 mV over
the supply, its plates still settling from the start. Band 0 has every bit off (vpo does not
reach its plates), so its figures do not move. The range, the coupling and the trim step move by
under 1 %, the core's power by 10-12 uW (the divider's 8-9 uW).

**Left open.** At ff and code 10, band 0 binds above 1.90 V on other devices: the top varactor's
gate (core I, xv1p, vc to v1p) 1.962 V at the window's top and the n pairs' drain to body (ip
or qp to ground) 1.937-1.959 V, the tank's top riding over vdd; at tt and code 16 a p pair's
source to drain, 1.922 V. The amplitude code, not the plates, sets these. The largest code that
keeps 1.90 V at band 0 at ff is 4 (`SQC_CORNER=ff SQC_WORKERS=2 python3 benches/osc.py
--amp-search` at 587eeb8, whose band 0 is b577685's: code 4 1.8934 V, 5 1.9046, 6 1.9171, 8
1.9401, 16 2.1504, from code 5 on the n pair's drain to body), where the coupling is 34 deg per
1 % and the trim step 0.58 deg (osc at code 4, 587eeb8). As sign-off runs it, at the table's code
for ff (7; `signoff sim signoff/sanquadclock.toml osc --corner ff` at e4652c8), device_stress_margin
reads 1.929 V, from band 0's n pair drain to body (qp to ground), with band 15 at 1.893 V; and
quadrature_from_inphase at ss 4.897 deg (`signoff sim signoff/sanquadclock.toml quad --corner ss`
at e4652c8).
