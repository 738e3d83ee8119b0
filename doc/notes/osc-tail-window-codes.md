# osc: the tail window at the amplitude step's codes

**Symptom.** At the amplitude step's codes (tt 13, ss 24, ff 7; design note: The amplitude step
on transistors) the row tail_window (quad bench, tail_pts_err_deg <= 5 deg) failed at every
corner: the high point (band 15, both tail coils' L times 1/0.87^2) read 18.9, 23.2 and 13.3 deg
at tt, ss and ff, while the low point (band 0, times 1/1.13^2) held at 0.12-0.14 deg. The CI
rehearsal of 6971731 (old codes) had failed it at tt and ff.

**Runs at the old placement** (tail coils 3.53 and 1.85 nH, n centre tap 0.66 nH;
`SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/quad.py --window` at 824193f; s is the tail coils'
scale, each edge the last s held and, in brackets, the first s lost):

| corner | low edge, band 0 | high edge, band 15 | points b0 / b15, deg |
|---|---|---|---|
| tt | 0.648 (0.595: in phase) | 1.189 (1.297: 16.2 deg) | 0.12 / 18.9 |
| ss | 0.707 (0.648: in phase) | 1.091 (1.189: 10.4 deg) | 0.14 / 23.2 |
| ff | 0.595 (0.545: in phase) | 1.189 (1.297: 8.5 deg) | 0.13 / 13.3 |

The two points are 1.687 apart in s (0.783 to 1.321). At ss two more points
(`SQC_CORNER=ss python3 benches/quad.py --point <band> Xltn=<s>,Xltp=<s>`, added in f0a67b4, on
824193f's spice/sqc_qvco.spice, vc at the quad bench's mid-window, 0.834 V) put the edges at 0.673-0.707 (0.673: in phase) and
1.091-1.139 (1.139: 5.49 deg): ss's window spans 1.54-1.69, so no placement of the two coils
together holds both points at ss.

**Cause.** The two edges are of two kinds. At the low edge (tails too high, band 0) the in-phase
mode takes over (Q within 2 deg of I or of its opposite). At the high edge (tails too low, band 15) quadrature
skews by degrees, with no change of mode: 2.1, 5.5, 10.4 and 29.6 deg at s 1.09, 1.14, 1.19 and
1.41 at ss. Each edge band has one edge only in the search range: band 15 holds down to s 0.60
(0.58 deg) and band 0 up to 1.5 (0.32 deg). The probes at ss, one at a time (`--point` as above,
the other coils at 1):

| band | coils scaled | err, deg |
|---|---|---|
| 15 | Xltn 1.32 | 1.63 |
| 15 | Xltp 1.32 | 13.7 |
| 15 | Xltn 1.321, Xltp 1.096 | 6.99 |
| 15 | Xltn 1.453, Xltp 1.057 | 7.27 |
| 0 | Xltn 0.65 | 0.21 |
| 0 | Xltp 0.65 | 0.15 |
| 0 | Xltn 0.783, Xltp 0.65 | 0.11 |
| 0 | both 0.65, Xchp 0.7 or 1.4 | 89.6, 87.8 (in phase) |
| 0 | both 0.65, Xchn 1.4 | 89.8 (in phase) |
| 0 | both 0.65, Xchn 0.7 | 0.16 |
| 15 | both 1.19, Xchp 0.7 | 28.2 |
| 15 | both 1.19, Xchn 0.7 | 0.20 |

The p tail sets most of the high edge and the n tail adds to it, so the coils apart (n larger,
p smaller) shift the window without widening it. The n centre tap widens it on both sides: it
carries the n tails' common mode, the in-phase mode's path at 2 f_o, and at 0.7 x (0.46 nH) the
in-phase mode at band 0 stays off to s 0.55 (0.50: in phase) and band 15 holds to s 1.19 (0.20
deg; 1.32: 5.35, 1.41: 13.0, at ss with both coils scaled). The p centre tap does not help
either edge.

**Fix** (b8ed9a5). n centre tap 0.46 nH (oxide 8 fF); both tail coils times 0.82 (2.89 and
1.52 nH, 1.31 x the first cut's; oxide 33 and 24 fF, with the side, as sqrt(L)), the middle of
ss's window with the new tap (0.53 to 1.31 of the old coils). The tail map stays the identity.

**Result** (`SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/quad.py --window` at b8ed9a5; s now
relative to the new coils):

| corner | low edge, band 0 | high edge, band 15 | centre | points b0 / b15, deg | bands 0/8/12/15 worst, deg | amp_lo_err_deg |
|---|---|---|---|---|---|---|
| tt | 0.545 (0.500: in phase) | 1.834 (2.0: 10.3 deg) | 1.00 | 0.13 / 0.46 | 0.24 | 0.42 |
| ss | 0.707 (0.648: in phase) | 1.542 (1.682: 9.7 deg) | 1.04 | 0.18 / 0.72 | 0.42 | 0.67 |
| ff | <= 0.5 (open) | >= 2.0 (open, 0.69 deg) | 1.00 | 0.12 / 0.26 | 0.16 | 0.24 |

The window common to the three corners is ss's, 0.707-1.542 at least: 2.18 in s against the
1.687 the row asks (in frequency a span of 1.48 against 1.30); the points sit 5 % (low) and 8 %
(high) in frequency inside its edges. At the crossings
(`SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/quad.py`, b8ed9a5 and f0a67b4, the same circuit)
at their codes:

| crossing | code | bands 0 / 8 / 12 / 15, deg | points b0 / b15, deg | amp_lo_err_deg |
|---|---|---|---|---|
| ss_cold | 27 | 0.11 / 0.14 / 0.17 / 0.18 | 0.14 / 0.36 | 0.21 |
| ff_hot | 5 | 0.14 / 0.23 / 0.38 / 0.56 | 0.21 / 0.78 | 1.53 |
| ff_rchigh | 16 | 0.09 / 0.14 / 0.18 / 0.20 | 0.08 / 0.43 | 0.34 |
| ss_rclow | 1 | 0.37 / 14.9 / 74.7 / 87.9 (in phase) | 0.36 / 89.1 | 89.3 |

ss_rclow fails with either placement: with 824193f's coils (`SQC_CORNER=ss_rclow SQC_WORKERS=2
python3 benches/quad.py 0.806353 0.806353`, the same bench on that file) bands 0 / 8 / 12 / 15
read 0.52 / 20.3 / 79.8 / 86.3 deg and the points 0.37 / 1.49. The cause is the current, not the
tails: at code 1 (26 units) band 15 goes in phase whatever the coils or taps (`--point 15` at
b8ed9a5: Xchn 1.435, 0.7 or Xltn, Xltp 1.3: 43.3, 88.9, 89.1 deg; Xchp 0.7: 51.7), and at codes 5
and 9 it holds (`SQC_AMP=5` and `9`, `--point 15 Xchp=1`: 0.40 and 0.35 deg). The amplitude step
reaches code 1 there (qvco_lib.AMP_CODE); the current window at ss_rclow stays open with the
amplitude step's and the DAC's notes.

At tt the osc bench (`SQC_CORNER=tt SQC_WORKERS=2 python3 benches/osc.py --bands 0,8,15`, at
b8ed9a5 and with 824193f's spice/sqc_qvco.spice for the old column):

| tt | old placement | new placement |
|---|---|---|
| fmin / fmax, GHz | 3.568 / 4.364 | 3.573 / 4.406 |
| f_o / f_bare (band 8) | 0.981 | 0.986 |
| bare tail resonances n / p, GHz | 6.48 / 7.97 | 7.16 / 8.80 |
| I/Q error per 1 % of main-tank C, deg | 22.1 | 7.80 |
| trim step near the flip, deg | 0.385 | 0.146 |
| device stress, V (body forward bias) | 1.864 (0.110) | 1.871 (0.111) |
| pushing, MHz/V (supply spur, dBc) | 36.9 (-56.6) | 21.1 (-61.5) |
| qvco power, mW | 4.36 | 4.36 |
| amplitude code largest | 1 | 1 |

At ss the ron bench (`SQC_CORNER=ss python3 benches/ron.py`, the same two files): start-up gain
3.16 -> 3.17, tail drive 8.00 -> 8.01 GHz (the tail nodes' C moves by 0.3 fF; the 8.5 GHz of
design review T2 is not reached either way).
