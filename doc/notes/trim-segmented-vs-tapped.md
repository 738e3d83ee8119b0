# trim: the coarse segment against a linearised tapped bank (issue 27, item 1)

The trim must reach +-2.3 % of C_m between the tanks at every corner (4 sigma of the tanks'
difference plus the offset after the multiplier, design review V1), with a step near the flip
of at most 0.5 deg (row trim_step_flip), every step of one sign and none over two nominal steps.
Today's tapped 6-bit bank in the core reaches +-0.55-0.6 % (design note: the fine trim's sizes
and figures). Two ways to the reach were compared; the segmented one is built.

## The two candidates

**Segmented (built).** The present 6-bit tapped bank as the fine segment, unchanged, and a new
leaf sqc_trim_coarse as the coarse segment: a differential 4-bit MIM bank across both tanks
(c units on I, 15 - c on Q; each unit tank - C_m - plate - switch - plate - C_m - tank with a
1 um MIM pad from each plate to vss; spice/sqc_trim_coarse.spice, drawn by
layout/sqc_trim_coarse.tcl). Full code {c, f}, 10 bits.

**Linearised tapped (not built).** The core's tapped bank scaled for the reach: 8 bits (255 units
a trim node), each unit nfet_01v8 0.66 x 0.15 um (0.42 today), C_s 11 x 11 um (5.4 today) and a
fixed share C_p, a 9 x 9 um MIM from each trim node to vss, so that the node's C moves by a small
part of its total over the code and the tap ratio r = C_s / (C_s + C_node) holds within a few
percent. Bits 6 and 7 got their inverters and decoupling MIMs as bits 0-5 have them. Not drawn:
for the osc bench the core's extraction was edited by hand in a scratch copy (C_s's four MIMs
set to 11 x 11 um, the 252 units to 0.66 um, the new units, C_p and bits 6-7 added as schematic
lines; the core's wiring otherwise as drawn, so C_s's fringe is the 5.4 um plate's), the coarse
segment left out, and the osc bench's trim codes moved to 0, 128, 255 and the flip to 127-129.
The variant is not committed into spice/.

## Runs

- Coarse segment alone: `SQC_CORNER=<c> python3 benches/trim_coarse.py` on its extraction,
  commit 11689b2 (the drawing of ca8a293).
- Whole oscillator: `SQC_CORNER=<c> python3 benches/osc.py --bands 0,8,15` on the extractions of
  the core, the tail bank and the coarse segment (ss at ca8a293, ff at 11689b2, tt at d2ec36e; the
  same circuit and drawing throughout).
  The variant: `SQC_CORNER=<c> python3 benches/osc.py --review --bands 0,8,15` in the scratch copy
  of 81666e2 described above (tt and ss, one corner a run).
- The tapped bank alone, small-signal: an AC deck of the core with every trim code (one op and
  one AC at 4 GHz a code, the same deck for both banks, the core's schematic), scratch.
- Baseline, today's core without the coarse segment: the CI rehearsal of 54e8027 (README).

## Figures

| figure | segmented (built) | linearised tapped | today (CI of 54e8027) |
|---|---|---|---|
| reach, % of C_m, tt / ss / ff | +-3.19 / +-3.60 / +-2.60 (coarse +-2.61 / 3.05 / 2.03, AC on the extraction, plus fine +-0.58 / 0.55 / 0.57) | tt +-2.08 (ends +21.5 / -21.5 deg over 10.33 deg per %); ss +-2.38 / 2.52 (ends +47.3 / -50.1 deg over 19.85 deg per %); on the core's schematic at tt +-2.49 (+21.7 / -21.5 deg over 8.73) | +-0.55-0.6 |
| reach, deg | tt band 8: +31.4 / -28.9 at {0, 0} / {15, 63} (the built segment, `trim_coarse.py --ends` at 7f7cc36); ss: the cores slip at the ends (design note: the two cores slip at the trim's ends at ss) | see above | +-2.9-5.9 |
| step near the flip (osc bench, tt / ss / ff) | the fine segment's: 0.149 / 0.247 / 0.105 deg | 0.170 / 0.275 deg | 0.126 / 0.188 / 0.093 |
| largest / smallest step over the code | coarse, of its mean: 1.02 / 0.94 (tt), 1.34 / 0.80 (ss), 1.04 / 0.90 (ff); the fine segment's over its own 63 codes unchanged | 1.014 / 0.993 (tt, small-signal) | - |
| coarse step, % of C_m (and deg) | 0.349 / 0.407 / 0.271 (2.40 / 4.39 / 1.40 deg at the CI's coupling) | - | - |
| I + Q over the code | within 0.32 fF (0.03 of a band step) | within 0.72 fF (small-signal) | - |
| added fixed C on each tank | 21.8 / 26.1 / 17.9 fF at tt / ss / ff (6.0 / 7.1 / 4.9 % of C_m; AC, code 8) | +62.3 fF at tt against today's core (small-signal, the same deck, code 128 against 32) | - |
| tank C at band 8, ss (osc bench, cm_diff, coils opened) | 414.0 fF | 454.8 fF | - |
| range_high (fmax), ss | 4.140 GHz | 3.919 GHz (fails 4.1) | 4.289 |
| range_high (fmax), tt / ff | 4.275 / 4.401 | 4.047 (fails 4.1) / not run | 4.409 / 4.52 |
| range_low (fmin), tt / ss / ff | 3.489 / 3.353 / 3.641 | 3.353 / 3.224 / not run | 3.571 / 3.44 / 3.716 |
| I/Q per 1 % of tank C (iq_deg_per_pct), tt / ss / ff | 8.41 / 15.37 / 5.84 deg | 10.33 / 19.85 deg | 6.887 / 10.79 / 5.178 |
| area | a cell of 65 x 109 um (7 097 um^2, signoff's area figure) as drawn, its 120 MIMs about 170 um^2 of it; the rest the 16 plate resistors, the switches, inverters and divider, and their spacing | about 1 900 um^2 more in the core (estimate, not drawn): C_s +370 um^2, C_p 320 um^2, 768 more units and the wider ones about 900 um^2, bits 6-7's decoupling 250 um^2; the core's trim rows redrawn four times as long | - |

The tapped bank's small-signal AC overstates its reach: today's bank reads 1.90 % end to end in
the AC deck against 1.16 % in the osc bench (63 codes of trim_step_flip over the coupling): its
units swing with the tank. With the fixed share C_p the variant's AC (+-2.40 %) and osc bench
(+-2.49 % at tt on the core's schematic) nearly agree: its trim node swings less. On the core's
extraction the variant's coupling is weaker (10.33 deg per %), its ends as many degrees away, so its
reach in % is +-2.08 at tt: short of +-2.3 %, and more units would add more fixed C. The MIM segment
is linear in both.

## Which is built, and why

The segmented trim. The tapped bank is finer (one step throughout) and more linear, but its fixed
share of C, the price of its linearity, adds about 62 fF to each tank (17 % of C_m) against the
coarse segment's 22 fF: range_high falls to 4.05 GHz at tt and 3.92 GHz at ss, under the 4.1 GHz
row, and its reach is still short at tt (+-2.08 %). The segmented trim reaches +-2.6-3.6 % and
keeps range_high at 4.275 / 4.140 / 4.401 GHz (tt / ss / ff), 40 MHz to spare at ss; range_low and
band_overlap are not worse for the added C (range_low falls, band_overlap at ss 58.1 MHz on the
schematic segment at 371cdca against 59.8 in the CI). The segmented trim costs a coarse search (rtl/sqc_trim.sv) and more drawn
area as built, and its coarse step moves +-25 % with the MIM corner (the fine span bridges it:
at most 0.547 % at ss against the 0.73 % the search allows there).
