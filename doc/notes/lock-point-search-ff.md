# lock: the lock point search stopped at ff

**What failed.** In the CI rehearsal on a clean clone of cbd1021 (2026-12-21) the lock bench
exited with an error at ff: in band 9 its three open-loop runs of the whole top, started at vc
0.775, 0.708 and 0.691 V, gave 4.0113, 4.0028 and 3.9978 GHz (vc settling at 0.807, 0.758 and
0.727 V), none within 400 ppm of 4.0 GHz, and the search allowed no fourth run. So lock_frequency,
lock_phase and step_agreement had no figure at ff, and the sign-off run ended SIGNOFF FAIL.

**Cause.** A kick of vc at the first feedback edge of each open-loop run, which only the open
loop has. The open-loop runs disable the pump (cp_en = 0), which turns off every mirror of
sqc_cp and its dummy buffer too; the dummy node and the switch nodes behind it then float at
the operating point's leakage balance, 1.42 V at ff (near vc at tt and ss). With no reference
the first feedback edge latches dn, and the down switch shares that node's charge onto the
floating vc: +19 mV and +3.0 MHz in one run, -17 mV and -2.0 MHz in another (development copies
of the CI run's open-loop decks, vc and the pump's nodes every 0.5 ns). Before that edge the
frequency was a smooth function of the start vc (108-165 MHz/V over four starts); after it, up
to 750 ppm off, by an amount and sign that differed from run to run (none in one run, where the
operating point had left dn high). The search read the second half of each run, after the
kick, so its steps circled 4.0 GHz. In the closed run the enabled pump's buffer holds that node
at vc, so no closed run has the kick.

**Tried.**
1. A secant step in the start vc after the third run, between the nearest runs below and above
   4.0 GHz (by hand at ff): the fourth run, started at 0.6986 V, gave 3.99665 GHz, below the
   third's 3.99778 GHz from 0.6912 V: its kick was down (-17 mV), the second run's up. Taken
   out.
2. The dummy node started at vc by `.ic`: the kick went (-0.2 MHz), but the operating point of
   the whole top at ff then failed gmin and source stepping in one of two starts and its
   transient operating point had not finished after 6 CPU-minutes. Not kept.

**Fix.** The open-loop runs hold the disabled pump's dummy node at the start vc through the
same switch that holds vc for the operating point and the first 50 ps (benches/lock.sp; off in
the closed run, where the pump is on). The first feedback edge then moved the frequency by
-0.1 MHz (a development run at ff, start 0.708 V). The search also ends with a step that needs
no curve: after the second run, a secant in the start vc through the last two runs (the top's
own slope; the scaled curve's where the two differ by more than a factor of two), at most four
runs; a search that ends without a start still exits with an error. The tolerance stays
400 ppm. In the sign-off run at ff of commit 2364afa the second run, started at 0.7032 V, gave
4.00021 GHz (52 ppm), and the search ended there; at tt and ss too it ended after the second
run, so the secant step has not yet been taken in a sign-off run.

## The closed run's reference at ff

**What failed.** That same run went on to the closed transistor run and printed
step_err_pct = 1142 and tr_pre_ps = 3467: the reference's first edge, placed on the open-loop
run's first feedback edge (4.17 ns), met the closed run's first feedback edge 3.5 ns later
(7.66 ns), so the loop started 3.5 ns out of phase and vc swung 650 mV before it pulled in.

**Cause.** The divider's first state comes out of the whole top's operating point, and at ff
that operating point is found by gmin or source stepping, or by ngspice's transient operating
point, along a path that any change of the deck moves: from one start (0.708 V) three
variants of the open-loop deck gave the first feedback edge at 4.17, 6.18 and 7.68 ns, and from
0.703 V the open-loop deck gave it at 4.17 ns, the closed deck at 7.68 ns. The open-loop deck (pump off) and the closed deck (pump on) are different circuits at
the operating point. At tt and ss the two gave the same edge (tr_pre_ps -16 and -19 ps in the CI
rehearsal). Tried: the open-loop runs started with the pump on for the operating point and
off after 60 ps, so that both decks share one operating point; the pump, slow to turn off,
then drew vc down by 150 mV after the first feedback edge (a development run at ff); not kept.

**Fix.** The reference is placed on the first feedback edge of the closed deck itself: the
closed run's deck, at its start vc and codes, run for 10 ns with the reference held back
(benches/loop_lib.py, first_fb_edge). Until the reference's first edge the closed run repeats
that run, operating point included. It costs one 10 ns run of the top (about 60 CPU-s). The
bench prints both edges (fb_first_ns, fb_open_ns).

**Runs.** `signoff sim signoff/sanquadclock.toml lock` on branch lockff, the bench as of
57225a4 (ff at d1e72f0, tt at 57225a4, ss at c602fb0; 2026-12-21):

| corner | band | open_runs | f_open_ghz | fb_open_ns | fb_first_ns | tr_pre_ps | f_err_ppm | pfd_err_ps | step_err_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 2 | 4.00019 | 3.854 | 3.854 | -16.2 | 0.453 | 17.7 | 44.2 | 1429 |
| ss | 4 | 2 | 4.00003 | 4.604 | 4.604 | -19.2 | 0.916 | 31.2 | 20.7 | 1746 |
| ff | 9 | 2 | 4.00021 | 4.173 | 7.680 | -19.4 | 0.047 | 33.5 | 51.8 | 1510 |

lock_frequency and lock_phase are met at every corner (both from the settle form,
f_err_src = pfd_err_src = 2); step_agreement is not (design note: lock bench, slow start). At tt
and ss the figures are those of the CI rehearsal of cbd1021 within the start's scatter
(f_err 0.452 and 0.914 ppm, pfd_err 17.7 and 31.2 ps, step_err 43.8 and 21.5 %): the held
dummy node moved the operating point of the open-loop runs a little, and with it the search's
second start by 1.0 mV (0.7315 against 0.7305 V at tt, 0.9244 against 0.9234 V at ss). CPU
times are with other jobs on the machine (the rehearsal: 1621 and 1564 s); the run that places
the reference takes about 50-70 s of them.
