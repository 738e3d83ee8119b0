# sanquadclock: the benches and how they measure

One section a bench: what it holds, how it measures, the figures it prints (BENCH.NAME in
the sign-off configuration). The decks are plain ngspice decks in benches/*.sp; each has a thin
Python driver of the same name that sets their parameters, runs searches and measures.

## osc

Holds sqc_qvco with its tank loads (25 fF a node: the buffer's and the sense flip-flop's inputs)
and the bias cell sqc_bias (vbn as the chip has it), deck benches/osc.sp; driver benches/osc.py.
Every run is a transient, trap, 5 ps step (50 a 4 GHz cycle), started by a kick of each tank's
coil current (Q a quarter period after I), frequency from the rising zero crossings of ip-in over
24 cycles after 6 ns.

- Control window: the pump's 2 %-match window (pfdcp.cp_window) at each current code 0..7 the
  loop may use, intersected (design review L7); window_c<k>_lo_v/hi_v and window_narrowest_code.
- Range and overlap (rows range_low, range_high, band_overlap): each band (tail code from the
  fixed map, trim 32) at six vc points (the window's ends, 0.1 V inside them, and 0.05 V either
  side of its middle); fmin_ghz, fmax_ghz, overlap_mhz (smallest overlap of adjacent bands), and
  per band f_b<k>_lo/hi_ghz, kvco_b<k>_lo/mid/hi_mhz_v, fine_b<k>_mhz, step_b<k>_mhz;
  fine_over_step_min (smallest fine range over the larger neighbouring step).
- Device stress (row device_stress, stress_v): bands 0 and 15 (largest and smallest swing) at the
  window's two ends, 12 ns; over the last 2 ns, every kit device inside sqc_qvco (MOS, MIM,
  res_high_po, found by flattening the cells the bench holds) and every pair of its terminals:
  the largest |v_a - v_b|. stress_b<k>_<lo|hi>_v per run; the worst device and pair on stderr.
- Core source (row core_source_saturated, cs_margin_v): in the same runs, the smallest drain
  voltage of the core current source over the 2 ns, less its saturation voltage at the operating
  point (cs_vdsat_v).
- Detail at band 8, mid-window: f_o, the p tail's frequency (2 f_o), the tank's common mode and
  differential peak swing, the qvco's own supply power p_qvco_mw (row core_power); bare
  resonances of the main and both tail tanks from an AC run at the operating point with the coils
  opened at RF (cm_diff_ff, ctn_diff_ff, ctp_diff_ff, fbare_*_ghz).
- Pushing (row supply_spur): bands 0, 8 and 15 at mid-window, the whole supply (qvco, bias cell,
  code levels) at VDD -+ 20 mV; pushing_b<k>_mhz_v and the largest, pushing_mhz_v. The spur is
  narrow-band FM from a stated 10 mV of ripple at 125 MHz on vdd (the datasheet states the
  assumption): beta = |df/dVDD| 10 mV / 125 MHz, supply_spur_dbc = 20 log10(beta/2).
- Drift after calibration (row drift_after_calibration, at ss): df/dT at band 8, mid-window, from
  runs at the corner's temperature -+ 40 C (drift_mhz_per_c). The band search leaves up to half
  the largest band step plus one count (4 GHz / 256) between 4.0 GHz and the chosen band's
  mid-window frequency; with 40 C of drift on top (drift_need_mhz), drift_margin_mhz is the
  smallest, over the bands, of the fine range left on either side of the mid-window frequency less
  that need (>= 0: the needed vc stays inside the window).
- Rotation sense from the kicks (sense_b<k>_<lag|lead>_deg, bands 0, 8, 15), and the trim at
  codes 0, 16, 32, 48, 63 (band 8, mean of four 8-cycle windows at 12-24 ns): trim_step_deg,
  trim_range_lo/hi_deg.
- cpu_s: the bench's own and its ngspice runs' CPU time.

## quad

Quadrature as the only stable mode (row quadrature_from_inphase, near_quad_err_deg); deck
benches/osc.sp with the kick off, driver benches/quad.py. The start is balanced: the operating
point, then one seeded sequence of current steps (seed 6, 20 uA rms every 25 ps for 3 ns, about
10 mV on a tank against ~0.7 V in steady state) into both main tanks alike, so that I and Q
start in phase, plus an independent sequence of a tenth of that size on each tank. After 60 ns,
Q's phase behind I from three 8-cycle windows (the last at 52-60 ns; moving_b<k>_deg is the
change over them); err_b<k>_deg is the distance from 90 or 270 deg, at bands 0, 8, 12 and 15,
mid-window, tail code from the map, trim 32 (whose one-unit I/Q difference is in the figure).

Tail window: both tail coils' inductance times s (qvco_lib.scale_tail_coils; same Q), a detuning
of the tail tanks by 1/sqrt(s). Band 0 (highest 2 f_o) sets the low edge and band 15 the high
edge: s = 0.5 (resp. 2.0) first, then three geometric halvings of the interval from 1;
tail_window_lo_s/hi_s are the last s that still holds quadrature within 5 deg (tail_window_*_open:
the search range's end still holds), tail_window_centre_s their geometric mean: the design sits in
the window's middle when it is near 1.

## ron

Tail drive (row tail_drive, f_ghz): [2 pi Ron(Vgs = VDD) C_tail]^-1 of the n and p pairs.
Ron: deck benches/ron.sp, one device of core I in sqc_qvco_core with its nodes forced (gate at
VDD or 0, source on its rail, drain 50 mV from it), Ron = 50 mV / drain current. C_tail: deck
benches/osc.sp (kick off) with the coils opened at RF (1 H, same series resistance), at the
largest tail code of the map; an AC current drives one tail tank's nodes in anti-phase at 8 GHz,
C_tail = 2 Im(Y_d)/w (bank, pair junctions and overlaps, coil shunt C, wiring). Start-up gain:
the same deck with real coils, core I's differential admittance swept 2-7 GHz at the operating
point; at Im Y = 0, gain = g/(Re Y + g) with g the mean gm of the n and p pair devices, at bands
15 and 0 (startup_gain is the smaller).

## p1

Rotation sense (row rotation_sense, ok); deck benches/p1.sp, driver benches/p1_sense.py. The
oscillator with its real loads: both buffers with 50 fF serialiser loads, the divider's first
stage on the I predriver and its dummy on the Q predriver, the sense flip-flop on the tanks, and
sqc_bias. At band 8 and vc at the control window's low end, middle and high end (the osc bench's
window: every pump code, intersected), it is started by a kick in each sense; a stand-in of the
sequencer latches qflip = not sense at 12 ns (held in a capacitor behind a switch, as the
register holds it), and the sense is read again at 24 ns. Step 3.125 ps (80 a cycle). For each of
the six runs: sense_<vc>_<start> (1 from the start with Q lagging, 0 with Q leading),
reread_<vc>_<start> (1: the second read equals the first), order_<vc>_<start> (+1: I, Q, Ib, Qb
at the buffer outputs) and lag_deg_<vc>_<start> (Q's lag behind I from the fundamentals of I-Ib
and Q-Qb over the last 8 ns). ok = 1 only if every run reads right, re-reads the same, runs
I, Q, Ib, Qb and has |lag - 90 deg| <= 5 deg (design review L6); lag_err_max_deg is the worst.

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
the untrimmed window. The step is one reference cycle (one decision a step). On the first core
the tanks' phase settled in 3-4 ns after a code change; on the current-limited core (commit
0d8cbac) its time constant is about 4-5 ns at ss, so one cycle is too short for some samples
(design note: the trim's step and reach against the current-limited core); `--nwait 2`
(two cycles a step) costs about 1.7 times the CPU time.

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
(tanks, 2-4 ns, before the sense read) and `tank_lag_deg` (tanks, untrimmed window): their
difference holds the start-up's settling as well as any move at the qflip switch, so the switch
itself is judged against a run without one (below);
`lmm_i_pct`, `lmm_q_pct`, `sense`, `start_lag`, `f_ghz`, `seed`, `cpu_s`.

**Figures** (core of commit 0d8cbac, branch iq at commit f476676; tt by `signoff sim
signoff/sanquadclock.toml iq --corner tt --samples 10`, ss and ff by `SQC_CORNER=c python3
benches/iq.py --seed N`, N = 1..10, whose header has the same kit lines and `.option seed=N` as
the sign-off run's sample N):

| corner | err_deg, samples 1..10 | worst | raw_err_deg worst | duty_pct | trim step near the final code | cpu_s |
|---|---|---|---|---|---|---|
| tt | 0.79 0.86 0.78 1.22 0.51 0.64 0.13 0.06 0.79 0.88 | 1.22 | 25.3 | 49.61-50.50 | 0.99-1.49 deg | 137-195 |
| ss | 0.94 5.00 8.12 0.29 4.01 0.71 0.62 0.45 1.72 3.54 | 8.12 | 48.8 | 49.60-50.71 | 1.97-2.90 deg | 141-217 |
| ff | 0.44 0.32 0.10 0.77 0.49 0.81 0.31 0.22 0.80 0.67 | 0.81 | 18.8 | 49.62-50.47 | 0.80-1.13 deg | 150-202 |

These runs had sqc_buf's series switches at w=10, driven by a chain of minimum inverters; with
the switches at w=30 (more headroom for stage 1's tail) ss samples 1, 2 and 3 read 0.97, 4.79
and 7.78 deg (from 0.94, 5.01 and 8.12), untrimmed 0.65, 12.10 and 47.8 deg, duty
49.57-50.63 % (`SQC_CORNER=ss python3 benches/iq.py --seed N`, 196-205 CPU-s). The committed
cell also drives the switches make-before-break (design note: polarity switch without a load
step); that changes nothing static, only the qflip transient at 4 ns in odd samples. With the
committed cell, ff sample 6 reads 0.52 deg (from 0.81), untrimmed 0.47 deg, duty 49.40-50.12 %
(170 CPU-s); `signoff sim signoff/sanquadclock.toml iq --corner ss --samples 2` reads 0.67 and
4.72 deg (row iq_error missed in sample 2), untrimmed 0.84 and 12.01 deg, duty 50.19-50.37 %,
175-184 CPU-s.

At ss the trim moves 1.00-1.47 deg a code on average over 0-63 and reaches +41..+67 and
-16..-26 deg from mid code (trim_step_deg, trim_range_pos_deg, trim_range_neg_deg). On this core
the phase has not settled 3.5 ns after a jump to code 0 or 63 (in sample 2 it was still moving
10 deg a nanosecond at code 63), so these three are lower bounds.

Time step: at tt, nominal devices, 200 steps a cycle (`--fine`, 595 CPU-s) read the untrimmed
error -3.12 deg against -3.16 deg at the bench's 50; the lag at code 29 sat within 0.1 deg of 90
in both, and its decision went the other way in one chop phase, so the final code was 29
(+0.14 deg) instead of 28 (+1.29 deg): the step moves the phases by a few hundredths of a
degree, and a decision at the null by one code.

By hand: `SQC_CORNER=ss python3 benches/iq.py --seed 3` (one sample), `--start lead` (the
rotation sense of the start), `--nwait N` (reference cycles a trim step), `--fine` (200 steps
a cycle), `--buf FILE` (another sqc_buf netlist, for a comparison only; refused under
`signoff run`).

**The Q polarity switch and the tank's load (review L1).** Both select states present the same
load to the tank: stage 1's two pairs share one always-on tail through two series switches, so
selecting the other pair changes no bias and no operating point seen from the tank. Figure
doc/img/qflip_step_tt.png: the tanks through a qflip switch at 4 ns, tt, nominal, start with Q
leading, core of commit 0d8cbac, this cell against the earlier one that switched its tail gates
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
(1.25 ps steps) for each: err_dummy_deg, err_nodummy_deg, shift_deg. At tt on the core of commit
0d8cbac: -3.17 deg with the dummy, -4.97 deg without, so the dummy takes 1.80 deg of I/Q skew
out of the untrimmed error (`SQC_CORNER=tt python3 benches/p2_dummy.py`).
