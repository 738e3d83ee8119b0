# osc: the extracted core's bands

**What failed.** On the first extraction of the drawn core (layout 468c3e7, `signoff sim
signoff/sanquadclock.toml osc --corner ss`, branch xbench at bd0e85c) every band fell: band 0 at
the window's top end from 4.364 to 4.000 GHz at ss (range_high: at least 4.1), band 15 at its
bottom end from 3.357 to 3.209 GHz; no band reached 4.0 GHz at mid-window, so the bench stopped
with no drift figure and the loop had no lock band at ss.

**Cause.** The drawn tank wiring: `make layout` reports 83-84 fF from each tank node (met4/met5
buses and stubs: 18-20 fF to vss, 14.6 fF to its p tail node cm3/cm4, 11.7 fF to the bank's MSB
plate, 7.1 fF to the other tank node) against the schematic's 10 fF estimate. The main tank's
differential capacitance at band 8, ss went from 344.8 to 397.1 fF (+15 %; osc.bare on the
schematic and the extraction), the n tail's from 144.7 to 149.9 fF and the p tail's from 188.3 to
204.1 fF. The fixed part grew, so band 0 (least bank C) fell most (-8.3 %), band 15 least
(-4.4 %).

**Fix (parts outside the drawn cell).** Main coils 5.0 to 4.4 nH: band 0 at ss back to about
4.27 GHz, band 15 at ff to about 3.74 GHz, equal margins to range_high and range_low. The tail
coils first kept each tail's bare resonance over the main tank's at band 8, ss (n 2.565 to
2.509 nH, p 1.404 to 1.313 nH): quad at ss then left band 15 at 9.3 deg from quadrature after the
balanced start (row quadrature_from_inphase: at most 5), the window's upper edge below s = 1.
Band 15 at ss held at 0.92 and 0.85 of those coils (0.43, 0.92 deg), band 0 at 0.92 and 0.85
(0.38, 0.40 deg) (benches/quad.py run(), ss, vc 0.834 V), so both went to 0.88 of them: n 2.208 nH,
p 1.155 nH.
Quad at ss on the extraction then: 0.39 / 0.72 / 1.01 / 0.78 deg at bands 0 / 8 / 12 / 15
(near_quad_err_deg 1.01, schematic 2.20), tail window s = 0.84-1.09 about the design (centre
0.96; the schematic's was 0.92-1.0) (`signoff sim signoff/sanquadclock.toml quad --corner ss`).

**Result on the extraction** (`signoff sim signoff/sanquadclock.toml BENCH --corner C`, branch
xbench at edb17ab-7eb13fd; schematic figures from the issue-6 CI rehearsal in brackets):

| row | tt | ss | ff |
|---|---|---|---|
| range_low (GHz) | 3.558 (3.502) | 3.425 (3.357) | 3.712 (3.667) |
| range_high (GHz) | 4.416 (4.526) | 4.268 (4.364) | 4.542 (4.654) |
| band_overlap (MHz) | 119.6 (122.5) | 69.6 (71.6) | 148.6 (149.9) |
| device_stress (V) | 1.826 (1.838) | 1.739 (1.745) | 1.924 (1.932) |
| quadrature_from_inphase (deg) | 1.49 (1.66) | 1.01 (2.20) | 1.15 (1.01) |
| tail window (s) | 0.65-1.41 | 0.84-1.09 | 0.71-1.68 |

The band the search picks for 4.0 GHz moved to 6 (tt), 3 (ss) and 9 (ff); the logic's plant
(tests/cases/plant_*.toml) now takes its range, lock band, lock vc and K_VCO from these runs.
