# The step agreement: the running oscillator and its drift

**What failed.** Row step_agreement (lock.step_err_pct, at most 20 %) read 15.77 % at tt,
19.93 % at ss and 38.66 % at ff in the CI rehearsal of 4f0c7e9. The model was started settled in
lock at the lock vc, on the slope of the top's tuning curve, while the transistor run starts the
whole top from its operating point one reference cycle before the step.

**Causes.** Three, each measured on that rehearsal's waveforms (lock/<corner>/closed/top.txt)
and in development runs beside them:

1. *The oscillator drifts after its start.* The drift run (the closed run's deck, start and
   length with the pump off, no reference and vc held at the start vc) reads the free-running
   frequency rising by 8.75 / 2.08 / 12.77 MHz (tt / ss / ff) over the 41 reference periods.
   A fit of two exponentials gives a start-up part of 4.6 / 2.0 / 5.9 MHz with a time constant
   of 10 / 13 / 9 ns and a slow part of 11.7 MHz with 380 ns at tt, 15.1 MHz with 261 ns at ff;
   at ss the slow part is a ramp of about 3 kHz a ns. The closed run's own figure
   (tr_drift_mhz, against the same curve) is 8.58 / 2.20 / 12.63 MHz, so the drift does not
   come from the loop. These are the slow bias nodes of design note "lock bench: the
   oscillator's bias settles for 300 ns". In the product they have settled long before lock:
   the sequencer's bias wait and the band search come first.
2. *The curve's slope is not the running oscillator's gain.* Each point of the tuning curve is a
   fresh start, read 6-12 ns in, while the start-up part of the drift is still moving. Its
   slope at the lock vc is 147.9 / 144.8 / 141.1 MHz/V. The running oscillator's gain from the
   vc port's 20 mV step, with the drift's lines before and after the step taken out, is
   133.8 / 130.8 / 124.2 MHz/V, 10-14 % lower. A superposition check at ff (two runs of the
   oscillator alone, band 9, vc 0.8311 V, one with a 50 mV step at 40 ns, the difference of
   their frequencies in 4 ns windows) read 124.8 MHz/V 4-8 ns after the step, rising to
   128.6 MHz/V 190 ns after it. The vc port's plain before-and-after difference
   (k_step_mhz_v, 153 MHz/V at ff) still holds the drift.
3. *A start is not a settled loop, and the model had a bug there.* The transistor run meets the
   step one reference cycle after its start, not in lock. The model's first feedback edge should
   leave the divider at T_ref, but its initial phase had the wrong sign (-t_div f_ref), so from
   a start the edge came 2 t_div (1.2 ns) late. The settled form hid this, because it ran 200
   cycles before the step; the lock-time model (sqc_lock) started with that extra 1.2 ns of
   phase error.

**Fix.** The model meets the step the way the transistor run does (sqc_pll.start_step_response).
It starts at the start vc, with its first feedback edge on its first reference edge and the step
one edge later. Its curve is the top's, with the slope about the lock vc scaled to the running
gain. It is fed, period by period, the drift run's free-running offset and the current the vc
port draws from its holding source. That current is -1.44 / -0.58 / -0.82 uA in the first
period and within 0.31 uA after it, so it matters only at the start. The model's initial phase
sign is mended. The model bench now scales its loop gains to the running gain at its lock point
as well (the vc port run it already made for c_port): at ss (by hand, signoff sim model --corner
ss on ddf6a3b) the lowest bandwidth falls from 1.731 to 1.570 MHz (at least 1.5), the phase
margin is 55.9-56.5 deg and jitter 0.924 ps (0.894 before).

**Figures** (`signoff sim signoff/sanquadclock.toml lock --corner C` on ddf6a3b's tree, by hand,
2026-12-22; the sign-off rows come from the CI's run):

| corner | step_err_pct | model from the start, no drift fed | settled model, running gain | settled model, curve's slope (the old form) | tr_drift_mhz | open_drift_mhz |
|---|---|---|---|---|---|---|
| tt | 11.34 | 18.76 | 13.09 | 15.81 | 8.58 | 8.75 |
| ss | 15.60 | 7.28 | 14.99 | 20.60 | 2.20 | 2.08 |
| ff | 7.07 | 40.55 | 35.09 | 38.61 | 12.63 | 12.77 |

At ss the drift is small and the model from the start agrees better without it. With it fed, the
model sits 36-63 ps more negative than the transistors from the 12th cycle after the step on
(the rehearsal's ss waveforms against the model in a development script), and ends 63 ps apart.
That residue is the largest left at any corner; its cause has not been found.

**The two means and their costs** (design review S4):

- *The model fed the drift* (built). The drift run costs what the closed run costs, because
  it is the same deck and length. The closed and drift runs together took 758-775 CPU-s a corner
  (tr_cpu_s), against 431-444 for the closed run alone in the rehearsal of 4f0c7e9, so the
  drift run adds about 320 CPU-s a corner, about 16 CPU-minutes for the three corners. The two
  runs go side by side at the machine's first free cores (priority 10), so the lock bench's wall
  time stays that of the closed run. No product change.
- *A bias that settles within about 20 ns* (not built). The slow part's 261-380 ns belongs to
  nodes sized for noise and the tank's Q: the taps of sqc_vref (0.5 pF on a 7-22 kOhm ladder
  fed by an l=4 pfet mirror, whose filter corner of 15-40 MHz keeps the ladder's noise off the
  varactors), the varactors' 200 kOhm gate resistors (ten of them cost under 2 % of the tank's
  Q) and the off plates on vg1. To settle 15-20 times faster, each would need its impedance cut
  by that factor: tap buffers drawing tens of uA each with noise of their own, or gate
  resistors near 10 kOhm, which load the tank about 20 times harder (estimates from the cells'
  values, not simulated). That is power or phase
  noise, every hour the product runs, for a settling the product never sees (its bias wait and
  band search come first), and it would still need a redesign and new runs of the osc, quad,
  iq and model benches. It costs no CPU in the sign-off run.

On CPU alone the second means costs nothing in the sign-off run, but it is a product change
with a lasting cost in power or noise, made only to serve a bench. The first costs about
16 CPU-minutes a run, and at the lock bench's place in the run (its last bench) that adds no
wall time. The first is built.

**Held-out step.** See doc/design_review.rst, row S4: a 250 ps step with the reference late at
tt, by hand.
