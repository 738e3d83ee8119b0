# sanquadclock: the benches and how they measure

One section a bench: what it holds, how it measures, the figures it prints (BENCH.NAME in
the sign-off configuration). The decks are plain ngspice decks in benches/*.sp; each has a thin
Python driver of the same name that sets their parameters, runs searches and measures.

## osc

## ron

## p1

## iq

**Holds** (deck benches/iq.sp, driver benches/iq.py): sqc_qvco with its leaves at band 8 (tail
code from the fixed map), vc held at 0.85 V (the middle of the pump's window); both sqc_buf
(one cell: I's select tied to vss, Q's on qflip), 50 fF on each of I, Ib, Q, Qb (the
serialisers' clock input and its wire, an assumption the datasheet states) and the detector on
them; the divider's first stage (sqc_div2_cml) on the I predriver and an identical dummy on
Q's; sqc_qsense on the tanks; the bias stand-in (50 uA into the unit diode, with the bias
cell's 1 pF hold capacitor); the detector's clock, 125 MHz with 30 ps edges.

**One sample a run.** The kit's device mismatch comes from the header (under `signoff run`,
$SIGNOFF_HEADER with the sample's seed; by hand `--seed N` writes a header with the kit's
mismatch and `.option seed=N`). The kit gives coils none, so the driver draws one for each
main coil: `numpy.random.default_rng(seed).normal(0, 0.003, 2)` (0.3 % sigma on L, the plan),
core I's first; the parent's two main coils get l = L (1 + LMM_I) and L (1 + LMM_Q). Even
seeds (and the nominal run) start with Q lagging I at the tanks, odd seeds with Q leading,
so half the samples switch qflip. The whole sample is one transient: the control block pauses
it (`stop when time > t`), sets the logic's outputs with `alter` and resumes it; nothing is
parsed again and there is no `reset`, so the sample's mismatch is the same at every step of
the search (the sign-off tool also keeps a run's mismatch across alterparam and reset).

**Timeline** (trap, at most 5 ps a step: 50 a cycle):

| time | what |
|---|---|
| 0 | kick start in the sample's sense (qvco_lib's start), trim code 32, chop 0 |
| 4 ns | sense read; qflip = not sense (outputs then run I, Q, Ib, Qb) |
| 12.5 ns + 8 ns k | trim step k (k = 0..11): the trial code is set 0.5 ns after a clock edge, the decision of the next edge is read 0.5 ns after it. Steps 0-5 in chop 0, 6-11 in chop 1: a binary search over the 6-bit code, the trial bit kept while the decision says the code is still below the flip (chop 0: dec = 1, chop 1: dec = 0); c0, c1 = the codes it ends on |
| 108.5 ns | final code floor((c0 + c1 + 1) / 2), chop 0; 12 ns there |
| 120.5 ns | at ss only: code 0 for 6 ns, then code 63 for 6 ns (the trim's reach) |

Step 0 tries code 32, the code the oscillator started at, so the end of step 0 (12-20 ns) is
the untrimmed window. The step is one reference cycle: near quadrature the tanks' phase settles
in 3-4 ns after a code change (measured in the same runs, window by window).

**Measures** (model/sqc_measure): Q's lag behind I from the fundamentals of I - Ib and Q - Qb
over whole cycles; duty at the differential crossings of I - Ib and of Q - Qb.

**Prints:** `err_deg` = |lag - 90| at the final code over its last 5 ns (rows iq_error and
iq_error_stretch), `err_signed_deg` = lag - 90 there, `drift_deg` (lag change between the
window's halves: a settled window reads ~0); `raw_err_deg` = |lag - 90| in the untrimmed window
(row iq_error_untrimmed), `raw_err_signed_deg`, `raw_drift_deg`; `duty_pct` twice, the I pair's
and the Q pair's duty in the untrimmed window (row duty judges both; Ib's and Qb's are 100
minus these), also as `duty_i_pct`, `duty_q_pct`; `flip_c0`, `flip_c1`, `code`; `trim_end` = 1
when a chop phase ends at code 0 or 63 (where the logic sets TRIM_RANGE); `trim_step_local_deg`
(slope of the lag over the codes the search visited within 8 of the final code, 2.5 ns windows at
each step's end); at ss `trim_step_deg` = (lag(0) - lag(63)) / 63 and `trim_range_pos_deg`,
`trim_range_neg_deg` = lag at code 0 and at code 63 minus the untrimmed lag; `tank_lag_pre_deg`
(tanks, 2-4 ns), `tank_lag_deg` (tanks, untrimmed window) and `qflip_step_deg` (their
difference: the tanks' phase move across the qflip switch, when the sample's start needs one);
`lmm_i_pct`, `lmm_q_pct`, `sense`, `start_lag`, `f_ghz`, `seed`, `cpu_s`.

By hand: `SQC_CORNER=ss python3 benches/iq.py --seed 3` (one sample), `--start lead` (the
rotation sense of the start), `--buf FILE` (another sqc_buf netlist, for a comparison only;
refused under `signoff run`).

**The Q polarity switch and the tank's load (review L1).** Both select states present the same
load to the tank: stage 1's two pairs share one always-on tail through two series switches, so
selecting the other pair changes no bias and no operating point seen from the tank. Figure
doc/img/qflip_step_tt.png: the tanks through a qflip switch at 4 ns, tt, nominal, start with Q
leading, this cell against the earlier one that switched its tail gates
(`benches/iq.py --start lead` and the same with `--buf` on the earlier cell, plotted by
benches/plot_qflip.py); the figures are in the design note "Polarity switch without a load
step". Small-signal, benches/buf.py prints the tank-side input admittance at 4 GHz in each state
(`cin_sel0_ff`, `cin_sel1_ff`, `gin_sel0_us`, `gin_sel1_us`) and its largest change between the
states over eight mismatch samples (`cin_step_mm_ff`, `gin_step_mm_us`).

## pfdcp

## lock

## settle

## model

## rtl

## Designer benches of the quadrature path (not sign-off rows)

### buf
The I and Q buffers (benches/buf.py) driven by ideal 4 GHz quadrature sinusoids at the tank's
common mode and swing, 50 fF plus an 8 fF detector stand-in on each output, a 15 fF divider
stand-in on each predriver side (the divider on I, its dummy on Q). Cases, each a 10 ns
transient at 1.25 ps: nom_lag (0.9 V common mode, 1.0 V differential peak, Q lagging, select
0), nom_lead (Q leading, select 1: the outputs must still run I, Q, Ib, Qb), low (0.7 V, 0.8 V),
high (1.1 V, 1.2 V, select 1), and eight kit-mismatch samples (seeds 1-8, alternately as nom_lag
and nom_lead). Duty and phase from model/sqc_measure over the last 24 cycles. An .ac run at the
balanced point gives the tank-side admittance at 4 GHz in each select state, nominal and for
each mismatch seed. Prints duty_pct (the output furthest from 50 %), duty_err_pct, delay_ps,
delay_match_ps, iq_err_deg, swing_mv, out_cm_v, pre_swing_mv, pre_cm_v, power_mw, swap_ok,
cin_ff, cin_sel0_ff, cin_sel1_ff, gin_sel0_us, gin_sel1_us, cin_step_ff, cin_step_mm_ff,
gin_step_mm_us, duty_mm_err_pct, duty_mm_sigma_pct, delay_match_mm_ps, cpu_s.

### iqdet
The detector alone (benches/iqdet.py) with ideal sources at the buffer output's common mode
(vdd - 0.37 V) and a 0.55 V differential peak, I and Q apart by p degrees in either order. One
transient a phase point: amplitude ramped in over 1 ns, decisions at 2 and 10 ns, dec read
after the second. The flip is found from the decisions at 80, 88, 92 and 100 deg (exactly one
change required) and a bisection on the 0.25 deg grid inside it; both orders, both chop phases;
the null is the midpoint of the chop phases' flips (design reviews R3, R4). At tt three
mismatch samples (seeds 1-3). `--sweep` runs the whole 81-point sweep instead, to check the
bisection. Prints flip_<order>_c<chop>_deg, mid_<order>_deg, null_err_deg, flip_err_deg,
offset_deg, gain_mv_deg, power_mw, the mismatch samples' mm<k>_mid_err_deg, mm<k>_offset_deg,
mm_mid_err_deg, and cpu_s.

### p2
The oscillator with its loads (benches/p2_dummy.py, loop_lib's deck), band 8, mid-window vc,
mid trim code, Q lagging, qflip 0, run with the divider's dummy on the Q predriver and without
it (design review P2). The untrimmed I/Q error at the outputs over the last 5 ns of 20 ns
(1.25 ps steps) for each: err_dummy_deg, err_nodummy_deg, shift_deg.
