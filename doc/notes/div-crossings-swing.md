# divider: latch swing at the crossings

**What failed.** At the crossing ss_rclow (ss, 1.71 V, 125 C, res and cap low) the divider bench
missed its common-mode case: with half the nominal swing and the clock's common mode at vdd-0.10
or vdd-0.55 V it no longer divided by 32 (`SQC_CORNER=ss_rclow python3 benches/divider.py`, the
bench's ideal 50 uA; runs cm0, cm1). Every other check held there and at the other crossings;
at ss_cold the highest input frequency that divided was 5.25 GHz, just over the 5 GHz check.

**Cause.** The second /2 took the first one's output, 0.27-0.30 V differential peak in those two
runs (0.36 V at nominal swing), and with res low at 125 C its latch's gm R (load 3.7 kohm at
the nominal res) was too small to regenerate from it: the second stage's output wandered
between 2 and 4 input periods. A clock common mode at either end of the range takes some of the
first stage's tail current (clock pair or tail squeezed), hence the smaller swing.

**Fix.** The latch loads 15 % longer (res_high_po w=0.69, l=6.8 -> 7.8 um: about 4.2 kohm,
0.63 V a side at 150 uA; the tails unchanged): gm R up 15 % at every corner. After it (benches/
divider.py, development runs, then the crossings driver): every check holds at tt, ss, ff and
the four crossings; highest input that divides 10.25 GHz (tt), 7.5 (ss), 12 (ff), 5.5
(ss_cold), 9.75 (ff_hot), 11 (ff_rchigh), 9.0 GHz (ss_rclow); delay to fb 812 ps at tt.

**Still open.** Fed the unit current that sqc_bias gives at the crossings instead of 50 uA, the
divider still misses: at ss_cold (31.8 uA) it divides at nominal swing but not in the split-
supply run, at ss_rclow (81.7 uA) the common-mode case fails (design note: the unit current
spreads 32-82 uA over the crossings; signoff/pending: cross-div, cross-bias).
