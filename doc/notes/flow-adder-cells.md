# flow: the tap's counter on the platform's adder cells

**What failed.** In the flow's first two runs (2026-12-21) the band search's tap counter
(sqc_freq_cnt, clocked by d16 at 3.368 ns) missed setup by 0.04 ns after routing at the slow
corner, and the router's pin access took 3.4 minutes, once in global and once in detailed
routing.

**Cause.** The platform's adder map (ORFS sky130hd: ADDER_MAP_FILE) turns every adder into the
kit's full and half adder cells in ripple: the counter's carry ran through a chain of ha cells
(0.3 ns each at ss, 1.60 V). Those cells' pins are also the router's hardest to reach (with one
access point a pin it found no pattern for fa_2 at all).

**Fix.** ADDER_MAP_FILE empty in flow/config.mk (as ORFS's own gcd design has it) and
ABC_CLOCK_PERIOD_IN_PS = 3368: ABC maps the adders into gates against the fastest clock. The
tap domain's shortest period became 3.18 ns (slack 0.19 ns) and pin access 2.1 minutes each.
