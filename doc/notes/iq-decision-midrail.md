# A decision read mid-rail

**What failed.** With the kit's mismatch at its own sigma (design note: mismatch of devices
written with m), `signoff sim signoff/sanquadclock.toml iq --corner ss --samples 10` on ff77bca
(2026-12-21) gave no value for sample 7: the stand-in read the detector's decision at 0.2-0.8 vdd
at step 6 (chop phase Qb, trial code 32), and the bench stopped ("a detector decision was not at
a logic level"). Every other decision of the ten samples was at a rail.

**Cause.** The stand-in reads dec 0.5 ns after the clock edge that made the decision. At trial 32
in that phase the phase error was within the comparator's resolution of its null (the phase's
flip code came out at 32), and at ss, 125 C the StrongARM was still regenerating 0.5 ns after the
edge. The logic reads dec through a two-flop synchroniser (rtl/sqc_trim.sv, u_dec), a cycle and
more later, which resolves such a level to one value or the other; either is a decision the logic
can take at a code that sits on the null.

**Fix.** The bench takes a mid-rail reading at vdd/2, counts it (`dec_midrail`), and fails a
sample only when more than one decision in a chop phase is mid-rail: the binary search comes
within the comparator's resolution of the null at one code at most in each phase (a code moves
the phase 1-3 deg), so more means a detector that does not decide.
