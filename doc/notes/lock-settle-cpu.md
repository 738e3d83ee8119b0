# The lock and settle benches' CPU: where it goes, KLU, and the vectors they save

**What was asked.** The issue "The sign-off run in three quarters of its CPU": the lock bench
was the run's second user of CPU (3,318 CPU-s of 12,857 for fcc945c on this machine, about
1,100 a corner, the closed and the drift run 880/909/876 of it at tt/ss/ff) and settle took 832
(271/265/295), with no row, sample, corner or step length to be removed and every row's figure
within its bench's tolerance (doc/benches.md, sections lock and settle).

**Where the CPU goes.** Each run of lock.sp and settle.sp now prints ngspice's own profile
(`rusage all`) in its log. The lock bench at ss (`SQC_CORNER=ss python3 benches/lock.py` at
cfdb5cf, KLU; the closed and drift runs on the drawn core's extraction):

| run | time points | iterations (a point) | operating point: iterations, s | load s | factor s | solve s | analysis s |
|---|---|---|---|---|---|---|---|
| closed | 67,708 | 252,093 (3.72) | 6,282, 6.9 | 243.3 | 38.0 | 11.5 | 343.4 |
| drift | 67,708 | 257,697 (3.81) | 6,557, 7.1 | 257.3 | 39.6 | 11.9 | 363.6 |
| first | 2,030 | 7,540 (3.71) | 6,282, 7.1 | 13.3 | 2.1 | 0.6 | 17.8 |
| open_b4_0 | 2,848 | 10,651 (3.74) | 6,534, 10.8 | 23.2 | 3.4 | 1.0 | 30.9 |
| open_b4_1 | 2,848 | 10,692 (3.75) | 6,557, 8.7 | 19.3 | 2.9 | 0.9 | 25.9 |
| set_delay | 492 | 1,706 (3.47) | 30, 0.0 | 0.3 | 0.1 | 0.0 | 0.4 |
| set_step | 44,506 | 143,660 (3.23) | 3,311, 0.5 | 18.6 | 3.5 | 1.2 | 25.9 |

These seven runs take 808 of the bench's 966 CPU-s; the rest is the blocks' own benches
(pump, filter, band search and curve, vc port, divider) and Python. In the closed and drift
runs the 5 ps largest step sets the time points: 1.02 points a 5 ps from 0.1 ns to the end
(the pulse sources' corners add the 2 %), 48 points in the first 0.1 ns (the start's kick),
one rejected point. Each point takes 3.7-3.8 Newton iterations, and the devices' load is 70 %
of the run; the operating point (dynamic gmin stepping fails, true gmin stepping completes)
is 2 % of a closed run (6,282 iterations, 7 s at ss; 3,277 and 3.7 s at tt) and a third of a
14 ns open-loop run. The settle bench's two acquisition runs (4.8 us at a 100 ps largest step,
603 equations) take 70,000-74,000 points, 1.36 a 100 ps all through (the PFD's and the pump's
edges every reference cycle), 3.6-4.6 iterations a point, 45-56 s each; the rest of its
~280 CPU-s is the blocks' benches (a 17-point tuning curve, the band search, the vc port).

**Cuts.**
1. KLU (`.options klu`) in both decks (cfdb5cf). Side by side on the same deck and machine
   (benches' ngspice(), one core each, the ss closed run's folder): Sparse 488.3 s, KLU
   367.3 s of analysis (-25 %): factor 65.5 -> 40.1 s, solve 25.8 -> 12.1 s, and the devices'
   load 340.5 -> 261.5 s (the same models; KLU's compact matrix). Alone the earlier trial
   read 409 -> 347 s (-15 %). Every edge of the ss closed, drift, first and open-loop runs
   agrees with the Sparse run of fcc945c (the baseline's own waveforms) to 0.004 ps, vc to
   0.003 mV. An ss acquisition run of settle: 48.0 -> 44.5 s (-7 %).
2. `.save` of the vectors the drivers read (8c40fd7): settle.sp saved all 603 vectors at
   every point (some 340 MB a run); the ss acquisition run with KLU 43.0 -> 42.0 s, the same
   iterations and points. lock.sp already saved nine; it drops the source's, which no driver
   reads.

**Figures.** Every lock figure printed at tt and ss is the baseline's to the printed digits
but set_static_ps at tt (-11.17 -> -11.18 ps, the settle form's static offset). At ff the rows'
figures read pfd_err_ps 32.70 -> 32.69, step_err_pct 7.07 -> 7.08, power_mw and the counts the
same, and f_err_ppm 1.693 -> 7.276, inside its 10 ppm: the settle form's offsets over its last
16 cycles wander by 1.05 ps peak to peak with either solver (means -32.19 and -32.09 ps), and
the 16-cycle frequency reads the wander's slope (0.22 ps, then 0.93 ps over the span); the
transistor runs' edges agree to 0.014 ps. Settle's row lock_us is the baseline's at all three
corners. Two settle figures that are no row moved:
- lock_pos_us (the faster run) by one reference cycle at ss (0.936 -> 0.928 us) and two at tt
  (0.680 -> 0.696 us): the lock time is the edge after the last offset past 100 ps, and the
  offsets approach it by a few ps a cycle; at ss edge 116 read 100.297 ps with Sparse and
  99.888 ps with KLU. The row takes the slower run (neg), which kept its edge.
- f_err_ppm at ff, 84.41 -> 0.02 ppm, from run pos. In lock at ff that run's offset wanders
  by 25-40 ps peak to peak over 50 cycles with either solver (the reference edges at the PFD
  read 6 ps rms period to period at the 100 ps largest step); with KLU it came to rest at
  -31.16 ps about 500 cycles after release, with Sparse it still wandered in the last 16
  cycles (-19.8 to -46.7 ps), which the 16-cycle frequency reads as 84 ppm. The figure is
  that run's chance; the settle bench's row is the lock time.

**Tried or weighed, and left.**
- The first run and the closed run are the same deck up to the reference's first edge (4.4 ns
  at ss) with the same operating point: the closed run could start from the first's state.
  ngspice offers no way to carry a transient's state into a run with another source (a new
  `tran` solves its operating point again), and the gain is 7 s and 4.4 ns of 333 a corner,
  about 1 % of the bench.
- The first run to its first feedback edge after 1 ns instead of 10 ns: about 5 s a corner.
  Left: T_FIRST is the search window the bench documents, and a `stop when` on one crossing
  would need the 1 ns guard in ngspice's own condition syntax.
- The drift run's reference sources (off with REF_ON = 0) still put their corners in its
  time steps: 1.5 % of its points. Removing them would move the drift run's time points (and
  the model's input) for 5 s a corner.
- The operating point's path (skipping the dynamic gmin stepping that fails): 3-5 s a run;
  left because the dividers' and flip-flops' first states come out of the operating point
  (design note "lock bench: the first closed-loop start was not in lock", the operating
  point at ff), and another path may land on another state.
- A larger largest step: the 5 ps step in lock.sp also sets the trapezoidal rule's own
  frequency error of the 4 GHz tank (about (2 pi f h)^2 / 12, 0.13 % at 5 ps), which the
  lock point search and the tuning curves share; in settle.sp the lock time sits on edges
  near a 100 ps threshold that move by a cycle with the solver alone. Not changed.

**The benches, before and after, side by side** (fcc945c's benches from a copy of that commit
beside 8c40fd7's, the same machine and minutes; doc/benches.md, sections lock and settle):
lock 1,151.8 / 958.4 CPU-s at tt, 1,303.7 / 991.9 at ss, 1,325.9 / 1,128.8 at ff (3,781 ->
3,079, -18.6 %); settle 288.6 / 287.2, 293.2 / 285.6, 296.3 / 287.0 (878 -> 860, -2 %).

**Runs.** `SQC_CORNER=c python3 benches/lock.py` and `SQC_CORNER=c python3 benches/settle.py`
at cfdb5cf (ss) and 8c40fd7 (every corner), on this machine beside other sessions' runs, and
the side-by-side runs above; the Sparse and KLU runs of one deck through the benches' own
ngspice() on the decks those runs wrote. The baseline: the sign-off run of fcc945c on this
machine (2026-12-22).
