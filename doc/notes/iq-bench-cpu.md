# The iq bench's CPU and wall time, and one wait a step at every corner

**What failed.** Design review T5: the iq bench's stand-in of the trim search waited two
reference cycles a trim step at ss and one at tt and ff, two different compressions of the
logic's own wait (8 cycles, then the majority of 8 decisions: rtl/sqc_trim.sv). And the bench
was the sign-off run's largest user of CPU: in the CI of a clean clone of 4f0c7e9 a sample
took 81-90 CPU-s at tt and ff and 140-149 at ss, about 3,150 CPU-s of the run's ~10,000, each
sample one ngspice run, so its wall time was its CPU time.

**Cause.** After a trim code change the tanks' phase rings (ss) and then creeps: a tail of
about 5 % of the jump is still there 15 ns later at every corner. Sample 6 with three cycles a
step (`SQC_CORNER=c python3 benches/iq.py --seed 6 --nwait 3`, c = tt, ss, ff, at e1a8dd2;
output lag in 1.5 ns windows against the lag 21-23.5 ns after the change), for the search's
jumps of 0.8-2.8 deg:

| corner | left at the decision edge, one cycle (7.5 ns) | two cycles (15.5 ns) | trim step near the flip (CI of 4f0c7e9) |
|---|---|---|---|
| tt | 10-15 % (up to 0.22 deg) | 3.9-5.6 % (up to 0.11 deg) | 0.09-0.15 deg |
| ss | 9-29 % (up to 0.76 deg) | 2.0-5.5 % (up to 0.13 deg) | 0.16-0.34 deg |
| ff | 12-18 % (up to 0.29 deg) | 4.6-6.8 % (up to 0.12 deg) | 0.06-0.11 deg |

One cycle leaves 2-5 trim codes of a large jump still to come at every corner; ss is the
slowest, and it set the old exception. Two cycles leave about one code or less.

**Fix.**
1. Two reference cycles a step at every corner (benches/iq.py, NWAIT = 2; doc/benches.md,
   section iq, beside the logic's 8).
2. A sample is three ngspice runs on one netlist and one header (the same mismatch draw): the
   two chop phases' searches side by side (qvco_lib.run_parallel, so the machine's cap on
   ngspice runs holds them), then the final code in a short run of its own, held from the
   start. The two searches run the same deck up to 4.5 ns: their tanks' lag before the sense
   read agreed to 0.0000 deg in every sample below (`runs_pre_diff_deg`; the driver fails a
   sample past 0.01 deg), and their untrimmed lags (chop 0 and chop 1) within 0.009 deg.
3. The search starts at 4.5 ns, just after the sense read, on the tank that has run at code 32
   since the kick (it started at 12.5 ns), so the untrimmed window is 12-20 ns at every corner,
   where tt and ff had it.
4. The deck takes ngspice's KLU solver (`.options klu`) instead of its default, Sparse: the
   same samples read every figure the same to 1e-4 deg, for 13-19 % less CPU. No bench used
   it before; the notes on the tools here warn against it for `.noise` only, which this deck
   does not run.

A first try let the search runs end at their last decision edge and then `resume`: ngspice
started the transient again from 0 with the last code, and wrote that run's waveforms. The
check on the two runs' lag before the search caught it (34.6 deg apart); the search runs now
end at that edge.

**Before and after, on the same samples.** Before: the CI of a clean clone of 4f0c7e9 (the
same circuits and bench as e1a8dd2; one cycle a step at tt, two at ss). Two cycles at tt in
the one-run bench: `signoff sim signoff/sanquadclock.toml iq --corner tt --samples 3` at
4842828. After: the same command at tt, ss and ff (`--corner ss`, `--corner ff`) at 492e517
(Sparse) and a0e8bdc (KLU; every figure below the same to 1e-4 deg), with SQC_WORKERS=1 (the two
searches one after the other; the figures do not depend on it).

| sample | flips c0 / c1, code | err_signed_deg before / 2 cycles, one run / after | drift_deg before / after | raw_err_signed_deg before / after | cpu_s before / 2 cycles, one run / after, Sparse / after, KLU |
|---|---|---|---|---|---|
| tt 1 | 48 / 15, 32 (all three) | +0.078 / +0.164 / -0.178 | -0.063 / -0.008 | -0.178 / -0.176 | 84.9 / 141.3 / 147.9 / 117.8 |
| tt 2 | 24 / 0, 12 (all three) | -0.395 / -0.348 / -0.465 | -0.006 / +0.005 | -3.059 / -3.056 | 82.9 / 139.4 / 145.7 / 118.6 |
| tt 3 | 0 / 0, 0 (all three) | -7.814 / -7.899 / -7.630 | +0.012 / -0.013 | -11.955 / -11.955 | 87.6 / 143.2 / 146.0 / 120.3 |
| ss 1 | 42 / 19, 31 (both) | +0.346 / - / -0.097 | -0.226 / -0.011 | -0.239 / -0.216 | 146.4 / - / 145.5 / 127.0 |
| ss 2 | 15 / 0, 8 (both) | +0.086 / - / -0.113 | -0.113 / +0.007 | -4.580 / -4.600 | 140.3 / - / 145.1 / 126.0 |
| ss 3 | 0 / 0, 0 (both) | -12.259 / - / -11.926 | +0.003 / -0.015 | -18.774 / -18.692 | 142.5 / - / 147.4 / 127.6 |
| ff 1 | 56 / 7, 32 before; 51 / 11, 31 after | +0.160 / - / -0.067 | -0.042 / -0.013 | -0.132 / -0.136 | 85.5 / - / 146.7 / 128.6 |
| ff 2 | 31 / 0, 16 before; 30 / 0, 15 after | -0.729 / - / -0.691 | -0.000 / +0.003 | -2.346 / -2.346 | 83.3 / - / 146.4 / 127.7 |
| ff 3 | 0 / 0, 0 (both) | -6.077 / - / -5.904 | +0.024 / +0.006 | -9.017 / -9.018 | 83.6 / - / 145.6 / 127.4 |

At tt and ss every search ended on the same flip codes and final code. At ff the second cycle
moved two samples' flips (sample 1's chop-0 flip by five codes, sample 2's by one): at one cycle
ff's small trim step (0.06-0.11 deg) lay inside the 12-18 % of a jump still to come. What moved
everywhere is the error at the final code, toward the settled value: the old window began 7 ns
after the jump from the chop-1 search's last code and was still moving (drift_deg to -0.23 deg
at ss, -0.62 in the CI's ss sample 6). Sample tt 1 shows it plainly: its final code is 32, the
code of the untrimmed window, so the settled error at the final code is the untrimmed one,
-0.176 deg; the final code's run reads -0.178, the one-run bench read +0.078 and +0.164. The
untrimmed figure is unchanged at tt and ff (the same window, within 0.004 deg); at ss the window
moved from 20-28 ns to 12-20 ns, and it reads 0.02-0.08 deg different, with sample 3's lag still
moving 0.085 deg between the window's halves (raw_drift_deg; 0.017 in the later window).

**All ten samples** (`SQC_WORKERS=1 signoff sim -j 3 signoff/sanquadclock.toml iq --corner c
--samples 10` at a0e8bdc, against the CI of 4f0c7e9):

| corner | final codes moved | err_deg of the nine samples other than 3, before / after | sample 3, before / after | largest drift_deg, before / after | cpu_s a sample, before / after | cpu_s, ten samples |
|---|---|---|---|---|---|---|
| tt | 5 (samples 4, 5, 6, 8, 9; flips in 4-10) | 0.01-0.71 / 0.00-0.47 | 7.81 / 7.63 | 0.065 / 0.013 | 83-90 / 117-122 | 874 / 1,193 |
| ss | none (flips by one code in 7, 8, 9) | 0.01-1.20 / 0.01-0.49 | 12.26 / 11.93 | 0.62 / 0.017 | 140-149 / 120-129 | 1,439 / 1,228 |
| ff | 6 (samples 1, 2, 4, 6, 7, 8; flips in 1, 2, 4-8) | 0.03-0.73 / 0.03-0.69 | 6.08 / 5.90 | 0.062 / 0.013 | 81-87 / 125-132 | 833 / 1,274 |

At tt and ff the moved flips are T5's own effect (one cycle had decided on a phase still moving;
sample 9 at tt moved its chop-0 flip by 7 codes, and its error from -0.40 to -0.00 deg); at ss
the chop-1 search now starts from the tank settled at code 32 instead of a jump from the chop-0
flip with the chop change. Over the thirty samples the bench now takes 3,695 CPU-s against
3,147.

**CPU and wall time.** A sample now costs 117-122 CPU-s at tt, 120-129 at ss and 125-132 at ff
(the three runs and the unit-bias point; samples 1-3 took 145-148 with Sparse). Against the
one-run bench at two cycles the split adds 2-4 % (the final code's run repeats the start, 20 ns,
32 at ss), and the earlier start takes 8 ns off each search; KLU takes 13-19 % off. The cost of
T5 is the second cycle at tt and ff: 81-90 CPU-s a sample before; over the sign-off run's 30
samples 3,147 CPU-s before and 3,695 now (about 4,400 with Sparse). The wall time of a sample is
about 55 % of its CPU when its two searches get two cores: by hand on this machine
(`SQC_CORNER=tt python3 benches/iq.py --seed 1`, `SQC_CORNER=ss python3 benches/iq.py --seed 3`,
beside other runs) 67 s at tt (121 CPU-s) and 71 s at ss (124 CPU-s) at a0e8bdc, 78 s and 85 s
at 492e517 (Sparse), against at least its CPU time in one run before: 81-90 s at tt and ff,
140-148 s at ss.

KLU may pay in the other long transient runs too (the lock bench's closed run); that is not
measured here.
