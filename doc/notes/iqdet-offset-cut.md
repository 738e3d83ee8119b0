# sqc_iqdet: the offset after the multiplier (design review U8), its source and a first cut

**What failed.** Design review U8 (section "Review of the second cut as built"): the two chop
phases' flips lie 23-40 trim codes apart in most of the sign-off run's samples and 49-63 in
sample 10, so the offset that the midpoint cancels eats half the trim's reach. The target is the
two flips within +-1 deg of their midpoint at 3 sigma, about 0.33 deg of sigma. The detector alone
shows it: the iqdet bench on the cell of commit 2cdb680 at tt gave offsets (half the flips'
difference) of -0.75, +1.00, +1.63, -3.38 and +0.75 deg for seeds 1-5 of the kit's mismatch
(`SQC_CORNER=tt python3 benches/iqdet.py --mm 5` at 2cdb680, flips to 0.25 deg) and +5.88, +0.44,
+2.81, +7.75 and +4.19 deg for seeds 6-10 (the mismatch mode of commit 467fcd0, `--mm 5 --mm-first 6`,
flips to 0.125 deg, run by hand on 2cdb680's cell): over the ten, mean +2.03, sigma 3.25 deg,
|mean| + 3 sigma 11.8 deg against the target's 1. That cell was not run with mismatch at ss or ff.

**Where it comes from.** The kit's mismatch kept in one group of devices at a time (`--mm-keep`,
the bench's study option: every other device of the cell gets mult=1e12, which the kit's models
use only to divide the mismatch draw, so a seed gives the kept devices the values they have in
the full sample). For the decks below the bench's own deck (iqdet.deck) at 90 deg in both chop
phases was run by hand for seeds 1-10, tt, and the comparator's input read just before the
decision (the deck's avg_v); half the sum of the two phases' readings is the offset before the
comparator (it keeps its sign when the chop turns the phase term's), in degrees over the gain
read between 88 and 92 deg (4.93 mV/deg at 2cdb680). In seed 1 of the cut's first form (below)
the groups' parts added up to the full sample's reading within 3 %, so they act independently.

| group (2cdb680, tt) | seeds | offset before the comparator |
|---|---|---|
| quads (XM1e-h, XM2e-h: lvt w=2 l=0.15) | 1-10 | sigma 3.38 deg (+19.2, -10.3, -24.0, +21.4, -2.6, -28.1, -13.4, +6.1, +0.7, -13.1 mV) |
| every device of the cell | 1-10 | sigma 3.29 deg |
| loads (XRLp/n, high_po 1 x 23 um) | 1, 3, 4 | -3.0, +3.3, -3.5 mV (0.6-0.7 deg) |
| lower pairs (XM1a-d, XM2a-d) | 1, 3, 4 | 0.0-0.9 mV, at most 0.2 deg |
| comparator (XMC*), its threshold by decisions at 87, 88.5, 91.5, 93 deg | 1, 3 | +7 to +14 mV and -7 to -14 mV (about 2 deg) |

The quads dominate, and by a first-order mechanism, not the second-order one the first cut's
comment assumed: a quad switches the lower pair's DC current, so its offset lengthens one half of
its commutation and shifts the DC output by about I_dc times Vos over the swing at its gates. With
10 mV of sigma a device and 0.2 V of differential swing at the gates (0.75 of the inputs' through
the 18 fF coupling), that is 3-5 deg a sample. The comparator comes second (its minimum 1 x 0.15 um
latch devices), the loads third; the lower pairs act in second order, as the comment says. In
seeds 1 and 3 the comparator's threshold happened to follow the quads' offset (about +10 mV
against +19 mV in seed 1, -10 against -24 in seed 3) and so to cancel part of it, which is why
seeds 1-5 read lower in the decisions than the groups suggest.

**The cut built** (commit dbf6527; reasons beside every device in spice/sqc_iqdet.spice):
- quads: nfet_01v8 w=2 l=0.3 (6.2 mV sigma a device, against the lvt w=2 l=0.15's 10 mV), and
  their gates directly on the inputs (DC-coupled at the buffer's common mode, vdd - 0.37 V, close
  to the 0.78 vdd they had from vbh): the whole swing at their gates instead of 0.75 of it. The
  lower pairs stay AC-coupled on vbl. Input capacitance at 4 GHz (an .ac run of one input at the
  balanced operating point, tt, clk low): 7.85 fF a side before, 11.30 fF after.
- loads: high_po 2 x 46 um (0.2 % a resistor against 0.43 %), the same 8 kOhm;
- a static preamp after the average: nfet_01v8 w=16 l=1 pair, 50 uA, 16 kOhm loads (gain 4.4:
  27.7 mV/deg at the comparator against 4.93), so the StrongARM's offset counts 4.4 times less;
  its outputs at vdd - 0.4 V as the comparator's input was. With 12 kOhm and 100 uA (gain 5.3, the
  comparator's input at vdd - 0.6 V) a close decision at ss was still at 0.41 V 0.5 ns after the
  edge (not a logic level; `SQC_CORNER=ss python3 benches/iqdet.py --mm 5`, seed 1), and the
  latch devices at 2 x 0.3 um did the same at tt (0.65 V, seed 2): both were taken back.
- the second pole's caps cut to 20 fF differential and 40 fF a side (the preamp's 16 kOhm is now
  its resistor), the first pole's differential cap to 25 fF (the preamp's gates add ~45 fF).

Figures of the cut (iqdet bench on commit dbf6527's cell, `SQC_CORNER=<c> python3
benches/iqdet.py --mm 5` at tt, ss and ff, and `--mm-alone --mm 5 --mm-first 6` at tt; the ss
run stopped at seed 4, so its gain and power were read from the logs of its nominal decks). At
2cdb680 the bench read 4.93 mV/deg and 0.209 mW at tt.

| corner | null, ideal sources (lag / lead midpoint) | gain at the comparator | power | mismatch samples: offset (deg) | mean / sigma / bound (deg) | worst midpoint |
|---|---|---|---|---|---|---|
| tt | 89.875 / 90.125 deg | 27.7 mV/deg | 0.297 mW | seeds 1-5: -4.19, -1.56, +2.06, +3.13, +4.13; seeds 6-10: +0.63, +1.50, -0.06, -1.88, -0.44 | +0.33 / 2.50 / 7.83 (10 samples; seeds 1-5: +0.71 / 3.48, 6-10: -0.05 / 1.26) | -0.44 deg |
| ss (1.71 V, 125 C) | 89.875 / 90.125 deg | 17.4 mV/deg | 0.236 mW | seeds 1-3: -6.19, -2.44, +3.31; seed 4 stopped (below) | -1.77 / 4.79 / 16.1 (3 samples) | -0.25 deg |
| ff (1.89 V, -40 C) | 89.875 / 90.125 deg | 36.3 mV/deg | 0.370 mW | seeds 1-5: -3.31, -1.25, +1.63, +2.44, +3.31 | +0.56 / 2.76 / 8.85 | -0.375 deg |

At ss the run stopped at seed 4 (chop 0, 94 deg): dec read 1.340 V 0.5 ns after the decision
edge, under the bench's logic level of 0.8 vdd (1.368 V), with 7.4 mV at the comparator's input
(17.7 mV/deg there; the flip lies near 93.6 deg). A close decision at ss, 125 C, is slower than
the bench's read allows; the first cut's cell was never run with mismatch at ss, so whether it
is new is not known. Open: the comparator's speed near its threshold at ss (a larger or
faster latch; the 2 x 0.3 um latch devices tried here made it worse at tt).
The ideal-source null holds at the three corners (every nominal flip within 0.125 deg of 90).
Settling was checked only as the bench checks it, a decision 9 ns after the inputs' 1 ns ramp
from a balanced start; a step from the opposite state was not run. The two poles' time constants
are estimates from the sizes: about 1.2 and 1.4 ns, against 1.7 and 0.3 ns in the first cut, so
the detector is about 30 % slower to settle; the iq bench's search waits two reference cycles
(16 ns) a step.

At tt, over seeds 1-10, sigma 2.50 deg against 3.25 before (rms 2.40 against 3.69): about 1.4x,
which is what the quads' share predicts, far from the target's 0.33. The devices' draws differ
between the two cells (the seed's sequence follows the cell's devices), so a sample is not the
same sample before and after. The quads alone, seeds 1-10 at tt, as above: sigma 2.33 deg against 3.38 (1.45x; the comparator
reading compresses above ~70 mV, so seeds 1 and 5 read somewhat low). Seed 1 by groups (mV at the
comparator, 27.7-33.6 mV/deg): quads +116, preamp +16, loads +12, lower pairs +8 / +2, the rest +5
to +7 (these seed-1 parts were read on the 12 kOhm preamp, gain 5.3).

**Why sizing does not reach the target.** The quads' share is their offset over the swing at their
gates, and both are bound by the load the buffers drive: at a fixed input capacitance the ratio
improves only as the square root of the gate area, and with the gates on the inputs the swing is
already the whole of it. To bring 2.3 deg to the 0.25 deg the budget leaves, the quads need about
80 times the area (about 300 fF of gate a device, 600 fF an input side), which no 4 GHz buffer of
this IP drives. The target needs the quads' offset to be turned with the chop inside every
decision, not sized:
- a second, internal chop k that swaps the multiplier's outputs (after the loads) and crosses the
  lower pairs at once: the signal keeps its sign, the quads' and the loads' offsets turn theirs;
  k toggles a little after each clock edge (two 4 ns halves a decision);
- the sum of the filtered output at the ends of the two halves: a track-and-hold on the
  comparator's input that holds the end of the first half, and a second input pair of the
  comparator (or of the preamp) on it; by symmetry the two halves' offsets cancel exactly, and
  what is left after the multiplier is the preamp's and the comparator's offset, behind the gain;
- or an offset trim DAC at the preamp, set by the logic before the chop search (rtl).
Either is a cell of its own and a bench run of the timing at every corner; it was not started here.

**Not done.** The iq bench (the whole loop over the 10 sign-off samples) was not run with this
cell: helper e runs it after the merge. Only 5 samples at ss and ff; 10 at tt.
