# layout: the p switching pairs' width, between tail drive and band 15's quadrature at ss

**What failed.** On the drawn core and the drawn tail bank the row tail_drive
([2 pi Ron C_tail]^-1 of the p pair at the top tail code, at least 8 GHz; the plan's 8.5 GHz at
ss, design review T2) missed at ss: 7.97 GHz (ron_p 40.3 Ohm, ctail_p 495 fF) with the p pairs at
100 um (20 fingers of 5 um). A first try of 5.5 um fingers in the layout alone was DRC clean but
failed LVS: the taller devices' rings reached the vdd rail drawn at a fixed height under them.

**Widening, and what it costs.** Each width drawn and extracted (`make layout`: DRC 0 errors, LVS
match for the core and the tail bank), then `SQC_WORKERS=1 signoff sim
signoff/sanquadclock.toml ron --corner ss` and `SQC_WORKERS=3 signoff sim
signoff/sanquadclock.toml quad --corner ss` on a copy of the commit:

| p pair (fingers x um) | commit | fp_ghz at ss | ron_p (Ohm) | ctail_p (fF) | quadrature_from_inphase at ss (deg, band 15) |
|---|---|---|---|---|---|
| 100 (20 x 5) | a93a878 | 7.97 | 40.3 | 495 | 3.20 |
| 102 (20 x 5.1) | 7a50cc1 with wp 5.1, w=102 | - | - | - | 3.88 |
| 104 (20 x 5.2) | 7a50cc1 | 8.187 | 38.64 | 503.1 | 4.68 |
| 110 (22 x 5) | 0d592c7 | 8.437 | 36.65 | 514.8 | 7.94 |
| 115.5 (22 x 5.25) | 63cea38 | 8.712 | 34.77 | 525.5 | 11.82 |

The worst band in the quadrature row is band 15 (the top band, the least tank C) at every width;
bands 0 and 8 stay within 1 deg. The error grows about 0.5 deg a um of p-pair width, so the
plan's 8.5 GHz (about 111 um) is out of reach with the row held; 104 um is the widest tried
that keeps it (4.68 against 5).

**Cause.** Ron of the p pair falls as 1/W, but the pair's own diffusion is most of C_tail_p, so
the product improves only about half as fast (100 to 110 um: Ron -9 %, C_tail +4 %). Why band
15's quadrature moves with the pair was not isolated: the pair adds drain capacitance to the tanks
(wire_ip_ff 65.16 fF at 100 um, 67.07 at 110, from make layout) and C to the p tail node, whose
coil's resonance then sits lower against band 15's second harmonic; which of the two it is stays
open.

**Fix.** p pairs 104 um, 20 fingers of 5.2 um (spice/sqc_qvco_core.spice, layout/sqc_qvco_core.tcl):
the finger width is a floor-plan variable (wp) and the p rings' vdd rail follows the rings' lower
edge (yp - wp/2 - 0.825), which is what had shorted at 5.5 um. At 22 fingers the two devices'
wells of a pair came within the well spacing; joining them across the gap was DRC clean, but
22 fingers are not used. Tail drive at ss 8.19 GHz (at least 8, the plan's 8.5 open).

**The oscillator's rows, before and after** (`SQC_WORKERS=1 signoff sim signoff/sanquadclock.toml
ron --corner C`, `SQC_WORKERS=3 ... osc --corner C`; before: commit a93a878, after: commit
7a50cc1; quad at ss as in the table above):

| row (limit) | ss before | ss after | ff before | ff after | tt before | tt after |
|---|---|---|---|---|---|---|
| tail_drive (>= 8 GHz) | 7.973 | 8.187 | 11.904 | 12.198 | 9.596 | 9.836 |
| startup_gain (>= 2) | 2.745 | 2.751 | 3.457 | 3.444 | 3.619 | 3.618 |
| range_low (<= 3.9 GHz) | 3.487 | 3.474 | 3.723 | 3.709 | | |
| range_high (>= 4.1 GHz) | 4.314 | 4.286 | 4.502 | 4.474 | | |
| band_overlap (>= 1 MHz) | 72.86 | 72.00 | 130.7 | 129.3 | | |
| device_stress (<= 1.95 V) | 1.752 | 1.751 | 1.932 | 1.929 | | |
| quadrature_from_inphase (<= 5 deg) | 3.20 | 4.68 | | | | |

The rows already missed at the head stay where they were (iq_per_pct_tank_c 44.46 to 44.75 deg
at ss, 19.31 to 19.28 at ff; trim_step_flip 0.880 to 0.877 deg at ss; fo_over_fbare 0.984 at ss;
device_stress_margin 1.932 to 1.929 V at ff), except quad's current_window at ss, which grows with
the width: 9.62 deg at 100 um, 12.30 at 102, 15.78 at 104 (band 15 at the lower amplitude code).

**Open.** 8.5 GHz at ss with band 15's quadrature held needs more than the pair's width: less
tail C per um of pair (fewer shared strips, a smaller tail bank top code) or a band-15 I/Q
balance that does not move with the pair's load.
