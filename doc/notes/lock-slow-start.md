# lock bench: the oscillator's bias settles for 300 ns after its start

**What failed.** The lock bench with the current-limited core (osc branch, "Core in:" commit
b1058d0; 400 ps step, 40 transistor cycles) first printed step_err_pct = 31.8 at tt (band 10,
build/run/lock/tt, with the warm start of attempt 2 below): the transistor loop followed the
settle form within 12 ps for ten cycles after the step, then overshot to -194 ps where the
settle form reached -56 ps and the model -60 ps, and vc ended 88 mV below its value before the
step. Measured in the same run, the oscillator's frequency against the top's tuning curve at
the vc it had rose by 16.3 MHz (4000 ppm) over the 42 cycles: the loop was tracking a drifting
oscillator, and a frequency ramp of that size gives it a tracking error of the order of 100 ps.
With the cold start (attempt 1) the bench prints tr_drift_mhz = 8.1 and step_err_pct = 17.3 at
ss (band 7), 20.3 and 43.6 at ff (band 13); with the next core (osc commit 0d8cbac, 1.8 mA,
taps 1.00-0.55 V) 18.4 and 48.3 at tt (band 7). There the first ten cycles after the step
follow the model within about 5 % of the step (the lock transient plot at tt), and the error grows with
the drift. With the native varactor staggers and the lock point search mended at ff (design
note: the lock point search stopped at ff), `signoff sim signoff/sanquadclock.toml lock` prints
tr_drift_mhz = 17.6 and step_err_pct = 44.2 at tt (band 6, commit 57225a4), 8.8 and 20.7 at ss
(band 4, commit c602fb0) and 20.4 and 51.8 at ff (band 9, commit d1e72f0).

**Cause.** The oscillator's start moves its slow nodes: the varactor gate biases (sqc_vref's
taps, 0.5 pF each, fed through the ladder), the varactor gates (200 kOhm to their tap, 210 fF to
the tank) and the off-bank plates. The oscillator alone from its operating point (tt, development
copies of benches/vc_port.sp) shows vg0 at 1.251 V, 1.298 V after 30 ns and 1.256 V after
240 ns (band 10, vc 0.977 V, with sqc_bias), and its frequency rising from 4.0947 GHz at 5 ns to
4.1096 GHz at 295 ns (band 8, vc 0.90 V). The lock bench's
whole-top run starts the oscillator at t = 0 (a run that starts it earlier costs 2.7 s of CPU a
nanosecond), so its 40 cycles lie inside that settling. In the product the sequencer's 1 us
bias wait and the band search come first: the drift is a property of the bench's start, not of
the loop in lock.

**Attempts.**
1. Cold start (the kick of qvco_lib, the operating point for every other node): the figures
   above; the bench runs this way.
2. Warm start: the oscillator alone run 250 ns into its steady state, and every node inside
   sqc_qvco that still moved after 30 ns (82 nodes) started the top at its mean there (`.ic`).
   In the top the drift over the run was no smaller (16.3 MHz): the start pumps the taps again.
3. Warm start less each node's jump in the first 6 ns (oscillator alone): vg0 still rose from
   1.244 V to 1.278 V in 30 ns and fell back over 100 ns. Removed.

**Open.** Either the oscillator's bias network settles within about 20 ns of a start (for
example a smaller gate resistor, or the taps driven by a low-impedance buffer), or the bench
takes the drift out of the comparison by superposition (a second top run without the step,
2 x 17 CPU-minutes at tt, over the lock bench's 20). The lock bench prints the drift it saw
(tr_drift_mhz); step_agreement stays pending with its figure.
