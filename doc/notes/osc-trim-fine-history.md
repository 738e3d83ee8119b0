# osc: the fine trim's sizes and figures, by cut

The core's tapped trim bank (sqc_qvco_core, units XT*, C_s XCs*) is the trim's fine segment
since the second cut of the trim (issue "The I/Q error within 2 deg at every corner"). Its
comment in spice/sqc_qvco_core.spice gives today's figures only; the earlier sizes and the
figures each was measured at are kept here, oldest first.

| when | sizes | step a code | reach | source |
|---|---|---|---|---|
| first cut, rail-limited core | unit nfet_01v8 1 x 0.15 um, on the tank | 1.0 deg near code 32 (tt) | quadrature lost at codes 0 and 63 | design note: trim step three times too large |
| first cut | unit 0.42 x 0.15 um (the kit's smallest), on the tank | 0.39 deg, mean over 0-63 (tt) | +12.5 / -12.0 deg at codes 0 / 63 | same note |
| second cut, first build (b19b348, comment of 54a330d) | units on a tapped node, C_s 5.4 x 5.4 um, r ~0.6 | 0.44 deg (tt), 1.09 (ss); 0.021-0.032 % of C_m | 63 codes 1.3-2.0 % of C_m | osc bench, trim_step_flip, at that commit |
| CI rehearsal of 6971731 | as above | 0.33 / 0.88 / 0.32 deg (tt / ss / ff) | sample 3 out of reach | datasheet's pending list at that run |
| attempt ceb88c7 (reverted in 1b17b20) | C_s 12 x 12 um, r ~0.87 | 0.300 / 0.412 / 0.235 deg | +-1.29 / +-1.12 % of C_m (tt / ss) | design note: the trim's step and reach fell with the moved tails |
| after the tails moved, CI of 54e8027 (today) | C_s 5.4 x 5.4 um | 0.1264 / 0.1881 / 0.0929 deg | +-0.55-0.6 % of C_m, +-2.9-5.9 deg | README results (rows trim_step_flip, iq_per_pct_tank_c) |

The step in % of C_m is the step in degrees over the coupling (iq_per_pct_tank_c: 6.887 /
10.79 / 5.178 deg per 1 % at tt / ss / ff in the CI of 54e8027): 0.0184 / 0.0174 / 0.0179 %.
The fine segment keeps this size: with the coarse segment (sqc_trim_coarse) the reach comes
from the coarse steps, and the fine span (1.1-1.2 % of C_m) sets the largest coarse step the
search can bridge (design note: the coarse trim segment against a linearised tapped bank).
