# osc: the tail window at the amplitude step's codes

**Symptom.** At the amplitude step's codes (tt 13, ss 24, ff 7; design note: The amplitude step on
transistors) the row tail_window (quad bench, tail_pts_err_deg <= 5 deg) failed at every corner:
the high point (band 15, both tail coils' L times 1/0.87^2) read 18.9, 23.2 and 13.3 deg at tt, ss
and ff, while the low point (band 0, times 1/1.13^2) held at 0.12-0.14 deg. The CI rehearsal of
6971731 (old codes) had failed it at tt and ff.

**Runs at the old placement** (tail coils 3.53 and 1.85 nH, n centre tap 0.66 nH; `SQC_CORNER=<c>
SQC_WORKERS=2 python3 benches/quad.py --window` at 824193f; s is the tail coils' scale, each edge
the last s held and, in brackets, the first s lost):

| corner | low edge, band 0 | high edge, band 15 | points b0 / b15, deg |
|---|---|---|---|
| tt | 0.648 (0.595: in phase) | 1.189 (1.297: 16.2 deg) | 0.12 / 18.9 |
| ss | 0.707 (0.648: in phase) | 1.091 (1.189: 10.4 deg) | 0.14 / 23.2 |
| ff | 0.595 (0.545: in phase) | 1.189 (1.297: 8.5 deg) | 0.13 / 13.3 |

The two points are 1.687 apart in s (0.783 to 1.321). At ss two more points (`SQC_CORNER=ss python3
benches/quad.py --point <band> Xltn=<s>,Xltp=<s>`, added in f0a67b4, on 824193f's
spice/sqc_qvco.spice, vc at the quad bench's mid-window, 0.834 V) put the edges at 0.673-0.707
(0.673: in phase) and 1.091-1.139 (1.139: 5.49 deg; about 1.13 between 2.08 and 5.49): ss's window
spans 1.54 to about 1.68, under the 1.687 needed, so no placement of the two coils together holds
both points at ss with anything to spare.

**Cause.** The two edges are of two kinds. At the low edge (tails too high, band 0) the in-phase
mode takes over (Q within 2 deg of I or of its opposite). At the high edge (tails too low, band 15)
quadrature skews by degrees, with no change of mode: 2.1, 5.5, 10.4 and 29.6 deg at s 1.09, 1.14,
1.19 and 1.41 at ss. Each edge band has one edge only in the search range: band 15 holds down to s
0.60 (0.58 deg) and band 0 up to 1.5 (0.32 deg). The probes at ss, one at a time (`--point` as
above, the other coils at 1):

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

The p tail sets most of the high edge and the n tail adds to it, and the low edge comes from the
two together, so the two shapes tried apart (n larger, p smaller) did not widen the window. The n
centre tap widens it on both sides: it carries the n tails' common mode, the in-phase mode's path
at 2 f_o, and at 0.7 x (0.46 nH) the in-phase mode at band 0 stays off to s 0.55 (0.50: in phase)
and band 15 holds to s 1.19 (0.20 deg; 1.32: 5.35, 1.41: 13.0, at ss with both coils scaled). The p
centre tap does not help either edge.

**Fix.** First (b8ed9a5) the n centre tap 0.46 nH (oxide 8 fF) and both tail coils times 0.82 (2.89
and 1.52 nH, 1.31 x the first cut's; oxide 33 and 24 fF, scaled as sqrt(L) with the side), the
middle of ss's window with that tap (0.53 to 1.31 of the old coils). The tap also turned out to set
most of the I/Q coupling, so it was taken on to 0.33 nH (oxide 7 fF; 726d2ff): in series with the 2
pF bypass it resonates at 6.2 GHz (0.66 nH: 4.4 GHz, 0.46 nH: 5.2 GHz, 0.23 nH: 7.4 GHz), and the
reactance left at 8 GHz falls from 23 to 13 and 7 Ohm. At tt (`SQC_CORNER=tt SQC_WORKERS=2 python3
benches/osc.py --bands 0,8,15`, the bench of f0a67b4 on the commits named, the other cells with
Xchn's or the tail coils' lines edited; I/Q error per 1 % of main-tank C at band 8, then the trim
step near the flip):

| tt | tail coils 3.53 / 1.85 nH | 2.89 / 1.52 nH |
|---|---|---|
| n tap 0.66 nH | 22.1 deg, 0.385 deg (824193f) | 15.1, 0.269 |
| n tap 0.46 nH | 10.1, 0.191 | 7.80, 0.146 (b8ed9a5) |
| n tap 0.33 nH | - | 5.59, 0.105 (726d2ff) |
| n tap 0.23 nH | - | 4.86, 0.091 |

0.23 nH puts the series resonance inside 2 f_o's range (7.1-8.8 GHz) for 0.7 deg more: not taken.
The tail map stays the identity.

**Result** (`SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/quad.py --window`; s relative to the new
coils; each edge the last s held and, in brackets, the first s lost):

| corner | n tap | low edge, band 0 | high edge, band 15 | centre | points b0 / b15, deg | bands 0/8/12/15 worst, deg | amp_lo_err_deg |
|---|---|---|---|---|---|---|---|
| tt | 0.46 (b8ed9a5) | 0.545 (0.500: in phase) | 1.834 (2.0: 10.3 deg) | 1.00 | 0.13 / 0.46 | 0.24 | 0.42 |
| ss | 0.46 (b8ed9a5) | 0.707 (0.648: in phase) | 1.542 (1.682: 9.7 deg) | 1.04 | 0.18 / 0.72 | 0.42 | 0.67 |
| ff | 0.46 (b8ed9a5) | <= 0.5 (open) | >= 2.0 (open, 0.69 deg) | 1.00 | 0.12 / 0.26 | 0.16 | 0.24 |
| tt | 0.33 (726d2ff) | <= 0.5 (open, 0.16 deg) | >= 2.0 (open, 0.80 deg) | 1.00 | 0.08 / 0.33 | 0.20 | 0.40 |
| ss | 0.33 (726d2ff) | 0.545 (0.500: in phase) | 1.682 (1.834: 7.6 deg) | 0.96 | 0.13 / 0.62 | 0.37 | 0.68 |
| ff | 0.33 (726d2ff) | <= 0.5 (open, 0.10 deg) | >= 2.0 (open, 0.47 deg) | 1.00 | 0.03 / 0.20 | 0.14 | 0.21 |

With the 0.33 nH tap the window common to the three corners is ss's, 0.545-1.682 at least: 3.09 in
s against the 1.687 the row asks (in frequency a span of 1.76 against 1.30); the points sit 20 %
(low) and 13 % (high) in frequency inside its edges, and its centre (0.96) is within the search's
resolution (2^(1/8) in s) of the coils.

At the crossings (`SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/quad.py` at their codes; the 0.46
nH rows on b8ed9a5's circuit with the bench of f0a67b4, the 0.33 nH rows at 726d2ff):

| crossing | code | n tap, nH | bands 0 / 8 / 12 / 15, deg | points b0 / b15, deg | amp_lo_err_deg |
|---|---|---|---|---|---|
| ss_cold | 27 | 0.46 | 0.11 / 0.14 / 0.17 / 0.18 | 0.14 / 0.36 | 0.21 |
| ss_cold | 27 | 0.33 | 0.08 / 0.11 / 0.12 / 0.13 | 0.04 / 0.23 | 0.16 |
| ff_hot | 5 | 0.46 | 0.14 / 0.23 / 0.38 / 0.56 | 0.21 / 0.78 | 1.53 |
| ff_hot | 5 | 0.33 | 0.12 / 0.20 / 0.33 / 0.53 | 0.13 / 0.78 | 6.78 (band 15, code 3) |
| ff_rchigh | 16 | 0.46 | 0.09 / 0.14 / 0.18 / 0.20 | 0.08 / 0.43 | 0.34 |
| ff_rchigh | 16 | 0.33 | 0.06 / 0.09 / 0.13 / 0.17 | 0.04 / 0.31 | 0.35 |
| ss_rclow | 1 | 0.46 | 0.37 / 14.9 / 74.7 / 87.9 (in phase) | 0.36 / 89.1 | 89.3 |
| ss_rclow | 1 | 0.33 | 0.37 / 36.2 / 86.3 / 88.9 (in phase) | 0.31 / 89.4 | 89.5 |

The 0.33 nH tap costs ff_hot its current window at band 15: 10 % under the code's current (code 3)
it skews by 6.78 deg against 1.53 with 0.46 nH. It is a skew of the high-edge kind (tails too low):
`SQC_CORNER=ff_hot SQC_AMP=3 python3 benches/quad.py --point 15 Xltn=<s>,Xltp=<s> 0.87688 0.87688`
at 726d2ff reads 4.99, 6.78 (the bench) and 10.2 deg at s 0.9, 1 and 1.1. The crossings' rows
(bands 0 and 15 at the code) hold at ff_hot either way; the current window is judged at tt, ss and
ff, where it holds (0.21-0.68 deg). The choice stays with 0.33 nH for the I/Q coupling and the
wider tail window at ss; 0.46 nH (b8ed9a5) is the fallback if ff_hot's current window is wanted, at
7.8 / 12.1 / 5.9 deg per 1 % and ss's narrower window above.

ss_rclow fails with any placement: with 824193f's coils (`SQC_CORNER=ss_rclow SQC_WORKERS=2 python3
benches/quad.py 0.806353 0.806353` at f0a67b4 on that file, vc the bench's mid-window) bands 0 / 8
/ 12 / 15 read 0.52 / 20.3 / 79.8 / 86.3 deg and the points 0.37 / 1.49. The cause is the current,
not the tails: at code 1 (26 units) band 15 goes in phase whatever the coils or taps (`--point 15
... 0.806353 0.806353` at f0a67b4: Xchn 1.435, 0.7 or Xltn, Xltp 1.3: 43.3, 88.9, 89.1 deg; Xchp
0.7: 51.7), and at codes 5 and 9 it holds (`SQC_AMP=5` and `9`, `--point 15 Xchp=1`: 0.40 and 0.35
deg). The amplitude step reaches code 1 there (qvco_lib.AMP_CODE); the current window at ss_rclow
stays open with the amplitude step's and the DAC's notes.

The osc bench at each corner (`SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/osc.py --bands 0,8,15`;
old: 824193f's spice/sqc_qvco.spice at f0a67b4; new: 726d2ff):

| figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| fmin / fmax, GHz | 3.568 / 4.364 | 3.571 / 4.405 | 3.436 / 4.250 | 3.439 / 4.290 | 3.709 / 4.474 | 3.715 / 4.514 |
| f_o / f_bare (band 8) | 0.981 | 0.985 | 0.973 | 0.978 | 0.987 | 0.992 |
| bare tail resonances n / p, GHz | 6.48 / 7.97 | 7.16 / 8.80 | 6.49 / 7.86 | 7.18 / 8.67 | 6.39 / 8.02 | 7.08 / 8.86 |
| I/Q error per 1 % of main-tank C, deg | 22.1 | 5.59 | 28.0 | 8.82 | 19.3 | 4.03 |
| trim step near the flip, deg | 0.385 | 0.105 | 0.478 | 0.161 | 0.317 | 0.078 |
| device stress, V | 1.864 | 1.871 | 1.810 | 1.811 | 1.929 | 1.941 |
| body forward bias, V | 0.110 | 0.110 | 0.129 | 0.121 | 0.087 | 0.095 |
| pushing, MHz/V | 36.9 | 20.6 | 88.0 | 51.8 | 17.0 | 11.0 |
| supply spur, dBc | -56.6 | -61.7 | -49.1 | -53.7 | -63.4 | -67.2 |
| qvco power, mW | 4.36 | 4.36 | 4.76 | 4.77 | 4.18 | 4.18 |
| amplitude code largest | 1 | 1 | 1 | 1 | 1 | 1 |
| rectifier margin v(s) - v(sr) at the code / next, mV | -9.3 / 5.0 | -4.8 / 9.0 | 0.4 / 7.4 | 3.0 / 10.0 | -20.5 / -0.8 | -14.4 / 4.5 |

The stress at ff rises by 12 mV (band 0, with the smaller tail coils; the n tap from 0.46 to 0.33
nH moves it by less than 1 mV): 1.941 V keeps the specification's 1.95 V by 9 mV, and the plan's
1.90 V (device_stress_margin) stays open at ff as before. The swing rises by about 1 % (tt 1.487 ->
1.503 V), so the rectifier's margin at the code rises by 2.6-6.1 mV towards the comparator's trip;
the step still stops at the same codes (amplitude_code_largest 1 at the three corners).

At ss the ron bench (`SQC_CORNER=ss python3 benches/ron.py` on 824193f's spice/sqc_qvco.spice, then
at b8ed9a5, then at 726d2ff): start-up gain 3.16, 3.17, 3.17; tail drive 8.00, 8.01, 8.01 GHz (the
tail nodes' C moves by 0.4 fF at most; the 8.5 GHz of design review T2 is not reached either way).

Under the sign-off run (`SQC_WORKERS=2 signoff sim signoff/sanquadclock.toml quad --corner <c>` at
1c17b65, after the cell-list fix of the note: quad and ron under the sign-off run after the peak
detector joined the osc bench): tail_window 0.33 / 0.62 / 0.20 deg, quadrature_from_inphase 0.20
/ 0.37 / 0.14 deg and current_window 0.40 / 0.68 / 0.21 deg at tt / ss / ff, the figures above.
`SQC_WORKERS=2 signoff sim signoff/sanquadclock.toml osc --corner <c>` at 99c068a (all 16 bands)
at ss / ff: range 3.439-4.290 / 3.715-4.514 GHz, overlap 59.9 / 130.2 MHz, device_stress 1.811 /
1.941 V, iq_per_pct_tank_c 8.82 / 4.03 deg (missed, at most 3), trim_step_flip 0.161 / 0.078 deg,
supply_spur -53.7 / -67.2 dBc, drift_after_calibration 0.33 / 24.5 MHz, amplitude_code_largest 1
/ 1; missed as before: fo_over_fbare (0.978 / 0.992), core_source_saturated at ss (-0.056 V, the
DAC's headroom) and device_stress_margin at ff (1.941 V).
