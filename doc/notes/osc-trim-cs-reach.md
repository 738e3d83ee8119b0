# osc: the trim's step and reach fell with the moved tails; C_s 5.4 -> 12 um

**What failed.** After the tails were moved, the I/Q coupling fell from about 20 to 5-11 deg
per 1 % of tank C (iq_deg_per_pct). The trim's step near the flip (trim_step_flip_deg) fell to
0.13 / 0.19 / 0.09 deg a code at tt / ss / ff. The plan wants it fine (at most 0.5 deg), but
at 0.13 deg the +-31.5 codes reach only +-4.1 deg at tt. That is short of 3 sigma of coil
mismatch: the iq bench's sample 3 has coils 1.38 % apart, 9.5 deg untrimmed at tt before this
change.

**Cause.** The trim units sit on a tapped node: each tank node couples through C_s to its trim
node, which carries the 63 MOS units, the bias resistor and the node's own wiring (C_p, about
45 fF). The tank sees r^2 of a unit's C change, r = C_s / (C_s + C_p). With C_s 5.4 x 5.4 um
(about 60 fF), r was about 0.6 and r^2 about 0.35. So the trim's reach, counted in % of tank C,
is fixed by the tap. The reach in degrees is that figure times the coupling's deg per %. When
the coupling fell by about half, the step and the reach fell with it. A step of 0.13 deg is
finer than the row needs, so the reach is worth more than the resolution.

**Experiment.** The four C_s were set to 12 x 12 um by hand in the core's extraction, then the
osc bench was run on it (`SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/osc.py --bands 0,8,15`).
Results:

| figure | tt | ss | row |
|---|---|---|---|
| trim_step_flip_deg | 0.302 | 0.412 | at most 0.5 |
| iq_deg_per_pct | 7.19 | 11.38 | |
| fmin / fmax (GHz) | 3.539 / 4.357 | 3.413 / 4.243 | at most 3.9 / at least 4.1 |
| stress_v | 1.859 | 1.822 | |

amplitude_code_largest was still 1. At 17 x 17 um the step was 0.352 deg at tt: r is close to
1, so more area buys little. 12 x 12 um is the size taken.

**Fix** (ceb88c7, 7d3cf34). The four C_s are 12 x 12 um (cap_mim_m3_1, 297 fF) in
spice/sqc_qvco_core.spice. That gives r ~0.87 and r^2 ~0.75, with C_s about 6.5 times the trim
node's own C. The drawing (layout/sqc_qvco_core.tcl) has no room for a 12 um plate at the old
sites, so two of them moved:

- C_s of P (ip, qp) now sits beyond the cell's outer edge, at |x| 58-72 um and y 7.6-20 um. Its
  met3 plate takes the ip row's lead. Its top plate rises on met4 into the tank bar, which now
  runs out to it. Met3 runs down to the outer contact of the xtip resistor.
- C_s of N (in, qn) now sits in the bottom strip, right under the N tank bus, at |x| 20.3-34.2
  um and y -12.7 to -0.3 um. Its top plate rises 2 um on met4 into the N drain's met4 riser. The
  in row's near end comes to its plate on met2 at y 13.85, then met3 down at |x| 21.95, over the
  p pair's edge. The xtin resistor's outer contact joins the plate on met3.
- The tb1 decoupling MIM (cap A, 10 x 10 um) left that spot for the old C_s of N site at |x|
  8.7-20.6 um, y 0.9-11.3 um. Its plate's met3 drops onto the n pairs' vss rail.

The cell is now 144 x 131 um (136 x 131 before). Two spacings set the positions: capm.11
(capm 1.34 um from unrelated met3) set cap A's height and the |x| of the xtin riser, and
met3.3d (0.4 um beside wide met3) set cap A's inner edge.

**Runs** (on the drawing's extraction, `make layout` at 7d3cf34; the drawing is ceb88c7's, and its
extraction was checked identical).

`make layout`: DRC 0, LVS match. The wiring on the tank nodes went from 65.7 / 66.2 fF (ip /
in, at 1574d15) to 77.6 / 77.6 fF. Most of the rise is to the trim node itself (3.5 -> 13.9 fF
on ip, 3.7 -> 14.4 fF on in): the plate's fringe outside the capm, in parallel with C_s. The trim nodes' own wiring to vss went
from 15.7 / 12.2 fF to 17.4 / 16.6 fF (xtip / xtin).

`signoff run signoff/sqc_qvco_core.toml`: SIGNOFF PASS, including the layout fault.

`SIGNOFF_DIR=<dir> SQC_CORNER=<c> SQC_WORKERS=2 python3 benches/osc.py --bands 0,8,15`:

| figure | tt | ss | ff |
|---|---|---|---|
| fmin / fmax (GHz) | 3.529 / 4.341 | 3.404 / 4.228 | 3.668 / 4.446 |
| iq_deg_per_pct | 7.30 | 11.60 | 5.45 |
| trim_step_flip_deg | 0.300 | 0.412 | 0.235 |
| stress_v | 1.858 | 1.818 | 1.925 |
| amp_is_largest | 1 | 1 | 0 |

The trim nodes swing 0.08-1.63 V at tt and -0.02-1.59 V at ss in the bench's stress runs.

**Reach.** 0.041 % / 0.036 % of tank C difference a code at tt / ss (the step over the
deg-per-%). So +-31.5 codes reach +-9.4 deg at tt and +-13.0 deg at ss, or +-1.29 % / +-1.12 %
of difference, if the step held over the whole range. The iq bench's sample 3 was run on the
same extraction (`SQC_CORNER=<c> python3 benches/iq.py --seed 3`, coils +0.61 % on I and
-0.77 % on Q, plus the kit's mismatch). That sample is still out of reach:

| figure | tt | ss |
|---|---|---|
| untrimmed error (raw_err_signed_deg) | -12.3 deg | -19.8 deg |
| search result | code 0, the trim's end (trim_end 1) | code 0, the trim's end (trim_end 1) |
| error after trim | -3.20 deg | -6.37 deg |
| trim_step_local_deg | 0.273 | 0.392 |

At ss the range from mid code was +13.4 / -0.49 deg (trim_range_pos_deg / trim_range_neg_deg;
the bench's 3.5 ns at each end). With six bits and a step of at most 0.5 deg, the trim reaches
about +-15.75 deg if the step stays even over the range. Sample 3's 19.8 deg at ss is out of
reach at any C_s. It needs a
seventh bit, or stronger I/Q coupling (fewer deg per % of mismatch).

**Left open.**
- Sample 3 (3 sigma) at tt and ss, above: it fails the row iq_error (2.0 deg) at both corners.
- At ff (code 4): amp_is_largest is 0. The detector reads code 4 27.5 mV under its reference and
  code 5 6.8 mV under, so --pk-search would take a larger code. stress_v is 1.925 V (the n
  pair's lvt device, qp to substrate), over the plan's 1.90 V target and under the 1.95 V row.
  The same bench on 1574d15's extraction (C_s 5.4 um, by hand) read amp_is_largest 1 (code 5
  1.2 mV over the reference), stress_v 1.933 V, step 0.093 deg and fmin / fmax 3.716 / 4.521
  GHz. So the larger C_s moved ff's amplitude code from 4 to at least 5, and the stress was
  already over target. The ff code is the amplitude loop's (--pk-search), not this change's.
- The trim node's time constant, 200 kOhm x (C_s + C_p), rose from about 20 ns to about 70 ns.
  That is the DC recovery after a code step's charge kick, against the logic's wait of 8
  reference cycles.

**Not kept.** The 12 x 12 um C_s was taken out again (the drawing, the schematic, the fault
patch and the picture back to 1574d15's): it leaves sample 3 short at tt and ss all the same, its
range about the mid code turns lopsided at ss (+13.4 / -0.49 deg: with r about 0.87 the trim nodes
swing -0.02 to 1.59 V, through the MOS units' own C-V knee, so a code's C step depends on the
direction), which would leave a sample that needs the other side with no trim at all, and it
adds 12 fF of wiring on each tank node, slows the trim node to about 70 ns and moves ff's
amplitude code. The core keeps C_s 5.4 x 5.4 um (step 0.13 / 0.19 / 0.09 deg at tt / ss / ff,
signoff sim osc at 1574d15). The reach is the open part of iq_error: a seventh trim bit with
units sized for an even C step, or a coupling nearer the plan's 3 deg per 1 %.
