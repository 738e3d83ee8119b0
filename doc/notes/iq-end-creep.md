# A fine end read across its phase's flip, still holding the jump there

**What failed.** The iq bench with the segmented search read both chop phases' fine ends after
chop 1's walk, two reference cycles after each code change and one after each chop change. By
hand on a stand-in coarse bank (ideal switched capacitors, before the coarse cell landed;
`SQC_CORNER=tt python3 benches/iq.py --seed 2` at c68261c), chop 0's binary search read code 61
below and 62 above (flip 61), chop 1's walk ended at 27, and the ends then read f = 63 *below*
in chop 0: both of chop 0's ends alike, so the bench reported TRIM_RANGE (`trim_range` = 1)
where the logic, reading 63 after its 8 cycles, would have found the flip at 61 and gone on.

**Cause.** The end nearer a flip was f = 63 (chop 0's flip 1.5 codes from it). The tanks came
to 63 from chop 1's flip at 27, a jump of 36 codes across chop 0's flip; chop 0 read 63 three
cycles (24 ns) after the jump, when the creep's slow part still held about 11 % of it (tt's fit
0.35 exp(-t / 21 ns); design note: the iq bench's CPU, what the search's timeline can give up),
some four codes: the phase sat near 59, below chop 0's flip. A reading whose end lies on the
other side of its phase's flip from the code the tanks left must wait until the creep left of
that jump is well under the end's distance from the flip; one whose jump stays on one side is
safe at once (the creep only holds it further on the side it reads).

**Fix** (396c6df). Each fine end's reading waits, beyond NWAIT after a code change or
NREAD after a chop change, whole reference cycles until rho(t) J <= d / 2: J the jump when it
crossed that phase's flip (0 when it did not), d the end's distance from the flip boundary,
rho(t) = exp(-t / 6.4 ns) + 0.35 exp(-t / 30 ns) from the jump, the envelope of the creep
fitted at tt, ss and ff (ss's ringing and the largest slow part with the slowest time
constant); at most 12 cycles from the jump. The example waits 11 cycles for chop 0's reading at
63. Each end prints its extra cycles and the creep its reading may still hold (`estep ... extra
N left J`), and the sample `end_extra_cycles` and `end_creep_left_codes`.
