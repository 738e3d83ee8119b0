# trim: the two cores slip at the trim's ends at ss

**What failed.** The segmented trim's ends must keep the oscillator in quadrature at ss and tt
(the search reads the detector there). `SQC_CORNER=<c> python3 benches/trim_coarse.py --ends`
(the whole oscillator from the osc bench's kick start, vc 0.85 V, Q's phase behind I in four
8-cycle windows at 12-24 ns; core and tail bank extracted). At tt the built segment's
extraction (run at 7f7cc36, the drawing of ca8a293, half-span 2.61 % of C_m); at ss the
segment as it stood in that run, as each run folder's netlist header shows: the schematic of
371cdca (half-span 3.16 %) but for band 15 at {15, 63}, the first drawing's extraction (dc915f0);
the built segment's half-span at ss is 3.05 %.

| corner, band | {0, 0} | {8, 32} | {15, 63} |
|---|---|---|---|
| tt, band 0 | 110.7 deg, walk 0.1 | 88.9 | 69.1, walk 0.1 |
| tt, band 8 | 120.0, walk 0.5 | 88.6 | 59.7, walk 0.5 |
| tt, band 15 | 134.1, walk 3.0 | 87.9 | 45.1, walk 2.8 |
| ss, band 0 | 133 -> 263 (slips) | 88.1 | 46 -> 253 (slips) |
| ss, band 8 | 248 -> 346 (slips) | 86.7 | 267 -> 182 (slips) |
| ss, band 15 | 246 -> 353 (slips) | 82.5 | 278 -> 190 (slips) |

At tt the cores hold (band 15 still settling); at ss they are out of lock at both ends in every
band. Inside the trim at ss (`--codes 2:32,4:32,11:32,13:32 --bands 8,15`, the drawn segment's
extraction at 81666e2): band 8 holds at coarse codes 2 to 13 (121.98, 106.69, 72.69, 56.93 deg in
the last window, each within 0.8 deg of the one before); band 15 holds at codes 4 and 11 (walk
4.2 and 2.1 deg) and walks 13.5 and 16.9 deg at codes 2 and 13.

**Cause.** The two cores' mutual locking range at ss, band 15, is about +-1.6-2 % of C_m of
tank difference (coarse codes 4 to 11, 0.41 % a code), narrower than the trim's end-to-end
reach: the reach must be at least +-2.3 % at ff, where the MIM corner makes the coarse step
smallest (0.27 % a code), and the same MIMs step 0.41 % at ss (the cap-high corner's area and
perimeter terms on a 1 um MIM), so the ends sit at +-3.6 % (with the fine segment) at ss. Any
MIM trim scales alike with that corner; the lock range comes from the core's coupling (row
iq_per_pct_tank_c, 15.4 deg per 1 % at ss on this build, against 3 planned).

**Fix (open, not in this cell).** The trim's reach cannot shrink at ss without falling short at
ff. What must change is what reads the ends: the search's reference reading v_ref at {0, 0} (rtl/
sqc_trim.sv, and the iq bench that mirrors it) is taken on a slipping core pair at ss, so its
sign is not the phase term's. By construction the bottom end is I's low side, so v_ref is known
unless the null lies past that end (which TRIM_RANGE reports anyway); a reading nearer the
middle, or the known sign, serves. A sample whose untrimmed difference is past the locking range
(about 2 % at ss, band 15) starts slipping and is only pulled into lock once the search comes near
its null. The lasting fix is the core's coupling.
