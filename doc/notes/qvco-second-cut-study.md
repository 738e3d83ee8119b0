# osc: the oscillator's second cut, a study of two regimes

**Question.** The first cut holds quadrature weakly (f_o near the main tank's bare resonance,
about 19 deg of I/Q error per 1 % of tank C difference at tt). Two candidates were compared before
the core was rebuilt (architecture, "Oscillator, second cut"; design review S2):
(a) rail-limited pairs in deep triode on a regulated core supply vddc, no current source;
(b) the core on VDD with its current from a DAC, set at each corner to the largest current whose
swing keeps the device-stress target of 1.90 V (design review T2).

**Runs.** `benches/qvco_study.py` at commit 69659b3 (on the first cut's files), by hand, one corner
a call (`SQC_CORNER=<corner> python3 benches/qvco_study.py --cand a|b|first ...`), on the drawn
core's extraction (`make layout`) with the first cut's parent rewritten per candidate: (a) the
core's supply and p centre tap on an ideal vddc, the n centre tap to ground through its 0.66 nH,
no current source; (b) the core source as N unit nfets (w=4 l=0.5) on vbn from an ideal 50 uA
unit (a stand-in for the new bias); `--k` scales L_m with an ideal C making up the tank, `--ts`
scales both tail coils, `--mm` puts +0.5 % of the main tank's C across I and -0.5 % across Q.
Figures: `quad` the quad bench's balanced start (60 ns, seeded noise, bands 0 and 15, distance from
quadrature), `phase` Q's phase behind I from the kick at band 8 (12-24 ns), `gain` the ron bench's
start-up gain, `stress` the osc bench's terminal-pair stress and the worst body forward bias,
`detail` swing and supply power. The vc was 0.85 V throughout.

**(a) fails its bounds (S2), studied no further.**

| bound | vddc 1.30 | 1.40 | 1.45 | 1.55 | 1.65 | 1.70-1.71 |
|---|---|---|---|---|---|---|
| start-up gain, ss_cold, band 0 / 15 | (no start) | - | 0.32 / 0.20 | 0.98 / 0.64 | 2.39 / 1.63 | 3.44 / 2.42 (1.71) |
| stress, ff_hot (band 0 / 15), V | 1.836 / 1.812 | 1.852 / 1.865 | 1.922 / 1.886 | 1.963 / 1.926 | - | 2.135 / 2.083 (1.70) |
| body forward bias, ff_hot, V | 0.15 | 0.23 | 0.25 | 0.27 | - | 0.33 |

Start-up gain 2 at ss, -40 C needs vddc >= about 1.68 V (band 15); stress at ff, 125 C stays
within 1.90 V only below about 1.43 V (within 1.95 V below about 1.53 V). The pass device: a
pfet_01v8 of 1000 um (100 x 10 um, l 0.15), gate at 0.2 V, 8 mA from 1.71 V drops 37-39 mV at ss,
ss_cold and ss_rclow (op runs, build/run/study/dropout), in deep triode (V_dsat 0.41-0.65 V), i.e.
with no loop gain left; a saturated pass device needs the ~0.2 V of the plan. No level meets the
three: 1.68 V > 1.53 V even before the regulator's drop.

**(b): the core on VDD with an amplitude code.** The same core and coils; tail coils scaled.

| at tt (N units of 50 uA) | first cut (36, ts 1) | b: 36, ts 1 | b: 52-60, ts 1 | b: 60, ts 1.5 | b: 76, ts 1.5 | b: 72-100, k 0.5 |
|---|---|---|---|---|---|---|
| f_o / f_bare (band 8) | 0.996 | 0.996 | - | 0.983 | - | 0.994 |
| deg per 1 % of tank C (band 8) | 19.0 | 19.0 | 13.7-14.0 | 11.9 | 11.1 | 26.9-27.8 |
| quad, band 0 / 15, deg | 0.45 / 1.43 | 0.44 / 1.43 | in phase at band 0 (N >= 52) | 0.19 / 0.46 | 0.17 / 0.33 | 0.19-0.55 / 0.57-1.02 |
| stress band 0, V | 1.824 | 1.824 | 1.844-1.896 | 1.950 | 2.005 (ts 1) | 1.831-1.841 |
| supply power, mW | 3.3 | 3.3 | 4.5-4.8 | 4.7 | 5.2 | 6.4-8.0 |

Lower-impedance tanks with the same pairs (k 0.5: L_m 2.2 nH, twice the tank C, twice the current
for the same swing) made the coupling weaker (27 deg per 1 %): the tails' share of the energy fell.
A larger current strengthens the coupling (19 -> 14 deg) but moves the tail window: band 0 went in
phase at N >= 52 with the first cut's tail coils; with both tail coils 1.5 times larger it held up
to N 92 and the coupling reached 11-12 deg per 1 %.

(b) at tt and the crossings (tail coils x 1.5, ideal unit current; N at the stress target):

| corner | N (units) | stress b0 / b15, V | fwd, V | f_o / f_bare | deg per 1 % | N window (quad <= 5 deg) | tail window (ts, quad <= 5 deg) | gain b0 / b15 | power, mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 52-60 | 1.950 / 1.836 (60) | 0.20 | 0.983 | 11.9 (60) | 44 to >= 92 (36: 7.2 deg at b15) | 1.2 to 2.2 (1.0: b0 in phase) | 4.57 / 3.69 | 4.7-5.3 |
| ss_cold | 68-76 | 1.875 / 1.764 | 0.15 | 0.986 | 16.4 | 44 to >= 76 (36: 6.8) | 1.0 to < 2.2 (2.2: b15 24.7) | 3.04 / 2.11 | 4.1-5.1 |
| ff_hot | 68 | 1.892 / 1.815 | 0.29 | 0.971 | 11.4 | 36 to >= 76 | 1.5 to 2.2 (1.2: b0 in phase) | 3.76 / 3.20 | 4.7-5.4 |
| ff_rchigh | 36-44 | 1.920 / 1.954 (44) | 0.13 | 0.992 | 16.0 | 36 (4.95) to >= 76 | 1.0 to < 2.2 (2.2: b15 24.6) | 3.86 / 3.17 | 4.2-4.3 |
| ss_rclow | 68-76 | 1.843 / 1.763 | 0.16 | 0.975 | 13.4 | 44 to >= 76 (36: 6.7) | 1.2 to 2.2 (1.0: b0 in phase) | 4.63 / 3.65 | 4.3-5.1 |

The tail window common to tt and the four crossings has its low edge between ts 1.2 and 1.5
(ff_hot) and its high edge between 1.5 and 2.2 (ss_cold, ff_rchigh): only ts 1.5 was held at
every point, and the plan's +-13 % in frequency (the ledger's +-8 % and 5 % to spare: L times 0.78
to 1.32) is not shown. The current window below the code's current reaches 0.6-0.85 of it
everywhere (44 units against 52-76).

The first cut as built (sqc_bias's unit current, 36 units, its tail coils; `--cand first`, the
same commit), for the side-by-side:

| corner | stress b0 / b15, V | fwd, V | gain b0 / b15 | quad b0 / b15, deg | deg per 1 % | power, mW |
|---|---|---|---|---|---|---|
| tt | 1.824 / 1.820 | 0.05 | 4.00 / 3.14 | 0.45 / 1.43 | 19.0 | 3.3 |
| ss | 1.736 / 1.728 | 0.04 | 3.81 / 2.59 | 0.37 / 0.89 | 25.8 | 3.2 |
| ff | 1.920 / 1.924 | 0.08 | 3.74 / 3.24 | 0.57 / 1.08 | 14.9 | 3.5 |
| ss_cold | 1.734 / 1.793 | 0.12 | 2.66 / 1.81 | 0.92 / 2.24 | slipping (233 deg at code 32) | 2.0-2.1 |
| ff_hot | 1.779 / 1.751 | 0.19 | 3.57 / 3.00 | in phase / 0.87 | quadrature lost (178 deg) | 4.5-4.7 |
| ff_rchigh | 1.909 / 1.950 | 0.08 | 3.28 / 2.57 | 1.04 / 3.68 | 14.2 | 2.3-2.4 |
| ss_rclow | 1.758 / 1.747 | 0.10 | 4.36 / 3.41 | in phase / 0.58 | 24.9 | 4.2-4.7 |

**Decision: (b).** (a) has no core supply level (start-up needs 1.68 V, stress allows 1.53 V).
(b) starts with gain >= 2.1 everywhere, keeps quadrature from a balanced start at every point of
its code at tt and the crossings, and its amplitude code absorbs the current's spread. It does not
reach the plan's 3 deg per 1 %: 11-16 deg at the stress-limited current, against 19 in the first
cut; the pairs reach the edge of triode only, so f_o stays at 0.97-0.99 of the bare resonance
(the reference design's 0.66 comes from deep triode, which the stress bound forbids on VDD). The
second cut builds (b) with the tail coils at 1.6 times the first cut's (the middle of the bracketed
edges); the 3-degree row stays open with these figures.

**Built (b), first figures.** The second cut's schematic (sqc_idac, tapped trim nodes, tail-bank
plates on vg3, tail coils 1.6 x) with the first drawing's wiring as estimates, by hand
(`SQC_CORNER=<corner> python3 benches/osc.py`, `quad.py`, `ron.py`; tt and ff at 53af368, ss at
48109e4 with its amplitude code 12):

| corner | code (units) | f_o / f_bare | deg per 1 % | trim step, deg | stress, V | fwd, V | quad worst, deg | tail points b0 / b15, deg | current -10 %, deg | start-up gain | tail drive, GHz | power, mW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 (54) | 0.981 | 17.7 | 0.44 | 1.894 | 0.11 | 0.38 | 0.12 / 4.84 | 0.49 | 3.60 | 10.0 | 4.7 |
| ss | 12 (48) | 0.979 | 34.5 | 1.09 | 1.768 | 0.10 | 1.74 | 0.19 / 16.2 | 2.77 | 2.91 | 8.34 | 4.1 |
| ff | 7 (38) | 0.994 | 22.7 | 0.48 | 1.904 | 0.07 | 0.46 | 0.12 / 27.1 | 1.25 | 3.30 | 12.7 | 3.7 |

At the crossings (the same benches at 48109e4, `osc.py --bands 0,8,15`; sqc_bias's own unit
current, which the amplitude code absorbs):

| crossing | code (units) | f_o / f_bare | deg per 1 % | trim step, deg | stress, V | fwd, V | quad worst, deg | tail points b0 / b15, deg | current -10 %, deg | start-up gain | tail drive, GHz | power, mW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 27 (78) | 0.987 | 31.9 | 0.42 | 1.821 | 0.15 | 0.42 | 0.07 / 19.5 | 0.68 | 2.15 | 8.65 | 4.2 |
| ff_hot | 5 (34) | 0.968 | 15.1 | 0.44 | 1.809 | 0.13 | 0.25 | 0.11 / 0.35 | 0.33 | 2.97 | 11.4 | 4.4 |
| ff_rchigh | 16 (56) | 0.996 | 34.5 | 0.82 | 1.898 | 0.08 | 13.9 (band 15) | 0.16 / 22.1 | 27.0 | 3.03 | 11.0 | 3.6 |
| ss_rclow | 1 (26) | 0.979 | 25.7 | 0.73 | 1.750 | 0.09 | 0.50 | 0.17 / 13.4 | 0.19 | 3.09 | 9.8 | 3.7 |

At ss (48109e4, code 12) the ron bench gives start-up gain 2.91 and tail drive 8.34 GHz.
Range 3.56-4.47 GHz at tt, 3.44-4.35 at ss, 3.74-4.63 at ff with overlap (87, 48, 130 MHz). The
coupling is no better than the first cut's at tt and worse at ss: the stress margin (and at ss
the DAC's saturation) holds the current near the first cut's, so the candidate gains its
tolerance of the bias spread (quadrature now holds at ff_hot and ss_rclow, where the first cut
went in phase; start-up gain 2.15 at ss_cold against 1.81), not the coupling the plan asked for;
ff_rchigh loses it at band 15 (13.9 deg) and 10 % under its code (27 deg).
