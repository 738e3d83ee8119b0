# The iq bench's CPU: what the search's timeline can give up, and what it cannot

**Aim** (issue: the sign-off run in three quarters of its CPU). The iq bench at most ~0.75 of its
CPU in the sign-off run of e848496 (4,152 CPU-s, a third of the run), with the same flip codes and
final codes in all 30 samples, NWAIT and the 5 ps largest step kept.

**Where the time goes.** CPU follows simulated time: every run steps at the 5 ps largest step
(201-202 accepted time points a simulated ns, 3.7 Newton iterations a point, device load 70 % of
the CPU; `ngspice -b` on the final code's run of tt sample 1 of that sign-off run with `rusage
all`). Over the 30 samples of that run (5,319 simulated ns): chop 0 3,015 ns (57 %: 4.5 ns, then
six decisions of 16 ns, the first at the end of the untrimmed window), chop 1's first reading 240
ns, chop 1's walk 1,344 ns (25 %: 84 decisions of 16 ns) and the final code's runs 720 ns (14 %:
20 ns, 32 at ss).

**What was measured.** The comparator's input x = cp - cn, averaged over the nanosecond before
every clock edge in the 30 search runs of that sign-off run (their waveform files), fitted by
least squares for each corner (`python3 benches/iq.py --creep FOLDER` at a21ed95, FOLDER that
run's spec/iq folder): after a code step the tanks' phase, in codes, follows 1 - A exp(-t/t1) - B
exp(-t/t2), and x is a straight line in it for each chop phase and sample. Fit (readings at the
decision edges): tt B = 0.35, t2 = 21 ns (rms 0.19 mV); ff B = 0.34, t2 = 18 ns (0.14 mV); ss A =
1, t1 = 6.4 ns and B = 0.21, t2 = 30 ns (0.60 mV, the ringing). At a decision two cycles (16 ns)
after a step 14-21 % of the step is still to come, 6-8 % after 32 ns, 2-4 % after 48 ns. (Design
note: the iq bench's CPU and wall time measured 2-7 % left at 15.5 ns against the lag 21-23.5 ns
after a step: the same creep, against a nearer reference.)

1. *Chop 0 by a walk from a prediction.* The reading at code 32 is settled, but the flip is where
   x crosses the comparator's threshold, which no reading shows before chop 0's decisions bracket
   it: its distance from x = 0 is 0-32 codes (`thr_mv` over `slope_c0_mv` in that run, not the ~8
   first thought; 35-58 where chop 0's flip is at code 0 and the threshold is extrapolated), and a
   prediction that takes it as 0 (from step 0's x and `slope_c0_mv`) misses chop 0's flip by
   0.6-32 codes, 9.6 in the median, where the flip lies inside the trim (26 samples): more than
   the binary search's five decisions after code 32 in 20 of them for a walk of one code a step,
   before any creep. Dropped.
2. *Chop 1 in fewer decisions.* The decisions that close the walk's bracket hold the creep of the
   jump from chop 0's flip (1-59 codes), and so do its flips: against the crossing of each
   sample's settled line, 18 of the 27 samples whose chop-1 flip is not at code 0 in both phases
   read chop 1's flip one code (two in ss 8, ss 10, ff 7 and ff 8) past it in the jump's
   direction, none short of it (the lines are fits: a flip whose reading lies within ~0.3 mV of
   the threshold can go either way). The binary search of fcc945c read the settled line's flip in
   tt 4, 6, 7 and 8, where the walk reads one code further. A direct check with six reference
   cycles a step (`SQC_CORNER=tt python3 benches/iq.py --seed 6 --nwait 6` at 70dcbaa, 592.5
   simulated ns, 371 CPU-s): flips 51 / 24, code 38, against 52 / 23, code 38 at two cycles; chop
   1's flip is the settled line's, and chop 0's moved as well, at code 52, where the reading 16 ns
   after the step from 56 (-13.69 mV) and the one 48 ns after it (-14.06 mV) lie on either side of
   the threshold (which lies between them): chop 0's decisions hold the creep of the earlier,
   larger steps too, and at two cycles a step both phases' flips can sit a code off the settled
   ones while their midpoint holds. The walk's one-code steps are the creep's settling time: a
   walk that lands nearer the flip sooner (a first jump scaled toward the settled crossing, or a
   jump from a reading that still holds a jump, less an allowance for it) closes its bracket
   sooner after the jump, on decisions that hold more of it, and reads its flip further out in the
   jump's direction: replayed by hand on the fitted model, each such walk that saved decisions
   moved flips, by up to four codes, and a chop-1 flip two codes off moves the final code by one.
   Each is a decision taken on a phase still moving (design review T5). Dropped; the walk stays as
   it is.
3. *A shorter final code's run.* The lag at a code held from t = 0 is still settling in the final
   code's window (`drift_deg`, the change between its halves, -0.017 to +0.010 deg in that run's
   30 samples): a window that ends sooner reads the lag earlier in that settling, not the settled
   error that the untrimmed window, ending at the same time, is compared with. Dropped.
4. *Chop 1's first reading at code 32, where the tanks are settled* (no chop-0 step to read
   through). Taken after step 0 (20.5-28.5 ns) it saves nothing: chop 0's five steps wait the same
   8 ns. Taken in the untrimmed stretch (chop 1 from 4.5 ns, chop 0 again from 12.5 ns) it would
   save them, but the chop switch lands in the untrimmed window and step 0's decision comes one
   cycle after it, with 4-8 % of x's change at the switch still to come (that change: 1-146 mV in
   that run, `x_c1_read_mv` against chop 0's last reading; one code is about 1 mV), and the
   reading at 12.5 ns is taken while the start still settles. Dropped.

**Built** (b5d825d, 70dcbaa). Code 32 is the final code in 8 of the 30 samples; the search run
holds it with chop 0 from t = 0 to its first decision edge, past the final code's window, so where
the trim's ends are not visited (tt and ff: 5 samples) the driver reads the final code's window in
the search run and runs no final code's run: the same lag to 2e-4 deg (the sign-off run of
e848496, both runs' waveforms), 100 of the 5,319 simulated ns. Every run now prints its load-free
work count (`rusage all`), and the driver the sample's simulated ns, accepted time points and
Newton iterations (doc/benches.md, section iq, with the figures before and after).

**Left open.** With two reference cycles a step, a settled untrimmed window and the final code's
own settled window, the search's timeline is at its floor: about 2 % of the bench, not the 25 %
asked. Beyond it: fewer time points (the largest step, kept), fewer Newton iterations a point (the
solver's tolerances: not eased here), or a decision taken sooner after a step than the creep
allows. The walk's flips lying a code past the settled one is the walk's own bias, not a cut's: a
walk that waits for the creep (or cancels it with a first step past the target) would read the
settled flip at a cost in decisions, not a saving.
