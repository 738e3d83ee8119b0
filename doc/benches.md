# sanquadclock: the benches and how they measure

One section a bench: what it holds, how it measures, the figures it prints (BENCH.NAME in
the sign-off configuration). The decks are plain ngspice decks in benches/*.sp; each has a thin
Python driver of the same name that sets their parameters, runs searches and measures.

## Netlists: schematic or extraction

Under `signoff run` and `signoff sim` the leaf cells come from $SIGNOFF_NETLIST: the drawn core
sqc_qvco_core as extracted from its layout (capacitance only; flat, a device a finger and a MIM
unit, with the schematic's port order and net names), the other leaves as schematics; with
`--schematic`, all schematics. The parents (sqc_qvco, sqc_divider, sqc_top) always come from
spice/. By hand (SQC_CORNER=ss python3 benches/X.py) sqc_env.cell_source picks a leaf's file:

- build/extracted/CELL.spice (written by `make layout`, whose last step is `signoff extract`) when it exists
  and is newer than both spice/CELL.spice and layout/CELL.tcl;
- otherwise spice/CELL.spice, the schematic: never built, or stale (the schematic or the layout
  script edited after the extraction; rebuild with `make layout`);
- SQC_SCHEMATIC=1 takes the schematics whatever is built.

Each bench says which netlist a drawn cell came from, on stderr (`# netlist sqc_qvco_core:
extraction, build/extracted/sqc_qvco_core.spice`) and in the first lines of the run folder's
bench_cells.spice. The tank ledger (benches/ledger.py) splits the schematic's shares by device
name and always reads the schematic.

Parallel devices: an extraction gives each finger and each arrayed unit as a device of its own,
four to five times the schematic's devices in the core, which made a transient eight times
slower. sqc_env.merge_parallel writes the drawn cells' devices with the same model, terminals and
parameters as one device with m (the kit's subcircuits multiply by m; a finger with drain and
source swapped is the same symmetric device, its ad/as and pd/ps swapped with them). Fingers that
differ only in their junctions (a row's outer fingers against its inner ones) are one device with
the m-weighted mean of ad, as, pd and ps, whose sums m gives back; w and l, which pick the
model's bin, are unchanged (design note: the extraction's CPU time). A merged line carries mult,
the sum of its fingers': the kit draws one mismatch sample an instance with sigma scaled by
1/sqrt(w l mult), so that m alone would give m fingers one finger's sigma (design note: mismatch
of devices written with m; the schematics carry mult with m for the same reason). Parasitic
capacitors and every other line are kept.

Name-free probes: extraction renames devices, so no bench reads a device of the core by its
schematic name. The ron bench finds the pair devices by their terminals and model in the netlist
it simulates (qvco_lib.pair_devices); the stress check reads every device from the same text
(qvco_lib.stress_devices); the other benches probe nets only (ports of the core, nets of the
parents).

$SQC_WORKERS caps the ngspice runs a bench starts at once (qvco_lib.run_parallel; default: the
bench's own count, 2 to 4).

## The machine's cores: one slot a run

`signoff run` starts benches side by side (the CI of 4f0c7e9 ran up to 8 bench jobs at once), and
a bench may start several ngspice runs of its own (qvco_lib.run_parallel): unchecked, that CI ran
15-17 ngspice processes on 8 cores, and the longest single run (the lock bench's closed
transistor run) was starved towards its time-out. So every ngspice run takes a slot first
(sqc_env.cpu_slot, inside sqc_env.ngspice and so run_deck), machine-wide, whoever started it:

- The slots: N = the machine's cores (os.cpu_count()), or $SQC_CORES where that is lower; each is
  a file slot<k> in a folder that every bench of the machine shares, outside the repository:
  $SQC_SLOTS, else /tmp/sqc-slots-<uid>. A run holds its slot by an exclusive flock for as long as
  ngspice lasts; the locked descriptor is passed to ngspice too, so the slot is held until both
  the bench's process and ngspice are gone. The kernel drops a flock when its holder ends, however
  it ends (done, time-out, exception, crash, kill): no slot is left taken by a dead run.
- The queue: a run that finds no free slot writes a ticket in the folder's queue/, flocked by its
  waiter (a ticket whose lock can be taken is a dead waiter's and is removed). Tickets sort by
  priority, highest first, then by the time they were written; only the queue's head takes a free
  slot. A free slot thus goes to the waiting run of highest priority, then to the oldest. The
  first N waiters look every 10 ms, the others every 100 ms: a slot passes on in about 10 ms.
- Priority: `ngspice(..., priority=P)` and `run_deck(..., priority=P)`, 0 (the default) to 999.
  A waiting run of priority 10 starts before every waiting run of the default 0. The lock bench
  gives it to its two longest runs, the closed transistor run and the drift run beside it
  (lock.PRIORITY_TR through loop_lib.top_run), so that they start first when they wait with
  others; the short open-loop runs of its lock point search keep 0. The priority orders only the
  runs that wait for a core: signoff starts its jobs in the order in which the specification's
  rows (the locked limits first) name the benches, osc, ron, iq, model, lock, pfdcp, rtl, flow,
  then settle, p1 and quad (read off the folders' times of the CI rehearsals of 4f0c7e9 and
  886b90f), so the lock bench's job starts about 670 s in, behind the 30 iq samples.
- Waiting is never a failure. A run's own time-out (ngspice's, run_deck's `timeout`) counts the
  ngspice run alone, from the moment it has its slot. signoff's `minutes` of a bench count its
  wall time, the waits included. A wait over a second is said on stderr (`# slot: ngspice X.sp
  waited 12.3 s for 1 of 8 cores (priority 0)`).
- Other heavy processes take a slot in the same way: the flow bench one for flow/run.sh (two
  cores at its peaks; 1.1 on average in the CI of 4f0c7e9: 277.5 CPU-s over 251.5 s), the rtl
  bench one for its whole run (lint, synthesis, Icarus, one process at a time).
- By hand: `SQC_CORES=2` keeps a designer's runs to two cores; a folder of one's own
  (`SQC_SLOTS=/tmp/my-slots`) keeps them out of the machine's queue (and out of its cap).

The unit tests (benches/tests/test_slots.py) start more holders than slots (sleep processes, in
processes of their own) and check that no more than N hold at once, that a later run of higher
priority goes first and equal priorities go by age, and that a killed holder or waiter frees the
way.

## Tuning points: each bench runs its own

The loop benches (lock, settle, pfdcp, model) each read the oscillator's tuning curve about the
lock point with osc.osc_curve, a fresh start of benches/osc.sp a point, and each bench runs every
point it reads: no bench reads a figure or a point that another bench, or an earlier run, made,
and no bench writes a cache. Inside one bench's process osc_curve keeps the points it has run
(`_CURVE_SEEN`, by corner, supply, amplitude code, band, tail code and vc), so that a point the
band search and the tuning curve both ask for is run once; that memo lives and dies with the
process. (From 2ab84af to 2cdb680 the benches of one sign-off run shared their points through a
folder of the run; design review W1 took that out.)

Measured at tt (design review W1): `signoff sim -j 2 --out build/signoff/w1_tt
signoff/sanquadclock.toml settle pfdcp model --corner tt` at 5cb18c3 (SQC_CORES=2 in a slot
folder of its own, on the machine the lead's CI of 2cdb680 ran on at the same time, load 10-17
on 8 cores), against that CI's sign-off run of 2cdb680, in which pfdcp read 3 of its tuning
points from the model job and settle 14 from the lock job:

| bench (tt) | CPU-s, 2cdb680's CI (points shared) | CPU-s, 5cb18c3 (each bench its own) | printed figures |
|---|---|---|---|
| pfdcp | 123.3 | 143.2 | all 39 the same to the last digit |
| model | not read | 363.3 | jitter 0.8741 ps, bw 1.638-1.941 MHz, pm 54.97-55.01 deg, lock 9.112 us |
| settle | not read | 412.9 | lock 0.84 us |

The CI's model and settle jobs at tt had not ended by 07:00 (their runs queued behind the lock
bench's), so those two were not compared with 2cdb680 to the last digit; their row figures read
the same as the CI rehearsal of 54e8027 to the README's digits (jitter 0.8741, loop bandwidth
1.638 / 1.941, phase margin 54.97, lock time 9.112, settle time 0.84).

The CPU-s of two runs beside each other under this load compare only roughly (the same work
read 13,140 and 14,701 CPU-s on this machine on one day: section The sign-off run's CPU on one
machine); the points a bench now runs itself are some 5 CPU-s each (osc, a tuning point).

## Floors: which bench imports which

The benches' Python modules stand in floors, and a module imports only from its own floor or
below, with no import circle (benches/tests/test_floors.py: every module of benches/ and model/
has its floor there, imports cleanly, and the imports found anywhere in it, functions included,
go down or level and close no circle):

1. libraries: sqc_env, qvco_lib, pfdcp_lib (the pump's currents and window, the filter's fit),
   the model's arithmetic (model/sqc_*.py);
2. block benches: osc (with the oscillator's curve, osc_curve, and the logic's band search,
   band_search, and tuning), pfdcp, divider, quad, ron, iq, p1_sense, trim_coarse, the designer
   benches, rtl, flow, the C bring-up;
3. the loop's library, loop_lib (the whole top's runs; it names the block benches' filter_rc,
   osc_curve and band_search for the loop benches);
4. loop benches: model, lock, settle, p2_dummy;
5. tools over the benches and their runs: crossings, results_table, cpu_table, the plots.

A block bench never imports a loop bench: the pfdcp bench takes the filter's fit from pfdcp_lib
and the oscillator's band and gain from osc, as the model, lock and settle benches do (one
function each: pfdcp_lib.filter_rc, osc.band_search, osc.tuning).

## CPU by bench: benches/cpu_table.py

Every bench of signoff/sanquadclock.toml prints `cpu_s`: the CPU seconds of its own process and of
every process it ran (ngspice, the flow's tools, Icarus), user and system (sqc_env.cpu_s; osc,
quad, ron and p1 sum the same parts; the flow's is the sum over its steps' logs). `python3
benches/cpu_table.py [RUN]` reads a sign-off run's folder (default build/signoff/sanquadclock) and
prints Markdown: CPU-seconds by bench and corner (a corner's mismatch samples summed, with their
count), the planted faults' reruns as rows of their own, the total, each bench's share, and each
row's wall start and end in seconds from the run's start. The times are the files' own: the run
starts when signoff writes the marker .signoff in its folder, a job (spec/BENCH/CORNER, or
CORNER_sample_N) starts when its command.log.cmd is written and ends with the last write of its
command.log; where those cannot be read the wall is left out and a line says so. A job folder
without a cpu_s line is an error (exit 1, no table). `--name` sets how the text names the run.

The table of this issue's CI run (the issue "The step agreement met at every corner, and the whole
sign-off run within 45 minutes"), as `python3 benches/cpu_table.py` printed it from that run's folder.
Before it (the CI rehearsal of 4f0c7e9) the same run took 10,866 CPU-s: iq 3,147 (one reference
cycle a trim step at tt and ff, one run a sample), lock 1,992 (no drift run), osc 1,868 (benches/cpu_table.py on that run's folder); its
last job ended 1,835 s in.

<!-- generated by benches/cpu_table.py from the sign-off run inside .ci/run on a clean clone of 5793859 (2026-12-22, CI wall time 1880 s on 8 cores) -->
CPU-seconds of the sign-off run inside .ci/run on a clean clone of 5793859 (2026-12-22, CI wall time 1880 s on 8 cores), by bench and corner (generated by benches/cpu_table.py from its run folder: each job's cpu_s, its own process and its ngspice runs'). Start and end: seconds from the run's start.

| bench | corner | jobs | CPU-s | share | start (s) | end (s) |
|---|---|---|---|---|---|---|
| iq | tt | 10 | 1194 | 10.0 % | 2 | 314 |
| ron | tt | 1 | 8 | 0.1 % | 2 | 8 |
| ron | ff | 1 | 6 | 0.0 % | 2 | 7 |
| osc | ff | 1 | 613 | 5.1 % | 2 | 552 |
| osc | ss | 1 | 548 | 4.6 % | 2 | 443 |
| osc | tt | 1 | 575 | 4.8 % | 2 | 487 |
| ron | ss | 1 | 5 | 0.0 % | 2 | 7 |
| iq | ss | 10 | 1240 | 10.4 % | 180 | 568 |
| iq | ff | 10 | 1259 | 10.6 % | 456 | 713 |
| model | tt | 1 | 212 | 1.8 % | 623 | 886 |
| model | ss | 1 | 211 | 1.8 % | 636 | 904 |
| model | ff | 1 | 235 | 2.0 % | 666 | 981 |
| lock | tt | 1 | 939 | 7.9 % | 667 | 1218 |
| lock | ss | 1 | 962 | 8.1 % | 675 | 1265 |
| lock | ff | 1 | 966 | 8.1 % | 678 | 1286 |
| pfdcp | tt | 1 | 73 | 0.6 % | 712 | 831 |
| pfdcp | ss | 1 | 69 | 0.6 % | 713 | 819 |
| pfdcp | ff | 1 | 74 | 0.6 % | 819 | 998 |
| rtl | tt | 1 | 30 | 0.3 % | 831 | 863 |
| flow | tt | 1 | 259 | 2.2 % | 863 | 1067 |
| settle | tt | 1 | 254 | 2.1 % | 886 | 1341 |
| settle | ss | 1 | 244 | 2.1 % | 904 | 1355 |
| settle | ff | 1 | 277 | 2.3 % | 981 | 1431 |
| p1 | tt | 1 | 145 | 1.2 % | 998 | 1277 |
| p1 | ss | 1 | 130 | 1.1 % | 1067 | 1310 |
| p1 | ff | 1 | 164 | 1.4 % | 1218 | 1395 |
| quad | tt | 1 | 172 | 1.4 % | 1265 | 1386 |
| quad | ss | 1 | 155 | 1.3 % | 1277 | 1368 |
| quad | ff | 1 | 193 | 1.6 % | 1286 | 1422 |
| fault lpf_c1_one_unit: model | ss | 1 | 211 | 1.8 % | 1435 | 1629 |
| fault lpf_c1_one_unit: model | tt | 1 | 214 | 1.8 % | 1435 | 1632 |
| fault lpf_c1_one_unit: model | ff | 1 | 236 | 2.0 % | 1630 | 1848 |
| fault tail_bank_msb_double: ron | tt | 1 | 8 | 0.1 % | 1438 | 1441 |
| fault tail_bank_msb_double: ron | ss | 1 | 5 | 0.0 % | 1438 | 1441 |
| fault tail_bank_msb_double: ron | ff | 1 | 6 | 0.0 % | 1441 | 1443 |
| fault trim_midpoint_one_phase: rtl | tt | 1 | 29 | 0.2 % | 1433 | 1462 |
| total | | 63 | 11923 | 100 % | | |

| bench | jobs | CPU-s | share |
|---|---|---|---|
| iq | 30 | 3693 | 31.0 % |
| lock | 3 | 2867 | 24.0 % |
| osc | 3 | 1735 | 14.6 % |
| settle | 3 | 775 | 6.5 % |
| model | 3 | 658 | 5.5 % |
| quad | 3 | 520 | 4.4 % |
| p1 | 3 | 439 | 3.7 % |
| flow | 1 | 259 | 2.2 % |
| pfdcp | 3 | 217 | 1.8 % |
| rtl | 1 | 30 | 0.3 % |
| ron | 3 | 19 | 0.2 % |
| faults' reruns | 7 | 709 | 5.9 % |
| total | 63 | 11923 | 100 % |

- the last job ended 1848 s after the run's start; 6.5 CPU-s a second of wall on average over that span
- signoff's own time for spec: 1431 s (report.json)
- signoff's own time for faults: 418 s (report.json)

## osc

Holds sqc_qvco with its tank loads (25 fF a node: the buffer's and the sense flip-flop's inputs)
and the bias cell sqc_bias (vbn as the chip has it), deck benches/osc.sp; driver benches/osc.py.
Every run is a transient, trap, 5 ps step (50 a 4 GHz cycle), started by a kick of each tank's
coil current (Q a quarter period after I), frequency from the rising zero crossings of ip-in over
12 cycles after 3 ns in the band table and the drift runs (osc.T_TABLE, NCYC_TABLE), over 24
cycles after 6 ns in the pushing runs, the band-8 detail and the loop benches' curves
(osc.T_START, NCYC).

- Control window: the pump's 2 %-match window (pfdcp_lib.cp_window) at each current code 0..7 the
  loop may use, intersected (design review L7); window_c<k>_lo_v/hi_v and window_narrowest_code.
- Range and overlap (rows range_low, range_high, band_overlap): each band (tail code from the
  fixed map, trim 32) at six vc points (the window's ends, 0.1 V inside them, and 0.05 V either
  side of its middle); fmin_ghz, fmax_ghz, overlap_mhz (smallest overlap of adjacent bands), and
  per band f_b<k>_lo/hi_ghz, kvco_b<k>_lo/mid/hi_mhz_v, fine_b<k>_mhz, step_b<k>_mhz;
  fine_over_step_min (smallest fine range over the larger neighbouring step).
- Device stress (row device_stress, stress_v): bands 0 and 15 (largest and smallest swing) at the
  window's two ends, read in those bands' own band-table runs (the points at the window's ends
  take an operating point first, as a stress run did, and run on to 12 ns); over 10-12 ns,
  every kit device inside sqc_qvco (MOS, MIM,
  res_high_po, found by flattening the cells the bench holds) and every pair of its terminals:
  the largest |v_a - v_b|. stress_b<k>_<lo|hi>_v per run; the worst device and pair on stderr.
  stress_v takes the kit's 1.8 V devices only; a device with a rating of its own (qvco_lib.RATED:
  the native nfet_03v3_nvt varactors, 3.3 V) goes into stress_hv_v (its worst voltage) and
  stress_hv_margin_v (the smallest margin to its own rating).
- Core source (row core_source_saturated, cs_margin_v): in the same runs, the smallest drain
  voltage of the core current source over the 2 ns, less its saturation voltage at the operating
  point (cs_vdsat_v).
- Detail at band 8, mid-window (read in the I/Q phase run at trim 32, ph_mid): f_o, the p tail's
  frequency (2 f_o), the tank's common mode and differential peak swing, the qvco's own supply
  power p_qvco_mw (row core_power); bare resonances of the main and both tail tanks from an AC run
  at the operating point with the coils opened at RF (cm_diff_ff, ctn_diff_ff, ctp_diff_ff,
  fbare_*_ghz).
- Pushing (row supply_spur): bands 0, 8 and 15 at mid-window, the whole supply (qvco, bias cell,
  code levels) at VDD -+ 20 mV; pushing_b<k>_mhz_v and the largest, pushing_mhz_v. The spur is
  narrow-band FM from a stated 10 mV of ripple at 125 MHz on vdd (the datasheet states the
  assumption): beta = |df/dVDD| 10 mV / 125 MHz, supply_spur_dbc = 20 log10(beta/2).
- Drift after calibration (row drift_after_calibration, at ss): df/dT at the band the search picks
  in this run's own band table (mid-window frequency nearest 4.0 GHz; drift_band), mid-window, from
  runs at the corner's temperature -+ 40 C kept inside the specification's -40..125 C (at ss 85
  and 125 C, at ff -40 and 0 C): drift_mhz_per_c. The band search (vc forced to mid-window) picks
  the band whose mid-window frequency is nearest 4.0 GHz and leaves up to half that band's larger
  neighbouring step plus one count (4 GHz / 256) between the two; 40 C of drift adds
  40 |df/dT|. For every band the search can pick for 4.0 GHz (its mid-window frequency within
  that residue of 4.0 GHz), drift_margin_b<k>_mhz is the smaller fine range on either side of
  the mid-window frequency less that need (drift_need_mhz, the largest); drift_margin_mhz is the
  smallest (>= 0: the vc needed to hold 4.0 GHz stays inside the window).
- The trim's second cut (rows trim_reach and trim_monotonic; deck benches/osc_trim.sp, by
  osc.trim_c): each tank's large-signal differential capacitance at every code the rows read,
  with the tanks driven. The oscillator's netlist (sqc_qvco at band 8, its tail code, the
  corner's amplitude code, vc at mid-window) with its coils opened at RF (qvco_lib.open_coils,
  as the bare run), each tank driven by ideal sinusoids at the oscillator's own differential
  peak, common mode and frequency (swing_diff_pk_v, tank_cm_v and fo_ghz of the band-8 detail,
  read in the phase run at the untrimmed code {8, 32}): core I from its zero crossing at t = 0,
  core Q a quarter period later, each ramped in over its first period. The pairs are held off
  at their tail nodes: each n tail at the lower of its two tank nodes and each p tail at the
  upper (behavioural sources on the parent's nets cm1-cm4), so the device that is on has no
  drain-source voltage and the other has its gate under threshold: no channel current. A tank
  source's current is then what the tank's banks, varactors, trim, loads and wiring draw at that
  swing, and the fundamental in quadrature with the tank's voltage over its second period gives
  C = b1 / (omega A) (trapezoid over the run's own time points, 48 a period, written whole by
  `wrdata`: ngspice's `meas` keeps 7 digits, 2e-4 fF, against a fine step of 0.066 fF). Every
  code from its own operating point (`alter` of the code sources, then `tran`); the coarse bank's
  plates and the fine bank's trim nodes sit on 200 kOhm, so their DC at a new code is the
  operating point's and never a settling tail. vbn from the stand-in (sqc_env.unit_bias, the
  bias cell's current at the corner): with the bias cell itself each operating point took 1,660
  Newton iterations (gmin stepping), with the stand-in 69, and every capacitance within 0.002 fF.
  81 codes: the fine code 0..63 at the coarse code 8, the coarse code 0..15 at the fine code 32,
  and the ends {0, 0} and {15, 63}, in two decks side by side; the second reads the untrimmed
  code again and the two readings must agree within 1 % of a fine step (trim_repeat_ff, 1e-7 fF
  at tt), or the bench stops. From D = C_I - C_Q and S = C_I + C_Q over the code:
  - trim_reach_pct (row trim_reach): the smaller of D(8, 32) - D(0, 0) and D(15, 63) - D(8, 32),
    in % of C_m (cm_diff_ff, the bare run's, the C that iq_deg_per_pct's 1 % is of);
    trim_reach_lo_pct and trim_reach_hi_pct each end, trim_reach_deg the smaller times
    iq_deg_per_pct.
  - trim_monotonic (row trim_monotonic): every step of D over the coarse code at fine 32 and over
    the fine code at coarse 8, over its segment's nominal step (the segment's span over its 15 or
    63 steps); the largest. A step of the wrong sign (I's C down as the code rises) or of none
    counts 3 plus its size over the nominal, past the row's limit of 2 whatever its size, and a
    segment whose span runs the wrong way makes every step of it wrong (osc.trim_step_q);
    trim_wrong_sign_steps counts them, trim_step_ratio_min is the smallest step over its
    nominal (no row).
  - No row: trim_fine_step_pct, trim_fine_span_pct, trim_coarse_step_pct (the segments' nominal
    steps and the fine span in % of C_m); trim_h_fine_codes, half a coarse step in fine codes
    (the search's H); trim_sum_dev_ff, the largest departure of S from S(8, 32) over the 81 codes,
    and trim_sum_dev_band_steps, the same as a frequency (both tanks' C up by half of it:
    f_o dS / (4 C_m)) over the smaller band step beside band 8 (step_b07_mhz, step_b08_mhz);
    trim_d_untrimmed_ff, trim_ci_untrimmed_ff; the drive (trim_drive_cm_v, trim_drive_ad_v). The
    81 codes' C_I, C_Q, D and S are written to trim_c.txt in the run folder.
  Why this method: the rows ask for capacitance over 81 codes at the oscillator's own swing,
  and a phase run a code (trim_step_flip's, 24.5 ns from a kick) would cost some 8 CPU-s a code
  and read the coupling with the capacitance; the driven tanks read the capacitance alone, in
  about 35 CPU-s a corner for both decks (tt, on a shared machine: 26.8 and 8.4 s by ngspice's
  own count before the decks were balanced). What it leaves out: the 200 kOhm nodes are read
  as they stand a period after the start from their DC, not after their 20-30 ns of settling
  under the swing (the charge the swing moves onto a node through its nonlinear C shifts its mean
  until the resistor takes it back). Checked at tt on the merge of the first coarse sizing
  (8333602, osc.trim_c by hand with the bench's tt drive, codes {0, 0}, {7, 32}, {8, 32}, {8, 33}
  and {15, 63} read over the 400th period, 104 ns in, against the second): both reaches moved by
  0.13-0.14 %, the coarse step 7 -> 8 by 0.03 %, the fine step 32 -> 33 by 0.5 %, D at the
  untrimmed code by 0.003 fF and S by 0.32 fF at every code alike; 239 s of wall for the five
  long runs against 4.5 s.
  Figures on the coarse segment as drawn (the merge 9b0d4b6 of h-trim's 4bea602, `make layout`,
  the core and the coarse segment extracted; `SQC_CORNER=ss python3 benches/osc.py` at 4cd5df8,
  the whole bench; at ff and tt `--bands 7,8,9`, the bands the trim's figures read, at 1110bae,
  so that range_low, range_high and band_overlap were read at ss alone: 3.353 / 4.140 GHz and
  57.8 MHz there):

  | corner | trim_reach_pct (lo / hi) | trim_monotonic | fine step, span (% of C_m) | coarse step (% of C_m) | H (fine codes) | sum (band steps) | trim_step_flip (deg) | iq_deg_per_pct |
  |---|---|---|---|---|---|---|---|---|
  | tt | 2.794 (3.118 / 2.794) | 1.033 | 0.0171, 1.080 | 0.322 | 9.39 | 0.0169 | 0.149 | 8.41 |
  | ss | 2.938 (3.432 / 2.938) | 1.357 | 0.0171, 1.075 | 0.353 | 10.34 | 0.0125 | 0.247 | 15.37 |
  | ff | 2.400 (2.657 / 2.400) | 1.038 | 0.0166, 1.043 | 0.268 | 8.08 | 0.0199 | 0.105 | 5.84 |

  The two trim decks took 18,472 and 18,508 Newton iterations over 4,879 time points each at ss
  (43.9 and 26.3 CPU-s by ngspice's count, the same work under a machine load of 16 on 8 cores).
  On the first sizing (f6c49a0, tt, the whole bench) the coarse bit 0 stepped 0.22 nominal steps
  and the carry into bit 3 3.57: trim_monotonic 3.57, failed as it should.
- By hand only (`osc.py --review`, in `make review`; design figures with no row): rotation sense
  from the kicks (sense_b<k>_<lag|lead>_deg at 14-20 ns, bands 0, 8, 15), and the trim at
  codes 0, 32, 63 (band 8, mean of four 8-cycle windows at 12-24 ns): trim_step_deg,
  trim_range_lo/hi_deg.
- cpu_s: the bench's own and its ngspice runs' CPU time.

**Solver, time points and CPU.** osc.sp runs KLU (`.options klu`) and takes its operating point
straight by gmin stepping (`.options noopiter`: KLU's plain Newton first try overflowed a poly
resistor at ss, design note: KLU's first try). A tuning point ends a quarter period after the
last crossing its window reads (osc.t_stop: the window's cycles and 1.25 periods after it opens;
the cycles and 2 before 46a7244), taken to the whole ps below and 0.7 ps on (osc.off_grid): at
3.3 GHz for the first point of a run, at the point before's frequency
for a later point at a higher vc; pushing, drift and the four phase runs wait for their band's
row of the band table and end as long after their last window at its frequency at the window's
low end. A run keeps only the vectors its
driver reads, from 0.1 ns before its first window. The band-8 detail (f_o, 2 f_o, tank common
mode and swing, qvco power) is read in the phase run at trim 32 (ph_mid): the same deck, band,
vc, trim and kick, 24.5 ns of which the detail's run was the first 14.2. osc.osc_curve reads a
point this process has run already (same corner, supply, amplitude code, band, tail code and vc
as the deck writes it) instead of running it again: the band search of model, pfdcp, lock and
settle and their tuning curves share the mid-window point.

Where the CPU went at tt before (the baseline's decks, fcc945c, one by one by hand with ngspice's
`rusage`, beside the baseline's sign-off run; 680 CPU-s in all):

| runs | count | simulated | CPU-s each | CPU-s | share |
|---|---|---|---|---|---|
| band table (osc_freqs) | 16 decks x 6 points | 14.2 ns a point | 29.4 a deck | 470 | 69 % |
| detector reads (pk_read) | 2 | 80 ns | 37.6 | 75 | 11 % |
| I/Q phase (phase) | 4 | 24.5 ns | 8.2-8.7 | 34 | 5 % |
| pushing | 6 | 14.2 ns | 5.1 | 30 | 4 % |
| stress | 4 | 12 ns (kept 10-12) | 5.5 | 22 | 3 % |
| drift | 1 deck x 2 | 14.2 ns | 10.4 a deck | 10 | 1.5 % |
| detail | 1 | 14.2 ns | 5.6 | 6 | 1 % |
| bare tanks (AC) | 1 | - | 2.5 | 2.5 | 0.4 % |
| pump window (8 codes) and the driver | | | | ~30 | 4 % |

A tuning point took 4.9 CPU-s: reading the deck 0.5 s a deck (32,108 lines: 0.25 s loading,
0.23 s subcircuit and parameter expansion); the operating point 0.5 s (1,670 Newton iterations:
plain Newton fails, then dynamic gmin stepping fails, then true gmin stepping converges); the
transient 3.9 s (2,858 time points, 3.6 Newton iterations each; device evaluation 68 %, LU
factor 16 %, solve 5 %, truncation error 4 %). The first nanoseconds are the kick (I's coil
current released at 0-2 ps, Q's at 62.5-64.5 ps) and 6 ns of start-up before the window, 42 %
of a point: a step length, kept. The solver touches only the factor and solve time, and KLU took
1-11 % off a run (band 8 at ss 24.2/24.5 -> 23.0/24.4 CPU-s, the detector read 29.7 -> 26.5);
noopiter takes some 100 iterations off an operating point. Source stepping took it to 425
iterations, but failed a stress run's first time point at tt and is not used (design note: the
operating point by source stepping).

Tolerance (benches/values_table.py TOLERANCE; a change of solver, end or operating-point path
must not move a figure past it): frequencies 0.1 % (4 MHz: a quarter of a count of the band
search, 15.6 MHz, and an eighth of the smallest band step, 31 MHz at ss); the band overlap and the drift
margin 2 MHz (an eighth of a count); stress, its rated margin and the core source's margin 5 mV
(a tenth of the 50 mV between the plan's 1.90 V and the rating); qvco power 0.5 %; the supply
spur 0.5 dB; the I/Q error per 1 % of tank C 2 % and the trim step near the flip 5 % (phases
from 8-cycle windows, read to hundredths of a degree, the trim step a difference of two);
fo_over_fbare 1e-3; amp_is_largest exactly (a decision); the trim's reach 0.01 % of C_m (about
half a fine step, 0.018 %) and trim_monotonic 0.05 of a nominal step (capacitances from a
driven, noiseless run on the run's own time points). KLU alone read every tuning point,
detector read and phase the same as Sparse to every printed digit (band 8 at tt and ss, by
hand; the whole bench at tt, 2234d9f), the bare tanks' AC capacitances within 2e-5 of their
value; the ends and the saved vectors changed no digit (the same time steps: 2,858 time points
up to the old end either way).

CPU-s of the bench by corner (cpu_s). Before: the baseline's sign-off run of fcc945c, and the
same bench again, `signoff sim signoff/sanquadclock.toml osc --corner c` on a clean export of
34b3922 (the baseline's benches and circuits), run beside the after runs on the same shared
machine. After: the same command at the commit named. Two runs of one commit on this machine
differ by up to 10 % (p1 ff at the same code: 163.4 and 180.5), so each change is the pair
run side by side.

| corner | baseline run (fcc945c) | before, beside (34b3922) | after | change against before, beside |
|---|---|---|---|---|
| ss | 646.8 | 638.2 | 512.0 (4c30bf4) | -19.8 % |
| tt | 679.6 | 673.0 | 507.2 (f6fb3cc); 569.4 (919bca8); 557.5 (2234d9f) | -15.4 to -24.6 % |
| ff | 676.1 | 739.1 | 574.7 (4c30bf4) | -22.2 % |
| sum | 2,002.5 | 2,050.3 | 1,593.9 to 1,656.1 | -19.2 to -22.3 % |

At 4c30bf4, 919bca8 and f6fb3cc (the same decks and runs) every row's figure of osc, quad, ron and
p1 at ss, tt and ff against the baseline's sign-off run: 58 figures, all within their bench's
tolerance; 56 read the same to every printed digit, quadrature_from_inphase at tt moved by
-0.012 deg (tolerance 0.5) and startup_gain at tt by -8e-5 (0.5 %)
(`python3 benches/values_table.py` on the baseline's values.csv and the after runs' own). Every
other printed figure of the osc bench read the same at every corner, but the bare tanks' AC
capacitances at tt (ctn_diff_ff 169.748 -> 169.745 fF, ctp_diff_ff 214.735 -> 214.733 fF) and
the detector's margin at ss (amp_pk_margin_mv 1.52771 -> 1.52773).

osc.sp is also the deck of quad, of ron's C_tail and start-up gain decks, and of the band search
and tuning curves of model, pfdcp, lock and settle (osc.band_search, osc.tuning, loop_lib): its
solver and operating-point options can move their figures as they move this bench's: here not
a printed digit of a transient figure, the AC capacitances by 2e-5 (model: K_VCO and through it bw_mhz, pm_deg, jitter_ps, lock_us; pfdcp: spur_dbc
through the largest local K_VCO; lock and settle: the band and vc the search and the curve give,
and through them step_err_pct, f_err_ppm, pfd_err_ps, lock_us), and in quad by hundredths of a
degree (a start from seeded noise). The model and pfdcp benches at ss (`signoff sim
signoff/sanquadclock.toml model --corner ss`, pfdcp likewise, at 3efaebf and f6fb3cc) read every
printed figure the same as the baseline's sign-off run; model took 239.9 -> 228.1 CPU-s beside
a run of the baseline's export (34b3922), its tuning curve one point shorter (osc.osc_curve);
lock and settle were not run.

**Start-up, window and run ends (round 3 of the issue: the sign-off run in three quarters of its
CPU).** Where the work went at ss in e848496's decks (a clean export of e848496 with `rusage all`
added after each circuit, `signoff sim signoff/sanquadclock.toml osc --corner ss`, by hand;
load-free: Newton iterations times circuit equations, and time points): the band table 75 %
(1,003 of 1,334 M iteration-equations; a point 2,640 time points at 3.5 iterations each, and
its operating point 1,570 of its 10,840 iterations), the detector reads 10 %, the stress
runs 3 %, the four phase runs 5 %, pushing 5 %, drift 1.5 %. Of a band point, the kick and 6 ns
of start-up were 47 % of the transient, the 24-cycle window 47 %, its end 6 %. Changes, each a
commit of h-osc:

- The band table and the drift runs read 12 cycles from 3 ns after the kick (osc.T_TABLE,
  osc.NCYC_TABLE; 46ec376, 2ebb4f8), pushing and the band-8 detail 24 from 6 ns as before
  (osc.T_START, NCYC), and so do the loop benches' curves (osc_freqs' defaults). By 3 ns the
  kick's swing transient has decayed: at tt, band 8, window's low end, the tank's peak falls
  from 1.58 V to 1.489 V at 3 ns and 1.469 V at 12 ns (a time constant near 1.5 ns), and Q's
  phase in a 24-cycle window reads 89.68 deg from 3 ns against 89.84 from 6 ns. After it the
  frequency still drifts up or down by 0.05-0.25 MHz a ns for some 100 ns (the varactor gates
  through their 200 kOhm bias resistors): a window from 3 ns reads 0.1-0.9 MHz, one of 12 cycles
  0.2-1.5 MHz, from the 24 cycles from 6 ns (bands 0 and 15 at both window ends at ss and ff, and
  band 8 at tt, by hand on e848496's decks), some 0.04 % and in every point of a band alike. A
  noiseless run's frequency over whole cycles needs no longer window.
- Pushing stays at 6 ns: read from 3 ns it moved the supply spur at ss by 1.5 dB (design note:
  pushing read 3 ns after the kick).
- The stress reads of bands 0 and 15 are taken in those bands' own band-table runs (1f0a45c): the
  points at the window's ends take the stress run's operating point (`op`, the core source's
  vdsat), run on to 12 ns and keep every stress node, and the figures are read over 10-12 ns as
  before (osc._freqs_run, stress_at); osc.stress() stays for the crossings bench and
  `--amp-search`. Every stress figure read the same to every printed digit; the four 12 ns runs
  of their own are gone.
- A run ends a quarter period after the last crossing its windows read (osc.t_stop, SPARE;
  46a7244), not a period and more, and every end a band deck writes is taken to the whole ps
  below it plus 0.7 ps (osc.off_grid; b6e16c9): an end on the run's own time grid stopped a
  run (design note: a run's end on its own time grid).
- Each circuit's ngspice profile (`rusage all`) is in its run's log (osc.profiled; also quad
  and p1).

Tried and dropped: a staircase of vc points in one run (design note: a staircase of vc points
in one run), the operating point's stepping (`gminfactor` 2-100 left dynamic gmin stepping
failing and moved the count by -14 to +19 %; a second point's `tran` without `reset` read
+0.75 MHz, its operating point failing true gmin stepping too), a window from 2 ns (the kick's
transient still in it: Q's phase 0.4 deg off, points up to 1.5 MHz off).

Every row at ss, tt and ff against e848496's sign-off run (`python3 benches/values_table.py`
on its values.csv and the after runs' own; `signoff sim signoff/sanquadclock.toml osc
--corner c --out build/signoff/osc_c` at b6e16c9): 40 figures, all within their tolerance.
The largest moves: range_low at ff -1.21 MHz (0.03 %), band_overlap at tt -0.42 MHz (2 MHz),
drift_after_calibration at ss +0.24 MHz (2 MHz); every stress, power, phase and spur figure
read the same to every printed digit (core_source_saturated by 2e-6 V at ff). Of the figures
with no row, the drift margin at ff moved -2.01 MHz: band 8 sits on the band search's reach
there and now counts (design note: the drift margin at ff turns on band 8's distance from the
band search's reach); pushing, the detector and the detail read the same to every digit.

| corner | e848496 sign-off run | e848496 beside (export) | after (b6e16c9) | M iteration-equations before -> after | time points before -> after |
|---|---|---|---|---|---|
| ss | 627.2 | 509.9 | 368.2 | 1,334.3 -> 870.3 (-35 %) | 334,756 -> 201,653 |
| tt | 669.5 | 582.1 | 393.0 | 1,369.6 -> 897.1 (-35 %) | 330,869 -> 199,595 |
| ff | 709.1 | not run | 429.0 | not counted -> 921.6 | - -> 197,557 |
| sum | 2,005.8 | | 1,190.2 (-41 % against the sign-off run) | | |

The CPU-s before come from e848496's sign-off run (all eight cores busy) and from its export run
by hand beside the after runs (one to three other benches running); the load-free counts are
the measure that does not move with the machine's load.

## quad

Quadrature as the only stable mode (row quadrature_from_inphase, near_quad_err_deg); deck
benches/osc.sp with the kick off, driver benches/quad.py. The start is balanced: the operating
point, then one seeded sequence of current steps (seed 6, 20 uA rms every 25 ps for 3 ns, some
20 mV on a tank against ~0.7 V in steady state) into both main tanks alike, so that I and Q
start in phase, plus an independent sequence of a tenth of that size on each tank. After 60 ns,
Q's phase behind I from three 8-cycle windows starting at 54, 55 and 56 ns (moving_b<k>_deg is
the change over them); err_b<k>_deg is the distance from 90 or 270 deg, at bands 0, 8, 12 and 15,
mid-window, tail code from the map, trim 32 (whose one-unit I/Q difference is in the figure).

Tail window (by hand only: `quad.py --window`, in `make review`; a design figure with no row, two
thirds of the bench's CPU): both tail coils' inductance times s (qvco_lib.scale_tail_coils; same Q), a detuning
of the tail tanks by 1/sqrt(s). Band 0 (highest 2 f_o) sets the low edge and band 15 the high
edge: s = 0.5 (resp. 2.0) first, then three geometric halvings of the interval from 1;
tail_window_lo_s/hi_s are the last s that still holds quadrature within 5 deg (tail_window_*_open:
the search range's end still holds), tail_window_centre_s their geometric mean: the design sits in
the window's middle when it is near 1.

One point by hand (`quad.py --point BAND Xltn=1.2,Xltp=0.9,Xchn=0.7 [VC_LO VC_HI]`): one balanced
start at one band with each named coil's inductance times its own s (the n and p tail coils and
the two centre taps apart, quad.scale_coils; same Q); prints err_deg, ph_deg, moving_deg, f_ghz.

**Solver and CPU.** The deck is osc.sp: KLU and its operating point straight by gmin stepping
(section osc). A run keeps only v(ip), v(in), v(qp), v(qn), from 53.9 ns (0.1 ns before its
first window). Tolerance (benches/values_table.py TOLERANCE): the rows' degrees within 0.5 deg:
a start from seeded noise settles into quadrature along a path that a solver's rounding can
shift, and the rows' limit is 5 deg. KLU moved err_b<k>_deg by up to 0.016 deg at tt and not a
printed digit at ss. CPU-s, before (the baseline's sign-off run of fcc945c; `signoff sim
signoff/sanquadclock.toml quad --corner c` on a clean export of 34b3922 beside the after run) ->
after (the same command at the commit named): ss 179.6; 180.9 -> 166.1 (4c30bf4); tt 191.9;
206.7 and 224.1 -> 209.6 (2234d9f) and 200.6 (919bca8); ff 226.8; 232.1 -> 181.0 (4c30bf4):
-8 %, -5 % (the two pairs' means) and -22 %.

Round 3 of the issue: quad's runs unchanged but for their profile (`rusage all` in each log) and
the tail points' folders (tail_lo_b00, tail_hi_b15; both were named tail_hi_*, 44e266a). At ss
(`signoff sim signoff/sanquadclock.toml quad --corner ss`, 0295a32; tt at b6e16c9) every figure
read as in e848496's sign-off run: ss 158.8 CPU-s (180.8 in the sign-off run), 336.1 M
iteration-equations, 96,313 time points (8 runs of 60 ns; the operating point 4 % of a run); tt
165.6 CPU-s (208.0), 346.6 M. A shorter run was measured and not taken: Q's phase
settles from the in-phase start with a time constant near 6 ns and reaches its final error from
below (ss, amp14_b15: err 0.10 deg at 40 ns, 0.58 at 50, 0.66 at 55, 0.71 at 60, by hand on
e848496's deck), so an earlier read understates the error: a weaker check, though within the
0.5 deg tolerance at 50 ns.

## ron

Tail drive (rows tail_drive, and tail_drive_drawn of signoff/sqc_qvco_core.toml; f_ghz):
[2 pi Ron(Vgs = VDD) C_tail]^-1 of the n and p pairs, the smaller of fn_ghz and fp_ghz.
Ron: deck benches/ron.sp, sqc_qvco_core alone with its nodes forced so that one device of core
I's n pair (then, the sources altered, of its p pair) conducts: gate at VDD or 0, source on its
rail, drain 50 mV from it; Ron = 50 mV / drain current (ron_n_ohm, ron_p_ohm), every finger of
that device together. C_tail: deck benches/osc.sp (kick off) with the coils opened at RF (1 H,
same series resistance), at the largest tail code of the map (tail_code); an AC current drives
one tail tank's nodes in anti-phase at 8 GHz, C_tail = 2 Im(Y_d)/w (ctail_n_ff, ctail_p_ff: bank,
pair junctions and overlaps, coil shunt C, wiring; on the extraction its wiring as drawn).
Start-up gain: the same deck with real coils, core I's differential admittance swept 2-7 GHz at
the operating point; at Im Y = 0, gain = g/(Re Y + g) with g the mean of the n and p pair
devices' gm, each the sum over the devices found in the simulated netlist by terminals and
model (drain ip, gate in, source cm1 or cm3: all fingers of XMn1 and XMp1, however extraction
names them), at bands 15 and 0 (startup_gain is the smaller). `--drive` runs Ron and C_tail only:
the drawn core's own configuration (signoff/sqc_qvco_core.toml) uses it.

**Solver and CPU.** The C_tail and gain decks are osc.sp (KLU, operating point straight by gmin
stepping: section osc); ron.sp and ron_drive.sp (operating points and AC only) keep Sparse.
Tolerance (benches/values_table.py TOLERANCE): f_ghz and startup_gain within 0.5 %, a tenth of
f_ghz's margin over its 8 GHz limit at ss (1.2 %). CPU-s, the same way as quad's: ss 5.7; 5.8 -> 7.9 (919bca8);
tt 8.1; 8.7 -> 7.9 (4c30bf4); ff 6.1; 6.7 -> 6.2 (4c30bf4): operating points and AC only, no
change past the machine's spread.

## p1

Rotation sense (row rotation_sense, ok); deck benches/p1.sp, driver benches/p1_sense.py. The
oscillator with its real loads: both buffers with 50 fF serialiser loads, the divider's first
stage on the I predriver and its dummy on the Q predriver, the sense flip-flop on the tanks, and
sqc_bias. At band 8 and vc at the control window's low end, middle and high end (the osc bench's
window: every pump code, intersected), it is started by a kick in each sense; a stand-in of the
sequencer latches qflip = not sense at 6 ns (held in a capacitor behind a switch, as the
register holds it), and the sense is read again at 18 ns (12 and 24 ns before e54fea7). Step
3.125 ps (80 a cycle). For each of
the six runs: sense_<vc>_<start> (1 from the start with Q lagging, 0 with Q leading),
reread_<vc>_<start> (1: the second read equals the first), order_<vc>_<start> (+1: I, Q, Ib, Qb
at the buffer outputs) and lag_deg_<vc>_<start> (Q's lag behind I from the fundamentals of I-Ib
and Q-Qb over the last 8 ns). ok = 1 only if every run reads right, re-reads the same, runs
I, Q, Ib, Qb and has |lag - 90 deg| <= 5 deg (design review L6); lag_err_max_deg is the worst.

**Solver and CPU.** p1.sp runs KLU (`.options klu`) with its operating point straight by gmin
stepping (`.options noopiter`, as osc.sp: design note: KLU's first try), and a run keeps only the
ten vectors the driver writes and reads. Tolerance (benches/values_table.py TOLERANCE): ok
exactly (a decision); the phases it judges read the same to every printed digit at ss, tt and
ff (at ff the tank's lag of one run, tank_lag_deg_lo_lag, by 1e-4 deg).
CPU-s, the same way as quad's: ss 171.2; 156.9 -> 136.1 (2234d9f); tt 185.8; 157.8 -> 145.2
(2234d9f); ff 185.6; 182.0 -> 180.5 (4c30bf4) and 163.4 (the same p1.sp and driver, the run
beside 3e784d1): -13 %, -8 %, -1 to -10 %.

**The read at 6 ns (round 3 of the issue).** The sense flip-flop holds its value from 0.33-0.40 ns
after the kick in every run at ss, tt and ff (e848496's sign-off run's waveforms), and the kick's
swing transient has decayed by 6 ns (section osc): qflip is latched at 6 ns and the run ends
12 ns later (p1_sense.T_READ, T_END; e54fea7), the re-read and the lag's 8 ns window keeping
their distance from the latch. Every run is a quarter shorter (5,781 time points against
7,697). Against e848496's sign-off run (`signoff sim signoff/sanquadclock.toml p1 --corner c`
at e54fea7 for ss, 46a7244 for tt and ff, the same p1.sp and driver): ok reads 1 at every
corner; the lags moved by at most 0.041 deg (tank_lag_deg_lo_lead at ss), lag_err_max_deg
1.9414 -> 1.9441 (ss), 1.2832 -> 1.2841 (tt), 0.9606 -> 0.9600 (ff). CPU-s: ss 150.7 (sign-off
run) and 132.5 (its export beside, 235.3 M iteration-equations, 46,185 time points) -> 99.1
(179.9 M, 34,683); tt 162.0 -> 120.0 (186.5 M); ff 192.8 -> 129.3 (188.8 M): -24 % in the
load-free count.

## iq

**Holds** (deck benches/iq.sp, driver benches/iq.py): sqc_qvco with its leaves at band 8 (tail
code from the fixed map), vc held at 0.85 V (the middle of the pump's window); both sqc_buf
(one cell: I's select tied to vss, Q's on qflip), 50 fF on each of I, Ib, Q, Qb (the
serialisers' clock input and its wire, an assumption the datasheet states) and the detector on
them; the divider's first stage (sqc_div2_cml) on the I predriver and an identical dummy on
Q's; sqc_qsense on the tanks; the bias stand-in (the corner's unit current into the unit
diode, measured in the same script by an operating point of sqc_bgr into sqc_bias:
sqc_env.unit_bias; with the bias cell's 1 pF hold capacitor); the detector's clock, 125 MHz with 30 ps edges.

**One sample, one search run and the final code's run.** The kit's device mismatch comes from
the header (under `signoff run`, $SIGNOFF_HEADER with the sample's seed; by hand `--seed N`
writes a header with the kit's mismatch and `.option seed=N`). The kit gives coils none, so the
driver draws one for each main coil: `numpy.random.default_rng(seed).normal(0, 0.003, 2)` (0.3 %
sigma on L, the plan), core I's first; the parent's two main coils get l = L (1 + LMM_I) and
L (1 + LMM_Q). Even seeds (and the nominal run) start with Q lagging I at the tanks, odd seeds
with Q leading, so half the samples switch qflip. The trim code is {c, f}: the coarse code c
(c3..c0 of sqc_qvco, sqc_trim_coarse: c units on core I's tank, 15 - c on Q's) and the fine code f
(t5..t0, the tapped bank in the drawn core); both add C to I's tank as they rise, and the
untrimmed and reset code is {8, 32}. A sample is two runs of the deck, each in a sub-folder of the
sample's folder with a copy of one netlist and one header written once, so each draws the same
mismatch: the search (run `search`: the whole search of rtl/sqc_trim.sv in one transient, below),
then the final code held from the start in a short run (`fin`). Where the final code is {8, 32},
or the search ends in TRIM_RANGE (the logic then leaves {8, 32}), the search run is that run: it
holds {8, 32} with chop 0 from t = 0 past the end of the final code's window, and no `fin` runs
(`fin_run` = 0). Inside a run the control block pauses the one transient (`stop when time > t`),
sets the logic's outputs with `alter` and resumes it; nothing is parsed again and there is no
`reset`. Both runs must read the same rotation sense.

**The search, as the logic takes it** (rtl/sqc_trim.sv; a reading is the logic's decision at a
code in a chop phase: D0 in chop 0, D1 in chop 1; v = D0 - D1 is the phase term's sign, or 0 in
the dead zone of the offset after the multiplier):
1. Coarse, once a sample, from both chop phases: v_ref, the design's reading below both flips
   (V_BELOW, nothing read at {0, 0}); four trials at fine code 32 + H (H = 0, the logic's
   parameter): for bit = 3..0
   the trial c = t + 2^bit - 1, and v = v_ref there adds 2^bit to t. The coarse code is k = t.
2. Fine, in chop 0 and then chop 1 at {k, f}: the decisions at f = 0 and f = 63 (equal:
   TRIM_RANGE, the flip past an end) and the flip, the highest f whose decision equals f = 0's.
3. The final code {k, (flip_c0 + flip_c1 + 1) >> 1}.

The stand-in takes the same decisions in another order, and skips a decision only where the
others already fix the logic's outcome; the driver replays each step on the readings the deck
logged (`coarse_replay`, `fine_outcome`, `walk_next` in benches/iq.py, unit-tested in
benches/tests/test_iq.py) and fails a sample whose deck took another path:
- *v_ref from the design.* The logic takes v_ref, the reading below both flips, from the
  design (rtl/sqc_trim.sv's V_BELOW: chop 0 decides 1 below its flip, v_bottom = +1) and reads
  nothing at the trim's bottom end {0, 0}, where the two cores slip at ss (design notes: the two
  cores slip at the trim's ends at ss; the coarse reference from the design); so does the
  stand-in. The trials run from {8, 32}, where the tanks have sat since the start (a jump of
  about one coarse step to the first trial). A deck log with a reading at {0, 0} is an error.
- *One chop phase a trial where it decides.* With v_ref = +1 or -1, a trial's first decision
  that differs from v_ref's in its phase makes v differ from v_ref whatever the other phase
  reads; the other phase is then not read. Each trial reads the chop phase in force first (no
  chop change with the code change); where both are read, the second comes NREAD cycles after
  the chop change with the code held.
- *Fine.* Chop 0's binary search from {k, 32} (its first trial at most about a coarse step from
  the last coarse trial's code); chop 1's walk from chop 0's threshold (below). Both find the flip as a
  code c read below with c + 1 read above, the logic's flip where the decisions turn once.
- *The fine ends after both flips*, at every corner (design review U7): first the end nearer a
  flip, reached from chop 1's flip, in chop 1 and then in chop 0 with the code held; then the
  other end, in chop 0 and then chop 1. A reading whose end lies across its phase's flip from
  the code the tanks left waits, beyond NWAIT or NREAD, whole reference cycles until the creep
  of that jump J is at most half the end's distance d from the flip: rho(t) J <= d / 2, with
  rho(t) = exp(-t / 6.4 ns) + 0.35 exp(-t / 30 ns) from the jump (the envelope of the creep
  fitted at tt, ss and ff), at most 12 cycles (`estep ... extra N left J`; design note: a fine
  end read across its phase's flip). A reading whose jump stays on one side of its flip is
  safe at once: the creep holds it further on the side it reads.
- A phase whose two ends read alike is TRIM_RANGE (`trim_range` = 1, row trim_in_range): the
  logic stops there with {8, 32} and the IP never reaches READY, so the bench prints no `err_deg`
  (rows iq_error and iq_error_stretch then have no value for the sample and fail), and its
  untrimmed figures as always. A phase whose ends contradict its flip (f = 0 read above and
  f = 63 below, or f = 63 read below in the search and above at the end) fails the sample.

**Timeline** (trap, at most 8 ps a step: 31 a 4 GHz cycle, below; the KLU solver). Every reading is the
decision of the clock edge that ends its wait, read 0.5 ns after it, with x = cp - cn averaged
over the nanosecond before that edge; the wait is NWAIT = 2 reference cycles after a code change
and NREAD = 1 after a chop change at a held code:

| time | what |
|---|---|
| 0 | kick start in the sample's sense (qvco_lib's start), chop 0, code {8, 32} (search) or the final code (fin) |
| 4 ns | sense read; qflip = not sense (outputs then run I, Q, Ib, Qb) |
| 12-20 ns | the untrimmed window ({8, 32} since t = 0, chop 0); in fin, the final code's window (15-20 ns) |
| 20.5 ns | coarse trial 0 at {7, 34}; each trial 16 ns, plus 8 ns where the second phase is read: 64-96 ns for the four (`cstep` lines) |
| then | fine, chop 0 at {k, 32}: six binary steps of 16 ns (`step` 0-5); chop 1: chop set, the code held, its first reading 8 ns later, the walk's steps of 16 ns (`step` 6, 7, ...; at most 6 + 5 after the first reading) |
| then | the four fine ends: 16 + 8 + 16 + 8 ns, and whole cycles more where a jump crossed a flip (`estep` lines) |
| then | v_ref at {0, 0} where no trial was kept: 16 + 8 ns (`rstep` lines); the run ends at its last decision |

**The coarse rule places the lower flip, not the null.** Below both flips v = v_bottom, in the
dead zone 0: a trial is kept while it lies below both flips, so k puts the lower of the two
flips within (32 + H - S, 32 + H] of the fine code at k (S the coarse step in fine codes; unit
test `test_coarse_code_puts_the_lower_flip_within_a_step_under_32_plus_h`), and the upper flip
lies the two flips' spread above it. With H = 0 and S at most 32 (the carry 7 -> 8 at ss; about
18 at tt) both fit the fine range while the spread is at most 63 - 32 = 31 codes (29 at H = 2,
where samples 2 and 3 below ended in TRIM_RANGE). H is the logic's (its design note: the coarse
trials' dead zone lifts the fine window, which set H = 2 from the first 10, then 0);
`test_h_is_the_logics` holds the bench's H to rtl/sqc_trim.sv's parameter.

**Chop phase 1: a walk from chop 0's threshold.** Chop turns the sign of the detector's phase
term and not the offset after the multiplier (sqc_iqdet's header), so the two phases' flips sit
far apart about the null (1.5-20 codes of offset; both flips at the trim's ends in some
samples), and a binary search from code 32 spends its first decisions where chop 0's readings
already tell. Each decision also reads the comparator's input, x = cp - cn (the detector's
internal nodes, saved), averaged over the nanosecond before its decision edge (clk low: the
comparator precharges and its input is quiet; `meas ... avg` in the control block). Chop 0's
binary search reads below at codes that rise and above at codes that fall, so its last reading
of each is at the flip code and the next: their mean is the comparator's threshold in x (at an
end of the trim, the one reading plus half a code of the slope), and the least-squares slope
of its six readings, s0, with its sign turned, is chop 1's. After the chop switch the code is
held and the first reading, a cycle later, puts the crossing at r = k + (vth - x) / (-s0); the
walk jumps to the code nearest r, then goes one code on in the direction each decision gives
until a code c reads below and c + 1 above. A reading is trusted again (a jump to its own
r, when that lies 4 codes or more ahead) only after two steps of at most 2 codes: after a jump
of tens of codes the tanks' phase creeps for tens of ns, and the reading after the jump, and
the one after that, still hold part of it (sample tt 1 in the sign-off run of 9728730: x read 0.1 mV 16 ns
after the jump from code 49 to 19, then -2.9 mV at code 18, against -5.6 mV at code 18 once
settled; design note: the iq bench's walk in chop phase 1). The guard: a step whose worse
outcome would leave more to bisect than the budget allows (the binary search's six decisions
and five more after the first reading) bisects the bracket instead, so the walk ends within
twelve decisions; the decisions alone close the bracket, so the readings move the path and never
the rule that ends it. The driver replays the walk (benches/iq.py, walk_next, the same rule,
unit-tested in benches/tests/test_iq.py) on the readings the deck printed and fails a sample
whose deck took another code or ended elsewhere. The first reading is a decision as well: one
cycle after the switch x is 92-96 % of the way, and what is left lies on the side x came
from, chop 0's reading at the adjacent code, which is the threshold to within half a code, so
that decision is the settled one.

**The wait a step: two reference cycles at every corner.** The logic waits 8 reference cycles
after a code or chop change and takes the majority of 8 decisions (rtl/sqc_trim.sv); the stand-
in compresses that to n = 2 cycles and one decision, the same at tt, ss and ff (`nwait`,
printed; `--nwait N` by hand). The reason is the tanks' phase after a code change: it rings (ss)
and then creeps, with a tail of about 5 % of the jump that is still there 15 ns later at every
corner. Measured on sample 6 with three cycles a step (`SQC_CORNER=c python3 benches/iq.py
--seed 6 --nwait 3`, c = tt, ss, ff, commit e1a8dd2; lag of the outputs in 1.5 ns windows,
against the lag 21-23.5 ns after the change), after the search's jumps of 0.8-2.8 deg: one cycle
(the decision edge 7.5 ns after the change) leaves 10-15 % of the jump to come at tt, 12-18 % at
ff and up to 29 % at ss (0.76 deg of a 2.62 deg jump, 3-4 trim codes at ss's 0.16-0.34 deg a
code); two cycles (15.5 ns) leave 2-7 % at every corner, at most 0.13 deg (about one trim code
at tt, one to two at ff, under one at ss). So ss, at one cycle, sets the rule. Before issue 14
the stand-in waited two cycles at ss and one at tt and ff (design review T5).

A decision read mid-rail (0.2-0.8 vdd, the comparator still regenerating on an input within its
resolution of the null) is taken at vdd/2, as the logic's two-flop synchroniser would resolve it
either way; `dec_midrail` counts them, and more than one in a chop phase fails the sample (a
detector that does not decide; design note: a decision read mid-rail).

**Measures** (model/sqc_measure): Q's lag behind I from the fundamentals of I - Ib and Q - Qb
over whole cycles; duty at the differential crossings of I - Ib and of Q - Qb.

**Prints:** `err_deg` = |lag - 90| at the final code over its last 5 ns (rows iq_error and
iq_error_stretch; not printed where the search ends in TRIM_RANGE), `err_signed_deg` = lag - 90
there, `drift_deg` (lag change between the window's halves: a settled window reads ~0); `lag_deg`
(the lag there, printed in every sample: at {8, 32} after TRIM_RANGE); `raw_err_deg` = |lag - 90|
in the untrimmed window (row iq_error_untrimmed), `raw_err_signed_deg`, `raw_drift_deg`;
`duty_pct` twice, the I pair's and the Q pair's duty in the untrimmed window (row duty judges
both; Ib's and Qb's are 100 minus these), also as `duty_i_pct`, `duty_q_pct`; the search's
`vref` (v_ref, the design's), the coarse trials' codes
(a comment line), `coarse_code` (k), `flip_c0`, `flip_c1`, `flip_spread` (|flip_c0 - flip_c1|,
codes: twice the offset after the multiplier in fine codes, design review U8) and
`flip_halfspread_deg` (half of it times `trim_step_local_deg`), `end_cP_fF_below` (each fine
end's decision: 1 below the flip), `end_extra_cycles`, `end_creep_left_codes`, `trim_range`
(1: TRIM_RANGE, row trim_in_range), `coarse_final` and `code` (the final code {k, f}, {8, 32}
after TRIM_RANGE), `code_full` (64 k + f), `trim_end` = 1 when a flip lies at fine code 0 or 63;
`trim_step_local_deg` (slope of the lag over the fine codes the search visited in both chop
phases within 8 of the flips' midpoint, 2.5 ns windows at each step's end; where fewer than two
distinct codes lie that near, over the codes within the distance of the second-nearest visited
code, which `trim_step_local_span` prints); `tank_lag_pre_deg` (tanks, 2-4 ns, before the sense
read) and `tank_lag_deg` (tanks, untrimmed window): their difference holds the start-up's
settling as well as any move at the qflip switch, so the switch itself is judged against a run
without one (below); `lmm_i_pct`, `lmm_q_pct`, `sense`, `start_lag`, `f_ghz`, `seed`, `nwait`,
`nread`; the walk's `walk_steps` (chop 1's decisions, its first reading included), `walk_bisect`
(those the guard bisected), `walk_first_code` (the code it jumped to first), `thr_mv` (the
threshold in x), `slope_c0_mv` (s0, per code), `x_c1_read_mv` (chop 1's first reading);
`dec_midrail`; `fin_run` (1: the final code had a run of its own; 0: the search run stood for
it); the sample's load-free work count, summed over its runs: `sim_ns` (simulated time),
`tran_points` (the transient's accepted time points, one a line of a run's wrdata file) and
`tran_iters` (its Newton iterations), from each run's `rusage all`; `cpu_s` (the sample's runs
and its unit-bias point), `wall_s` (the sample's wall time). The reach at ss (`trim_step_deg`,
`trim_range_pos_deg`, `trim_range_neg_deg`, from a visit of codes 0 and 63 in the final code's
run) went with the segmented search: the osc bench's rows judge the trim's reach and steps.

**Tolerance** (benches/values_table.py, TOLERANCE): `raw_err_deg` 0.05 deg and `duty_pct` 0.05
points, `err_deg` 0.2 deg, `trim_range` exactly. The untrimmed window and the duty lie in the stretch before the
search's first code change (12-20 ns at {8, 32}), which a change of the search leaves alone: they
must not move with the search (the one-run search read them the same to 1e-4 in all 30 samples,
below); 0.05 leaves room for a change of solver or time points only (a change of the cells, as
the coarse segment's fixed C on both tanks, moves them, and is no change of the bench). The final code may move by one where a chop-1 decision sits at the null and
depends on the path that reached it (a decision two cycles after a code change still holds part
of the jump before it, and the walk reaches a code from another side and distance than the
binary search does); a final code one away moves `err_deg` by at most the trim step there,
0.06-0.26 deg (`trim_step_local_deg`, the CI of fcc945c), 0.2 deg where most samples lie. A
final code that moves by more than one is a miss, listed here, never a tuned case; a change of
`err_deg` past 0.2 deg with a code one away is listed with the trim step that explains it.

**Figures: the segmented search on the first coarse cell** (by hand, `SQC_CORNER=c python3
benches/iq.py --seed N`, c = tt, ss, ff, N = 2, 3, 10, at 380279d: the coarse cell of h-trim's
371cdca as a schematic, the core and tail bank extracted, the detector of 2cdb680, before its
offset cut; two runs at a time beside the other helpers' runs on a machine at a load of 14-20 on
8 cores). Before: the same samples in the sign-off run of 2b2ca0c / 70dcbaa (the bench of 2cdb680,
this section's table of the search run as the final code's run at code 32), no coarse segment.
The untrimmed error moved with the cells: {8, 32} puts 8 coarse units on I's tank and 7 on Q's,
half a coarse step of I-Q difference (about 0.17 % of C_m), beside the segment's fixed C.

| sample | untrimmed error, deg | k (coarse trials) | flips c0 / c1 (spread) | final code | err_deg | trim_range | ends below: c0 at 0, 63 / c1 at 0, 63 (+ creep cycles) | chop-1 decisions | simulated ns before / after | time points before / after | Newton iterations before / after | cpu_s before / after (load) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 2 | -4.590 | 5 (7 3 5 4) | 63 / 35 (spread 28) | {8, 32} | none | 1 | 11/10 +0 | 12 | 144.5 / 444.5 | 29201 / 89769 | 106928 / 326390 | 88.1 / 1150.9 |
| tt 3 | -15.405 | 1 (7 3 1 0) | 63 / 34 (spread 29) | {8, 32} | none | 1 | 11/10 +0 | 12 | 128.5 / 428.5 | 25976 / 86542 | 97130 / 315988 | 78.1 / 1089.1 |
| tt 10 | -1.661 | 8 (7 11 9 8) | 20 / 22 (spread 2) | {8, 21} | 0.0731 | 0 | 10/10 +0 | 3 | 172.5 / 296.5 | 34846 / 59894 | 126138 / 218694 | 101.0 / 754.5 |
| ss 2 | -8.411 | 6 (7 3 5 6) | 56 / 29 (spread 27) | {6, 43} | 0.1135 | 0 | 10/10 +2 | 6 | 188.5 / 376.5 | 38090 / 76042 | 136022 / 271848 | 116.4 / 895.8 |
| ss 3 | -28.665 | 2 (7 3 1 2) | 63 / 39 (spread 24) | {8, 32} | none | 1 | 11/10 +0 | 12 | 140.5 / 436.5 | 28404 / 88157 | 103073 / 318252 | 88.7 / 1108.5 |
| ss 10 | -3.384 | 7 (7 3 5 6) | 48 / 45 (spread 3) | {7, 47} | 0.7616 | 0 | 10/10 +0 | 3 | 220.5 / 312.5 | 44554 / 63128 | 159073 / 226071 | 135.0 / 781.7 |
| ff 2 | -3.074 | 4 (7 3 5 4) | 63 / 35 (spread 28) | {8, 32} | none | 1 | 11/10 +0 | 12 | 144.5 / 436.5 | 29201 / 88156 | 110852 / 333362 | 99.7 / 1149.8 |
| ff 10 | -1.004 | 8 (7 11 9 8) | 23 / 23 (spread 0) | {8, 23} | 0.0539 | 0 | 10/10 +0 | 3 | 172.5 / 296.5 | 34847 / 59893 | 132571 / 225983 | 98.7 / 726.4 |

Before, on the same samples: tt 2 flips 24 / 0, code 12, 0.465 deg; tt 10 1 / 63, code 32, 0.186
(read as met; the logic would have stopped in TRIM_RANGE, design review U7); ss 2 15 / 0, code 8,
0.113; ss 10 7 / 57, code 32, 0.344; ff 2 30 / 0, code 15, 0.691; ff 10 0 / 63, code 32, 0.078
(as tt 10).

- *TRIM_RANGE at tt 2, tt 3 and ff 2.* The coarse code places the lower flip (chop 1's, 34-35)
  near 32 + H; chop 0's flip lies 28 codes or more above it, past fine code 63 (63 read below in
  the search and at the end): both chop 0 ends read below, and the logic stops with {8, 32}. The
  spread is the detector's offset after the multiplier (design review U8), 27-29 codes in these
  samples; with H = 2 the fine range holds a spread of 29 codes at most (the coarse rule above).
  ss 2's spread (27) fits: {6, 43}, 0.11 deg. Sample 3 (untrimmed -15.4 deg at tt, -28.7 at ss)
  is within the coarse reach (k = 1 and 2); it ends in TRIM_RANGE on the spread alone (24-29
  codes; TRIM_RANGE at ss 3 as well). These samples pass once the
  offset is cut (the detector's work), not by the trim's reach.
- *Sample 10* reads a spread of 0-3 codes (49-63 before, where both flips sat at the trim's
  ends: those were no flips); 0.07 / 0.76 / 0.05 deg. ss 10's 0.76 deg is the two-cycle wait's:
  chop 0's first fine trial came 16 ns after the jump from the last coarse trial ({6, 34} to
  {7, 32}, about 16 fine codes) and its next (48) 16 ns after a jump of 16 codes, and read x =
  -0.6 mV against about -7.4 mV settled (the line through its readings at 49 and 50): 48 read
  below, the settled line puts chop 0's flip near 45 and the final code about 1.5 codes lower.
  The logic's own wait on this sample: below.
- *Every fine end* read as the flips say (no contradiction); the creep's wait took 2 extra cycles
  in ss 2 and none elsewhere. No decision read mid-rail. Where no trial is kept (none here)
  v_ref is read; no sample needed a second search.
- *CPU.* The load-free counts grew 1.42-3.33 times (simulated ns; time points and Newton
  iterations alike): the coarse search takes 72-88 ns (four trials, 5-7 readings), the four fine
  ends 48-64 ns, the final code's run 20 ns where {8, 32} was the final code before (tt 10, ff
  10), and chop 1's walk twelve decisions (its budget, four bisected) in tt 2, tt 3, ss 3 and ff 2, where
  chop 0's flip lay past 63 and the threshold came from an extrapolation. cpu_s rose 5.6-13
  times, most of it the machine's load (2.5-3.5 ms a Newton iteration against 0.8 before):
  the counts are the figure that holds.

The logic's own wait on ss 10 (`SQC_CORNER=ss python3 benches/iq.py --seed 10 --nwait 8 --nread
8`, the same commit; 1,288.5 simulated ns, 929,383 Newton iterations): coarse code 8, flips 16 /
18, final code {8, 17}, 0.03 deg, against {7, 47} and 0.76 deg at two cycles: the final codes
differ (design note: the coarse trials at two reference cycles). Not run in this pass: ff 3, the
other samples, and the logic's wait on any other sample. The
coarse cell of h-trim's later commits (ca8a293's MIMs by bit, dc915f0's drawing) was merged after
these runs (76fd0d9) and is not in these figures.

**Figures: one search run against two** (the same 30 samples). Before: the baseline sign-off
run of fcc945c on this machine (2026-12-22, beside the other helpers' runs), each sample's
command.log. After: `signoff sim -j 2 --out build/signoff/iq_c signoff/sanquadclock.toml iq
--corner c --samples 10`, c = tt and ff at commit d90adb6, ss at 2feb30a (the walk's budget
raised from six and three to six and five; no tt or ff sample's walk bisected, so 2feb30a takes
the same path there: the eight ss samples that did not bisect at d90adb6 read every printed
figure the same at both commits, and the same command at tt on 2feb30a read every printed
figure of the ten samples the same as on d90adb6, 1,066 CPU-s against 1,086; at ff the same,
1,082 CPU-s against 1,127). Chop-1 decisions count the first reading; the binary search
took six. Simulated ns: the search run (100.5 ns of chop 0, 8 ns to chop 1's first reading,
16 ns a walk step) and fin (20 ns, 32 at ss), against 2 x 100.5 ns and fin before. cpu_s is the
sample's own figure; both runs shared the machine with other runs, so a sample's CPU moves by
up to a fifth with the load (tt sample 1 by hand, `SQC_CORNER=tt python3 benches/iq.py --seed 1`:
126 CPU-s for 34b3922's bench on a quiet machine; the first one-run bench, 240.5 simulated ns,
168 CPU-s under load and 136 quiet; 0.57 CPU-s a simulated ns in both benches): the simulated ns are the figure that does not.

| sample | flips c0 / c1, code: before | after | chop-1 decisions (bisected) | err_deg before / after | raw_err_deg, duty_pct change | simulated ns before / after | cpu_s before / after |
|---|---|---|---|---|---|---|---|
| tt 1 | 48 / 15, 32 | 48 / 15, 32 | 6 (0) | 0.178 / 0.178 | +0.0000, 0.0000 | 221.0 / 208.5 | 123.9 / 131.8 |
| tt 2 | 24 / 0, 12 | 24 / 0, 12 | 2 (0) | 0.465 / 0.465 | +0.0000, 0.0000 | 221.0 / 144.5 | 123.2 / 89.0 |
| tt 3 | 0 / 0, 0 | 0 / 0, 0 | 1 (0) | 7.630 / 7.630 | +0.0000, 0.0000 | 221.0 / 128.5 | 127.4 / 93.3 |
| tt 4 | 24 / 38, 31 | 24 / 39, 32 | 4 (0) | 0.188 / 0.071 | +0.0000, 0.0000 | 221.0 / 176.5 | 130.9 / 136.3 |
| tt 5 | 14 / 7, 11 | 14 / 7, 11 | 4 (0) | 0.312 / 0.312 | +0.0000, 0.0000 | 221.0 / 176.5 | 137.6 / 115.3 |
| tt 6 | 52 / 24, 38 | 52 / 23, 38 | 5 (0) | 0.175 / 0.175 | +0.0000, 0.0000 | 221.0 / 192.5 | 141.7 / 118.5 |
| tt 7 | 35 / 30, 33 | 35 / 29, 32 | 3 (0) | 0.039 / 0.157 | +0.0000, 0.0000 | 221.0 / 160.5 | 142.5 / 94.6 |
| tt 8 | 34 / 19, 27 | 34 / 18, 26 | 3 (0) | 0.128 / 0.244 | +0.0000, 0.0000 | 221.0 / 160.5 | 151.1 / 92.8 |
| tt 9 | 41 / 44, 43 | 41 / 44, 43 | 3 (0) | 0.002 / 0.002 | +0.0000, 0.0000 | 221.0 / 160.5 | 154.1 / 94.6 |
| tt 10 | 1 / 63, 32 | 1 / 63, 32 | 5 (0) | 0.186 / 0.186 | +0.0000, 0.0000 | 221.0 / 192.5 | 134.5 / 120.2 |
| ss 1 | 42 / 19, 31 | 42 / 19, 31 | 7 (0) | 0.097 / 0.097 | +0.0000, 0.0000 | 233.0 / 236.5 | 142.3 / 160.8 |
| ss 2 | 15 / 0, 8 | 15 / 0, 8 | 4 (0) | 0.113 / 0.113 | +0.0000, 0.0000 | 233.0 / 188.5 | 149.3 / 125.8 |
| ss 3 | 0 / 0, 0 | 0 / 0, 0 | 1 (0) | 11.926 / 11.926 | +0.0000, 0.0000 | 233.0 / 140.5 | 141.0 / 86.2 |
| ss 4 | 27 / 35, 31 | 27 / 36, 32 | 4 (0) | 0.223 / 0.063 | +0.0000, 0.0000 | 233.0 / 188.5 | 140.4 / 105.0 |
| ss 5 | 13 / 7, 10 | 13 / 7, 10 | 4 (0) | 0.489 / 0.489 | +0.0000, 0.0000 | 233.0 / 188.5 | 140.4 / 121.9 |
| ss 6 | 48 / 28, 38 | 48 / 27, 38 | 7 (0) | 0.251 / 0.251 | +0.0000, 0.0000 | 233.0 / 236.5 | 140.6 / 155.2 |
| ss 7 | 33 / 30, 32 | 33 / 31, 32 | 3 (0) | 0.047 / 0.047 | +0.0000, 0.0000 | 233.0 / 172.5 | 147.6 / 113.6 |
| ss 8 | 32 / 22, 27 | 32 / 20, 26 | 3 (0) | 0.118 / 0.286 | +0.0000, 0.0000 | 233.0 / 172.5 | 142.2 / 118.8 |
| ss 9 | 44 / 44, 44 | 44 / 43, 44 | 3 (0) | 0.007 / 0.007 | +0.0000, 0.0000 | 233.0 / 172.5 | 144.3 / 111.1 |
| ss 10 | 7 / 56, 32 | 7 / 57, 32 | 6 (0) | 0.344 / 0.344 | +0.0000, 0.0000 | 233.0 / 220.5 | 142.5 / 149.0 |
| ff 1 | 51 / 11, 31 | 51 / 11, 31 | 5 (0) | 0.067 / 0.067 | +0.0000, 0.0000 | 221.0 / 192.5 | 138.3 / 125.6 |
| ff 2 | 30 / 0, 15 | 30 / 0, 15 | 2 (0) | 0.691 / 0.691 | +0.0000, 0.0000 | 221.0 / 144.5 | 139.1 / 93.4 |
| ff 3 | 0 / 0, 0 | 0 / 0, 0 | 1 (0) | 5.904 / 5.904 | +0.0000, 0.0000 | 221.0 / 128.5 | 143.0 / 91.3 |
| ff 4 | 19 / 43, 31 | 19 / 43, 31 | 4 (0) | 0.160 / 0.160 | +0.0000, 0.0000 | 221.0 / 176.5 | 145.8 / 115.2 |
| ff 5 | 11 / 8, 10 | 11 / 7, 9 | 4 (0) | 0.282 / 0.378 | +0.0000, 0.0000 | 221.0 / 176.5 | 142.3 / 109.8 |
| ff 6 | 58 / 19, 39 | 58 / 18, 38 | 5 (0) | 0.167 / 0.078 | +0.0000, 0.0000 | 221.0 / 192.5 | 145.0 / 119.1 |
| ff 7 | 37 / 31, 34 | 37 / 28, 33 | 4 (0) | 0.034 / 0.129 | +0.0000, 0.0000 | 221.0 / 176.5 | 140.0 / 115.3 |
| ff 8 | 37 / 15, 26 | 37 / 14, 26 | 3 (0) | 0.192 / 0.192 | +0.0000, 0.0000 | 221.0 / 160.5 | 142.2 / 109.1 |
| ff 9 | 40 / 48, 44 | 40 / 46, 43 | 3 (0) | 0.077 / 0.012 | +0.0000, 0.0000 | 221.0 / 160.5 | 139.9 / 117.1 |
| ff 10 | 0 / 63, 32 | 0 / 63, 32 | 5 (0) | 0.078 / 0.078 | +0.0000, 0.0000 | 221.0 / 192.5 | 141.2 / 130.9 |

| corner | cpu_s before | after | ratio | simulated ns before | after | ratio | chop-1 decisions | codes moved | misses | past tolerance |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1367 | 1086 | 0.795 | 2210 | 1701 | 0.770 | 36 (binary 60) | 3 | none | none |
| ss | 1431 | 1247 | 0.872 | 2330 | 1917 | 0.823 | 42 (binary 60) | 2 | none | none |
| ff | 1417 | 1127 | 0.795 | 2210 | 1701 | 0.770 | 36 (binary 60) | 4 | none | none |
| all | 4214 | 3461 | 0.821 | 6750 | 5319 | 0.788 | | | | |

Chop 0 is the same deck and timeline as before: `flip_c0`, `raw_err_deg`, `raw_lag_deg`, both
`duty_pct`, `tank_lag_deg`, `tank_lag_pre_deg` and `f_ghz` read the same in all 30 samples (to the
decimals printed). Chop 1's flip moved in 15 samples, by 1-3 codes, where a decision at the null depends on the path (the walk reaches
a code in one-code steps from one side; the binary search from a jump of 2-32 codes): the final
code moved by one in 9 (tt 4, 7, 8; ss 4, 8; ff 5, 6, 7, 9), `err_deg` by at most 0.168 deg (ss
8, 0.118 to 0.286), within the tolerance; no final code moved by more than one (no miss). No
decision read mid-rail; `drift_deg` within 0.013, 0.017 and 0.013 deg at tt, ss and ff;
`trim_step_local_deg` over the codes the search now visits reads 0.077-0.158, 0.103-0.242 and
0.069-0.112 deg (0.104-0.157, 0.159-0.258 and 0.076-0.114 before). The CPU: 82 % of the
baseline's iq (sum of the 30 samples' cpu_s), 79 % of its simulated ns; the aim of 75 % is not
reached: the walk takes 3-7 decisions where the first prediction lies 0-5 codes from the flip,
because a reading after a jump holds its creep for tens of ns (design note: the iq bench's walk
in chop phase 1), and samples whose chop-1 flip is at code 0 or at chop 0's (1-2 decisions)
carry the mean. A sample's two runs now follow each other (the final code needs chop 1's
flip), where the two searches ran side by side: the 30 samples' `wall_s` summed 3,619 s
against the baseline's 4,453 (both with the waits for a core on a shared machine), at most 161 s
a sample against 234. Tried and dropped on the way (the same command at tt): a walk by the line through
chop 1's readings (c54dd1c, 42 chop-1 decisions, 79.6 % of the CPU) and one that trusted a reading
one small step after a jump (9728730, 41 decisions); budget six and three at ss (d90adb6, 48
decisions, samples 1 and 6 ten each).

**Figures: the search run as the final code's run at code 32** (issue: the sign-off run in three
quarters of its CPU). Before: the sign-off run of e848496 inside .ci/run on a clean clone
(2026-12-22), each sample's command.log; time points there are the lines of each run's waveform
file, and the Newton iterations are those of the same decks run again (they differ only by the
`rusage all` line: their time points match line for line), the five final code's runs that are
no longer run counted by `ngspice -b` on that run's own decks with `rusage all`. After: `signoff
sim -j 4 signoff/sanquadclock.toml iq --corner c --samples 10 --out build/signoff/iq_c`, c = tt
and ss at 2b2ca0c, ff at 70dcbaa (the same bench; 2b2ca0c adds documents; the same command at tt
on 6cbad7c, which adds the by-hand `--creep`, read every printed figure of the ten samples the same,
1,038 CPU-s). Every flip code and
final code is the same; `err_deg` moved by at most 2e-4 deg (tolerance 0.2), `raw_err_deg` and
both `duty_pct` not at all (tolerance 0.05); the search runs read every printed figure the same.

| sample | flips c0 / c1, code (before and after) | err_deg before / after | raw_err_deg, duty_pct change | simulated ns before / after | time points before / after | Newton iterations before / after | cpu_s before / after |
|---|---|---|---|---|---|---|---|
| tt 1 | 48 / 15, 32 | 0.1779 / 0.1778 | 0.0000, 0.0000 | 208.5 / 188.5 | 42129 / 38080 | 154687 / 139764 | 150.0 / 112.7 |
| tt 2 | 24 / 0, 12 | 0.4652 / 0.4652 | 0.0000, 0.0000 | 144.5 / 144.5 | 29201 / 29201 | 106928 / 106928 | 103.6 / 88.1 |
| tt 3 | 0 / 0, 0 | 7.6300 / 7.6300 | 0.0000, 0.0000 | 128.5 / 128.5 | 25976 / 25976 | 97130 / 97130 | 95.2 / 78.1 |
| tt 4 | 24 / 39, 32 | 0.0707 / 0.0705 | 0.0000, 0.0000 | 176.5 / 156.5 | 35669 / 31623 | 131563 / 116688 | 130.8 / 93.2 |
| tt 5 | 14 / 7, 11 | 0.3118 / 0.3118 | 0.0000, 0.0000 | 176.5 / 176.5 | 35667 / 35667 | 130582 / 130582 | 129.1 / 122.8 |
| tt 6 | 52 / 23, 38 | 0.1752 / 0.1752 | 0.0000, 0.0000 | 192.5 / 192.5 | 38891 / 38891 | 142984 / 142984 | 157.0 / 130.4 |
| tt 7 | 35 / 29, 32 | 0.1572 / 0.1573 | 0.0000, 0.0000 | 160.5 / 140.5 | 32436 / 28387 | 119851 / 104864 | 122.8 / 95.8 |
| tt 8 | 34 / 18, 26 | 0.2442 / 0.2442 | 0.0000, 0.0000 | 160.5 / 160.5 | 32433 / 32433 | 119005 / 119005 | 152.4 / 106.7 |
| tt 9 | 41 / 44, 43 | 0.0017 / 0.0017 | 0.0000, 0.0000 | 160.5 / 160.5 | 32436 / 32436 | 118012 / 118012 | 131.0 / 94.2 |
| tt 10 | 1 / 63, 32 | 0.1864 / 0.1865 | 0.0000, 0.0000 | 192.5 / 172.5 | 38892 / 34846 | 140920 / 126138 | 158.2 / 101.0 |
| ss 1 | 42 / 19, 31 | 0.0969 / 0.0969 | 0.0000, 0.0000 | 236.5 / 236.5 | 47788 / 47788 | 171231 / 171231 | 180.0 / 154.0 |
| ss 2 | 15 / 0, 8 | 0.1131 / 0.1131 | 0.0000, 0.0000 | 188.5 / 188.5 | 38090 / 38090 | 136022 / 136022 | 127.8 / 116.4 |
| ss 3 | 0 / 0, 0 | 11.9259 / 11.9259 | 0.0000, 0.0000 | 140.5 / 140.5 | 28404 / 28404 | 103073 / 103073 | 111.5 / 88.7 |
| ss 4 | 27 / 36, 32 | 0.0628 / 0.0628 | 0.0000, 0.0000 | 188.5 / 188.5 | 38092 / 38092 | 135943 / 135943 | 150.6 / 112.7 |
| ss 5 | 13 / 7, 10 | 0.4895 / 0.4895 | 0.0000, 0.0000 | 188.5 / 188.5 | 38097 / 38097 | 137814 / 137814 | 144.8 / 112.5 |
| ss 6 | 48 / 27, 38 | 0.2511 / 0.2511 | 0.0000, 0.0000 | 236.5 / 236.5 | 47782 / 47782 | 170726 / 170726 | 174.2 / 136.2 |
| ss 7 | 33 / 31, 32 | 0.0470 / 0.0470 | 0.0000, 0.0000 | 172.5 / 172.5 | 34868 / 34868 | 125725 / 125725 | 144.1 / 100.3 |
| ss 8 | 32 / 20, 26 | 0.2860 / 0.2860 | 0.0000, 0.0000 | 172.5 / 172.5 | 34861 / 34861 | 124395 / 124395 | 141.8 / 99.5 |
| ss 9 | 44 / 43, 44 | 0.0071 / 0.0071 | 0.0000, 0.0000 | 172.5 / 172.5 | 34867 / 34867 | 124561 / 124561 | 145.4 / 101.7 |
| ss 10 | 7 / 57, 32 | 0.3440 / 0.3440 | 0.0000, 0.0000 | 220.5 / 220.5 | 44554 / 44554 | 159073 / 159073 | 179.5 / 135.0 |
| ff 1 | 51 / 11, 31 | 0.0665 / 0.0665 | 0.0000, 0.0000 | 192.5 / 192.5 | 38899 / 38899 | 148371 / 148371 | 152.9 / 129.8 |
| ff 2 | 30 / 0, 15 | 0.6905 / 0.6905 | 0.0000, 0.0000 | 144.5 / 144.5 | 29201 / 29201 | 110852 / 110852 | 131.1 / 99.7 |
| ff 3 | 0 / 0, 0 | 5.9043 / 5.9043 | 0.0000, 0.0000 | 128.5 / 128.5 | 25975 / 25975 | 99513 / 99513 | 100.8 / 91.7 |
| ff 4 | 19 / 43, 31 | 0.1600 / 0.1600 | 0.0000, 0.0000 | 176.5 / 176.5 | 35663 / 35663 | 136504 / 136504 | 139.7 / 121.6 |
| ff 5 | 11 / 7, 9 | 0.3782 / 0.3782 | 0.0000, 0.0000 | 176.5 / 176.5 | 35665 / 35665 | 135482 / 135482 | 138.3 / 109.2 |
| ff 6 | 58 / 18, 38 | 0.0781 / 0.0781 | 0.0000, 0.0000 | 192.5 / 192.5 | 38895 / 38895 | 148677 / 148677 | 143.6 / 121.5 |
| ff 7 | 37 / 28, 33 | 0.1292 / 0.1292 | 0.0000, 0.0000 | 176.5 / 176.5 | 35669 / 35669 | 137099 / 137099 | 133.9 / 106.3 |
| ff 8 | 37 / 14, 26 | 0.1920 / 0.1920 | 0.0000, 0.0000 | 160.5 / 160.5 | 32431 / 32431 | 123921 / 123921 | 117.9 / 99.7 |
| ff 9 | 40 / 46, 43 | 0.0122 / 0.0122 | 0.0000, 0.0000 | 160.5 / 160.5 | 32436 / 32436 | 123533 / 123533 | 129.8 / 95.3 |
| ff 10 | 0 / 63, 32 | 0.0776 / 0.0775 | 0.0000, 0.0000 | 192.5 / 172.5 | 38893 / 34847 | 147965 / 132571 | 134.3 / 98.7 |

| corner | simulated ns before / after | ratio | time points before / after | ratio | Newton iterations before / after | ratio | cpu_s before / after | ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 1701.0 / 1621.0 | 0.953 | 343,730 / 327,540 | 0.953 | 1,261,662 / 1,202,095 | 0.953 | 1,330 / 1,023 | 0.769 |
| ss | 1917.0 / 1917.0 | 1.000 | 387,403 / 387,403 | 1.000 | 1,388,563 / 1,388,563 | 1.000 | 1,500 / 1,157 | 0.771 |
| ff | 1701.0 / 1681.0 | 0.988 | 343,727 / 339,681 | 0.988 | 1,311,917 / 1,296,523 | 0.988 | 1,322 / 1,074 | 0.812 |
| all | 5319.0 / 5219.0 | 0.981 | 1,074,860 / 1,054,624 | 0.981 | 3,962,142 / 3,887,181 | 0.981 | 4,152 / 3,254 | 0.784 |

The load-free counts fall by 1.9 % (5 of 30 samples, tt 1, 4, 7, 10 and ff 10, run no final
code's run: 20 ns each). ss, whose work is the same step for step (the trim's ends are visited,
so every sample keeps its final code's run), took 0.771 of its CPU: the runs after shared the
machine with two other helpers' runs at 4-6 cores busy, where the sign-off run before had all
eight; the CPU ratios measure that, not the cut. Why the search's timeline gives up no more than
this, and what was measured and dropped on the way (a walk in chop 0, fewer decisions in chop 1,
a shorter final code's run, an early chop-1 reading): design note: the iq bench's CPU, what the
search's timeline can give up and what it cannot.

**Figures before the one-run search** (the second cut's drawn core; `SQC_WORKERS=1 signoff sim -j 3
signoff/sanquadclock.toml iq --corner c --samples 10`, c = tt, ss, ff, at commit a0e8bdc;
SQC_WORKERS=1 runs a sample's two searches one after the other, which changes no figure, only
wall_s):

| corner | err_deg, samples 1..10 | worst | raw_err_deg worst | duty_pct | trim step near the final code | cpu_s |
|---|---|---|---|---|---|---|
| tt | 0.18 0.47 7.63 0.19 0.31 0.18 0.04 0.13 0.00 0.19 | 7.63 | 11.95 | 49.54-50.50 | 0.10-0.16 deg | 117-122 |
| ss | 0.10 0.11 11.93 0.22 0.49 0.25 0.05 0.12 0.01 0.34 | 11.93 | 18.69 | 49.53-50.63 | 0.16-0.26 deg | 120-129 |
| ff | 0.07 0.69 5.90 0.16 0.28 0.17 0.03 0.19 0.08 0.08 | 5.90 | 9.02 | 49.54-50.41 | 0.08-0.11 deg | 125-132 |

Sample 3 (main coils 1.38 % apart) lies past the trim's reach at every corner: both chop phases'
flips at code 0 (`trim_end` = 1), so row iq_error misses there, as in the CI of a clean clone
of 4f0c7e9 (the README's table); the other nine read at most 0.47, 0.49 and 0.69 deg. At the
final code `drift_deg` is within 0.013, 0.017 and 0.013 deg. At ss `trim_step_deg` reads
0.06-0.11 deg. The runs of one sample agree before the search (`runs_pre_diff_deg` 0.0000 in all
thirty), their untrimmed lags in chop 0 and chop 1 within 0.009 deg, and no decision was read
mid-rail. Samples 1-3 with ngspice's default solver (Sparse; `--samples 3` at 492e517) read
every figure the same to 1e-4 deg and took 145-148 CPU-s a sample. A sample's wall time with its
two searches side by side, by hand (`SQC_CORNER=tt python3 benches/iq.py --seed 1`, and ss
`--seed 3`, at a0e8bdc, beside other runs on the machine): 67 s at tt (121 CPU-s), 71 s at ss
(124 CPU-s). Against the one-run bench of e1a8dd2 (the CI of 4f0c7e9) the final codes are the
same at ss and moved in five samples at tt and six at ff, where one cycle a step had decided on a
phase still moving; the comparison and the CPU are in the design note: the iq bench's CPU and
wall time.

**Figures on the first cut** (core of commit 0d8cbac, branch iq at commit f476676; tt by `signoff sim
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

On the first cut, at ss the trim moves 1.00-1.47 deg a code on average over 0-63 and reaches +41..+67 and
-16..-26 deg from mid code (trim_step_deg, trim_range_pos_deg, trim_range_neg_deg). On this core
the phase has not settled 3.5 ns after a jump to code 0 or 63 (in sample 2 it was still moving
10 deg a nanosecond at code 63), so these three are lower bounds.

Time step: 8 ps at most (31 steps a 4 GHz cycle) since issue 27's CPU work; 5 ps before. Trap's
phase error grows as the step squared and is the same in both cores, so the I/Q lag moves little.
By hand on one machine, 2026-12-23, at 2674b99's tree with the by-hand `--tstep` option (`SQC_CORNER=c python3 benches/iq.py --seed N
--tstep T`; by-hand samples, not the sign-off run's draws):

| corner, seed | step (ps) | untrimmed lag (deg) | flips (chop 0 / 1) | final code | lag at it (deg) | CPU-s |
|---|---|---|---|---|---|---|
| tt, 2 | 1.25 | 85.355 | 48 / 31 | {6, 40} | 89.512 | 862.7 |
| tt, 2 | 5 | 85.324 | 48 / 30 | {6, 39} | 89.634 | 249.9 |
| tt, 2 | 8 | 85.292 | 48 / 31 | {6, 40} | 89.496 | 170.0 |
| tt, 2 | 10 | 85.097 | 48 / 31 | {6, 40} | 89.444 | 147.9 |
| ss, 3 | 5 | 57.878 | 31 / 28 | {3, 30} | 89.983 | 255.1 |
| ss, 3 | 8 | 58.840 | 30 / 29 | {3, 30} | 90.000 | 173.5 |
| ff, 10 | 5 | 89.048 | 46 / 29 | {7, 38} | 89.939 | 270.6 |
| ff, 10 | 8 | 88.992 | 44 / 30 | {7, 37} | 90.029 | 202.7 |

Against 1.25 ps at tt, 8 ps reads the same flips and final code and the lag there 0.016 deg low
(10 ps: 0.068 deg, and the untrimmed lag 0.26 deg low); 5 ps took one code less, the chop-1 flip a
code lower at a decision near the null. At ss and ff the flips move by one or two codes between 5
and 8 ps and the final lag by less than a code's step (0.02 and 0.09 deg); at ss the untrimmed
lag, 32 deg from quadrature on that sample where the cores' coupling holds the phase loosely,
moves by 0.96 deg (3 %; row iq_error_untrimmed is reported, with no limit). 8 ps takes 0.68 of 5
ps's CPU (0.63-0.75 over the three corners). The four runs of each corner ran at once on 8 cores.

Earlier, on the first cut: at tt, nominal devices, 200 steps a cycle (`--fine`, 595 CPU-s) read the untrimmed
error -3.12 deg against -3.16 deg at the bench's 50; the lag at code 29 sat within 0.1 deg of 90
in both, and its decision went the other way in one chop phase, so the final code was 29
(+0.14 deg) instead of 28 (+1.29 deg): the step moves the phases by a few hundredths of a
degree, and a decision at the null by one code.

By hand: `SQC_CORNER=ss python3 benches/iq.py --seed 3` (one sample), `--start lead` (the
rotation sense of the start), `--nwait N` (reference cycles after a code change), `--nread N`
(after a chop change at a held code; `--nwait 8 --nread 8` is the logic's own SETTLE), `--fine`
(200 steps a cycle), `--tstep PS` (the largest step in ps), `--buf FILE` (another sqc_buf netlist, for a comparison only; refused under
`signoff run`). The by-hand `--creep FOLDER` (a21ed95: the creep fitted to a sign-off run's search
runs on the one-phase-after-the-other timeline) went with that timeline; its fit stands in the
design note on the iq bench's CPU and is the envelope the fine ends wait on.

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


**The 30 samples in the CI rehearsal on a clean clone of 8d4cdd9 (2026-12-23)**, from each sample's
command.log (untrimmed error, coarse code, the two chop flips, the final fine code, err_deg, simulated ns
of the search and final-code runs, cpu_s on a machine 2.5 times slower that day than 2cdb680's CI's). No sample ended in TRIM_RANGE.

| sample | untrimmed deg | coarse | flips c0 / c1 | fine | err_deg | simulated ns | cpu_s |
|---|---|---|---|---|---|---|---|
| tt 1 | 2.1237 | 7 | 32 / 41 | 37 | 0.0764 | 320.5005 | 780.9 |
| tt 2 | 4.4559 | 6 | 48 / 31 | 40 | 0.4807 | 328.5005 | 806.3 |
| tt 3 | 17.1296 | 3 | 19 / 18 | 19 | 0.0228 | 288.5005 | 709.0 |
| tt 4 | 1.1832 | 7 | 32 / 41 | 37 | 0.3676 | 320.5005 | 780.1 |
| tt 5 | 3.9029 | 7 | 23 / 19 | 21 | 0.0946 | 312.5005 | 764.7 |
| tt 6 | 0.8219 | 8 | 31 / 20 | 26 | 0.0736 | 320.5005 | 732.7 |
| tt 7 | 1.1929 | 8 | 28 / 17 | 23 | 0.1136 | 320.5005 | 762.9 |
| tt 8 | 2.2136 | 7 | 28 / 38 | 33 | 0.2122 | 320.5005 | 765.9 |
| tt 9 | 0.5123 | 9 | 15 / 20 | 18 | 0.1351 | 336.5005 | 802.4 |
| tt 10 | 1.9494 | 7 | 48 / 33 | 41 | 0.3308 | 336.5005 | 762.2 |
| ss 1 | 4.6191 | 7 | 41 / 48 | 45 | 0.0717 | 328.5005 | 737.6 |
| ss 2 | 8.9532 | 6 | 48 / 33 | 41 | 0.6128 | 360.5005 | 773.8 |
| ss 3 | 33.7545 | 3 | 31 / 28 | 30 | 0.0345 | 312.5005 | 677.5 |
| ss 4 | 3.0089 | 7 | 39 / 48 | 44 | 0.1583 | 328.5005 | 698.1 |
| ss 5 | 7.7841 | 7 | 27 / 25 | 26 | 0.0482 | 320.5005 | 685.5 |
| ss 6 | 2.4547 | 7 | 57 / 45 | 51 | 0.2390 | 376.5005 | 797.7 |
| ss 7 | 3.2938 | 7 | 49 / 41 | 45 | 0.0083 | 352.5005 | 763.8 |
| ss 8 | 4.7204 | 7 | 35 / 43 | 39 | 0.3161 | 336.5005 | 731.2 |
| ss 9 | 0.4241 | 8 | 28 / 34 | 31 | 0.1468 | 304.5005 | 677.1 |
| ss 10 | 4.7566 | 7 | 50 / 40 | 45 | 0.2169 | 368.5005 | 799.0 |
| ff 1 | 1.4507 | 7 | 28 / 39 | 34 | 0.0056 | 320.5005 | 714.3 |
| ff 2 | 2.9208 | 6 | 48 / 25 | 37 | 0.3554 | 328.5005 | 735.4 |
| ff 3 | 11.7535 | 2 | 21 / 21 | 21 | 0.0343 | 280.5005 | 616.8 |
| ff 4 | 0.6931 | 7 | 30 / 38 | 34 | 0.3883 | 320.5005 | 748.2 |
| ff 5 | 2.5766 | 7 | 22 / 16 | 19 | 0.0788 | 312.5005 | 712.5 |
| ff 6 | 0.4313 | 8 | 33 / 21 | 27 | 0.1096 | 304.5005 | 690.5 |
| ff 7 | 0.6131 | 8 | 31 / 20 | 26 | 0.0023 | 352.5005 | 847.0 |
| ff 8 | 1.4557 | 7 | 23 / 37 | 30 | 0.2062 | 312.5005 | 752.3 |
| ff 9 | 0.6129 | 9 | 19 / 25 | 22 | 0.1105 | 320.5005 | 794.3 |
| ff 10 | 1.1432 | 7 | 45 / 30 | 38 | 0.0239 | 320.5005 | 783.7 |

## pfdcp

Holds sqc_pfd, sqc_cp and sqc_lpf, and the oscillator's leaves for its gain; every step at the
bench's corner, in one script (benches/pfdcp.py and its plain decks benches/pfdcp_*.sp).

- **Window** (pfdcp_cp.sp). A DC sweep of the pump's output from 0.2 to 1.6 V (20 mV steps) at
  codes 0, 4 and 7, one pump steered up and one down: the window is the largest interval in which
  |I_up - I_dn| <= 2 % of their mean (ends interpolated). Prints `window_lo_v`, `window_hi_v`
  (code 4), `window0_*`, `window7_*`, `icp_ua`, `icp0_ua`, `icp7_ua`, `mismatch_mid_pct`.
  Other benches call pfdcp_lib's `cp_window` (5 mV steps) and `cp_currents`.
- **Filter** (pfdcp_r1.sp, pfdcp_cmp.sp, pfdcp_force.sp). `r1_kohm` (1/Re Y at 100 MHz),
  `icp_r1_v`; the comparators' trip points `near_lo_v`, `near_hi_v`; the force from 0 V:
  `force_v`, `force_err_1us_mv`; `lpf_static_ua`.
- **Reset pulse** (pfdcp_reset.sp). Two loops, every edge through 50 Ohm into a kit inverter,
  aligned and 100 ps apart: `reset_ps`,
  `reset_spread_ps`, `charge_fc`, `charge_aligned_fc`, `power_mw`, `pfd_power_mw`.
- **Oscillator gain.** The band search of the logic at mid-window (binary search, last compare;
  osc.band_search) and that band's tuning curve at 5 points across the window (osc.tuning):
  `band`, `vc_lock_v` (4.0 GHz), `kvco_lock_mhz_v` (local slope there), `kvco_max_mhz_v` (the
  largest local slope over the window).
- **Lock and spur** (benches/pfdcp_lock.sp, benches/pfdcp_spur.sp). Loops of PFD, pump at code 4
  and filter floating from the lock point's vc, each fed the reference and its own feedback edge,
  both through 50 Ohm into a kit inverter (real edges, a real source impedance), fb off_k after
  the reference. pfdcp_lock.sp holds three at 0, 50 and 150 ps: the up XOR dn high time in the
  last of 3.5 reference periods at the three static offsets of design review R6 (`xor_0_ps`,
  `xor_50_ps`, `xor_150_ps`, which the logic's lock detector judges against its delay), and the
  charge into the filter over the last period at 0 and 50 ps, whose line gives the offset of zero
  net charge. The charge is the change of what the filter holds, C2 vc + C1 vz (C1, C2 from the
  filter's admittance fit, pfdcp_lib.filter_rc), from half a nanosecond before one reference edge to the same
  point a period later; the integral of the pump's current pulses scattered by about 0.15 fC.
  pfdcp_spur.sp (2 ps steps) holds one loop at that offset for 4.5 periods; its own charge a cycle corrects the
  offset (Newton, up to four runs) until it is under 0.05 fC (in lock: `lock_offset_ps`,
  `lock_charge_fc`). vc over its last two periods, a residual ramp removed (taken from its ends,
  whole periods apart), has the fundamental
  A1 (`ripple_mv`, peak), which frequency-modulates the output: each sideband is
  K_VCO A1 / (2 f_ref) of the carrier. `spur_dbc` uses the largest local K_VCO over the window
  (row ref_spur), `spur_lock_dbc` the slope at the lock point.
- **The filter's margin bound** (row filter_margin_bound, the project's own). From the same
  admittance fit: `c1_pf`, `c2_pf`, `c1_over_c2` = b and `lpf_pm_bound_deg`, the largest phase
  margin any loop gain leaves a loop with this filter. The open loop (1 + s R1 C1) / (s^2 (1 + s
  tp)), tp = R1 C1 C2 / (C1 + C2), leads by atan(w R1 C1) - atan(w tp), most at w = 1 /
  sqrt(R1 C1 tp): atan(sqrt(1 + b)) - atan(1 / sqrt(1 + b)); 65 deg at the design's b = 20
  (sqc_lpf: C2 = C1/20). The row asks for the specification's 50 deg (row phase_margin): a
  necessary condition only, since the sampling delay and the vc port's capacitance (in parallel
  with C2) take more; the model bench's phase_margin judges the loop. It guards sqc_lpf's C1 and
  C2, ratios of MIM units that move together over the cap corners (b 19.1-19.2 at tt, ss and
  ff). The filter slip falls under it too (44.9 deg), but the fault is aimed at the model
  bench's phase_margin (section Planted circuit faults; design review W2).
- `cpu_s`: CPU seconds of the bench and its ngspice runs.

**Tolerance and CPU** (issue: the sign-off run in three quarters of its CPU). After a change
that must not move them, `spur_dbc` stays within 0.5 dB (benches/values_table.py TOLERANCE):
the spur is -80.8 to -92.9 dBc against -40 on fcc945c, and 0.5 dB is 6 % of the ripple's
fundamental, above the spread of the lock offset's Newton steps (each run ends within 0.05 fC
a cycle of zero charge, not at one point). `lpf_pm_bound_deg` within 0.1 deg: an admittance fit
of a linear AC run, which a solver or time-step change does not touch. The transient decks keep
Sparse: under KLU the PFD's reset loop took a false operating point (design note: KLU left the
PFD's reset loop in a false operating point), and KLU took only 1.4 of the 32.9 CPU-s of the
bench's own transient steps at tt (side by side, through the bench's own functions). The bench
spends the rest on the oscillator bench's band search and curve (osc.sp, about 40 CPU-s) and its
DC sweeps. Its decks are fcc945c's and so is its CPU: by hand (`SQC_CORNER=<c> python3
benches/pfdcp.py`, 2026-12-22) fcc945c 93.9 / 82.2 CPU-s at tt / ss against e31a4e4's 94.6 /
76.2 (86.5 at ff), the machine's spread; every figure the same as fcc945c's at tt, ss and ff, the
four new ones aside. The sign-off run of fcc945c: 80.6 / 80.3 / 84.2 CPU-s. `signoff sim
signoff/sanquadclock.toml pfdcp --corner tt` at e5b8492 reads the new row: filter_margin_bound
64.8788 deg, met (ref_spur -92.9292 dBc, met), 79.1 CPU-s.

## lock

The whole loop after a reference phase step, in the specification's two-run form, with the
model's response to the same step. Deck benches/lock.sp (the whole transistor top, sqc_top; the
drift run on sqc_top_drift, loop_lib.drift_top),
benches/settle.sp (the settle form), benches/vc_port.sp (the oscillator alone) and
benches/lpf_z.sp (the filter); driver benches/lock.py (`--cycles`, `--step-ps`, `--plot`).
The committed doc/img/lock_tt.png is drawn on the drawn core's extraction (`--plot` at tt on
c99e398, 2026-12-22, its title names the run: step_err_pct 11.34, 960 CPU-s; the model's trace
is the one the row judges, from the transistor run's start and fed the drift run).

In every run the reference comes from a 125 MHz source of 50 Ohm with 200 ps edges, through
the pad's 0.5 pF (an assumption) and two of the kit's inverters (sky130_fd_sc_hd inv_2, inv_4)
on their own supply, so the reference edge at the PFD is a real one and the loop's power does
not include the source.

In one script, at the bench's corner:
1. the pump's currents over vc at code 4 (pfdcp_lib.cp_currents) and its 2 %-match window;
2. the filter's admittance (1 kHz-1 GHz) fitted to R1, C1 and C2, and the vc its force holds
   (pfdcp_lib.filter_rc);
3. the band search as the logic runs it, with vc forced there (osc.band_search): a binary search
   on the oscillator's frequency against 4.0 GHz, each bit from the top, then the nearer of the
   result and the band above it;
4. the band's tuning curve (oscillator alone, 0.1 V steps over the window);
5. the oscillator alone (with sqc_bias, as in the top) at that vc, vc stepped by 20 mV after
   70 ns (vc_port.sp): the charge over the step gives the capacitance the oscillator puts on
   vc (c_port_pf: the varactors' channels; design note: lock bench: the oscillator loads vc,
   and the first model left it out), and the frequency across it the running oscillator's
   gain (kvco_mhz_v): the jump at the step between the line through two 40-cycle windows
   before it and the line through two after it, which takes out the oscillator's own drift
   (k_step_mhz_v, the plain difference of the two windows beside the step, still holds it);
6. open-loop runs of the whole top (pump off, no reference, vc from a start on the floating
   filter, 14 ns; the frequency over the last 7 ns): the tuning curve is scaled by the top's
   load ratio at the vc where the run measured, solved for 4.0 GHz and checked; after the
   second run the step is a secant in the start vc through the last two runs (the top's own
   slope; the scaled curve's where the two differ by more than a factor of two). The search
   stops at the first run within 400 ppm, or with an error after four runs (a count). The
   disabled pump's dummy node is held at the start vc with vc for the operating point: left
   floating, it sat at 1.42 V at ff and the first feedback edge (dn latched, no reference)
   shared its charge onto vc, a kick of up to +-3 MHz that the closed run, with the pump on,
   never has (design note: the lock point search stopped at ff). The run also gives the
   rotation sense, the first feedback edge and how far vc moves from its start while the
   oscillator's swing builds up (the closed run starts that much lower); open_runs counts the
   runs;
7. the divider's delay (divider.nominal_delay);
8. run 2, the settle form: the top's tuning curve as a behavioural oscillator (with c_port on
   vc), the divider as a delay, transistor PFD, pump and filter, from the lock vc, 24 reference
   cycles in lock, then the step, then 200 cycles;
9. run 1, the whole transistor top closed loop: vc and C1 from the lock point, qflip = not
   sense, the reference's first edge on the first feedback edge of the closed deck itself (its
   first 10 ns run once with the reference held back: the divider's first state comes out of
   the operating point, and at ff the open-loop deck's gave another one), the step at the
   second reference edge, then 40 reference cycles (`--cycles`); beside it, the drift run:
   the same deck, start, length and reference timing with the pump off, no reference and vc
   held at the start vc by its source for the whole run, on sqc_top_drift (the top without the
   divider past its first stage and without the PFD; below): the oscillator's frequency in
   each of run 1's reference periods less the model's curve at that vc (its free-running
   offset as its bias settles after the start), and the current the vc port takes from the
   holding source;
10. the model (model/sqc_pll.py, start_step_response) fed the blocks measured above: I_cp and
    the up and down currents over vc (1), R1, C1 and C2 plus c_port (2, 5), the top's tuning
    curve (4, 6) with its slope about the lock vc scaled to the running oscillator's gain (5),
    the divider's delay (7) and the PFD's reset pulse in lock (8); it starts as run 1 does
    (vc at the start vc, its first feedback edge on its first reference edge, the step one
    edge later) and is fed the drift run's frequency offset and port current, period by
    period (design note: the step agreement: the running oscillator and its drift).

Step: 400 ps, the reference early (the plan asks for at least 0.4 ns). Offsets are fb - ref at
the PFD's pins, taken at every reference edge (nearest feedback edge, crossings at VDD/2).

Figures (each names its run: 1 the transistor run, 2 the settle-form run):
- step_ps: the step.
- f_err_ppm (rows lock_typical at tt, lock_frequency), pfd_err_ps (lock_phase): over the last
  16 reference cycles of the run that covers the settling: the transistor run where the settle
  form says the step settles within it, else the settle form (f_err_src, pfd_err_src). At
  400 ps the settling takes longer than the 40 transistor cycles that fit the budget, so they
  come from run 2.
- power_mw (row power, tt): the loop's supply over the transistor run's last 16 cycles
  (power_src = 1).
- step_err_pct (row step_agreement): the largest difference between the model's and the
  transistor run's responses at the 41 reference edges from the step on (the step's edge and
  40 cycles after it), each less its offset before the step, as a share of the step.
- tr_slips (feedback minus reference edges in run 1, 0 when no cycle is lost), tr_sign_ok
  (vc's mean over the 10 cycles after the step moves the way the step asks, tr_vc_move_mv, and
  the offset falls below half the step within the run), tr_f_err_ppm, tr_pfd_err_ps,
  tr_last_ps, tr_vc_exc_mv (vc's largest excursion from its value before the step): run 1's count and correction. tr_drift_mhz: how far the oscillator's
  frequency against the model's curve (at the vc it had, cycle by cycle) moved over run 1: its
  bias still settling after the start (design note: lock bench: the oscillator's bias settles
  for 300 ns). open_drift_mhz: the same over the drift run, open_at_step_mhz its offset at the
  step's edge, port_first_ua and port_last_ua the vc port's current in its first and last
  period: what the model is fed.
- step_err_still_pct (the model from the same start without the drift run's figures),
  step_err_settled_pct (the model settled in lock at the lock vc, the bench's earlier form),
  step_err_curve_pct (that, on the curve's own slope): the same measure, for the design note.
- set_settle_cycles (cycles after the step until the 16-cycle frequency error stays within
  100 ppm), set_vc_exc_mv, set_vc_ripple_mv (peak to peak over the last 16 cycles),
  set_static_ps (the settle form's offset in lock), form_err_pct (run 2 against run 1 as
  step_err_pct): run 2.
- The blocks: band, window, vc_lock_v, vc_start_v, f_open_ghz, open_runs, load_ratio, kvco_mhz_v
  (the running oscillator's gain), kvco_curve_mhz_v (the curve's slope at the lock vc),
  k_step_mhz_v, port_drift_mhz_us (the vc port run's drift before its step), icp_ua, r1_kohm, c1_pf, c2_pf, c_port_pf,
  div_delay_ps, t_rst_ps, ref_delay_ps (source to PFD), tr_pre_ps (run 1 before the step),
  fb_first_ns and fb_open_ns (the first feedback edge of the closed deck and of the last
  open-loop run), sense.
- tr_cpu_s (run 1 and the drift run beside it) and cpu_s (the whole bench).

**Solver, saved vectors and CPU** (issue: the sign-off run in three quarters of its CPU; design
note: the lock and settle benches' CPU). lock.sp runs on ngspice's KLU solver (`.options klu`;
a transient deck: KLU stays out of the .noise decks), saves only the vectors loop_lib.top_run
reads (loop_lib.TOP_VECTORS) and prints each run's profile in its log (`rusage all`: time
points, iterations, load, factor and solve times); settle.sp, the settle form, likewise. No row,
run, corner, step or step length changed; the largest time step stays 5 ps (50 points a 4 GHz
cycle). Where the CPU goes (ss, cfdb5cf): the closed and the drift run 343 and 364 CPU-s of the
bench's 966, each 67,708 time points (the 5 ps step sets them) at 3.7-3.8 Newton iterations a
point, the devices' load 70 % of the run, the operating point 2 % (6,282 iterations, 7 s); the
first run 18 s, the two open-loop runs 31 and 26 s (a third of each its operating point), the
settle form 26 s. Side by side on the ss closed run's deck (the benches' ngspice(), one core
each) Sparse took 488.3 s and KLU 367.3 s (-25 %).

Tolerance (benches/values_table.py, TOLERANCE) for a change that must not move the figures
(the solver, the saved vectors, the time points):
- step_err_pct within 1 point of percent: 4 ps at the 400 ps step, against the row's 20 % and
  the 7-16 % by which the model and the transistors differ; a solver moves the transistor
  run's edges by hundredths of a ps (KLU against Sparse: 0.004 ps at ss, 0.014 ps at ff), a
  changed start (another divider state, another lock point) by several points.
- f_err_ppm within 10 ppm: a tenth of the rows' 100 ppm. It comes from the settle form's last
  16 cycles, whose offsets still wander by about 1 ps peak to peak at ff 200 cycles after the
  step (10 ppm is 1.28 ps over the 16 cycles), so it moves with any change of time points.
- pfd_err_ps within 5 ps: 5 % of the row's 100 ps, about the settle form's edge resolution at
  its 50 ps largest step.
- power_mw within 0.5 %: the supply's mean over 16 cycles; 0.1 mW of the 40 mW limit.
- tr_slips and tr_sign_ok exactly: a count and a sign.

Before and after, by corner. Before: the sign-off run of fcc945c on this machine
(2026-12-22, Sparse; in brackets the same commit's earlier run, doc/benches.md, "The sign-off
run's CPU on one machine"). After: `SQC_CORNER=c python3 benches/lock.py` at 8c40fd7 (tt, ff) and
cfdb5cf (ss; KLU alone, both decks still saving all they saved before), beside
other sessions' runs, so each bench's CPU moves with the machine's load by some 10 %:

| corner | f_err_ppm | pfd_err_ps | power_mw | step_err_pct | tr_slips, tr_sign_ok | tr_cpu_s | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 0.289 / 0.289 | 1.15 / 1.15 | 20.822 / 20.822 | 11.34 / 11.34 | 0, 1 / 0, 1 | 963.4 (880) / 789.7 | 1,189 (1,082) / 1,013 |
| ss | 1.332 / 1.332 | 1.97 / 1.97 | 17.832 / 17.832 | 15.60 / 15.60 | 0, 1 / 0, 1 | 1,042.7 (909) / 705.5 | 1,289 (1,133) / 966 |
| ff | 1.693 / 7.276 | 32.70 / 32.69 | 24.641 / 24.641 | 7.07 / 7.08 | 0, 1 / 0, 1 | 1,030.3 (876) / 783.9 | 1,278 (1,104) / 1,043 |

Every other figure the bench prints is the same to its printed digits at tt and ss but
set_static_ps at tt (-11.17 / -11.18); at ff the settle form's set_vc_ripple_mv 10.320 /
10.107, form_err_pct 29.01 / 28.98, step_err_curve_pct 38.61 / 38.62, tr_last_ps -230.47 /
-230.48, tr_pre_ps -17.03 / -17.02. f_err_ppm at ff moved by 5.6 ppm, inside its 10: the
settle form's offsets over its last 16 cycles wander by 1.05 ps peak to peak in both runs
(means -32.19 / -32.09 ps), and the 16-cycle frequency reads the wander's slope, 0.22 ps then
0.93 ps over the span.

Side by side, so that the machine's load is the same for both: fcc945c's bench from a copy of
that commit (`git archive fcc945c`, the same extraction) and 8c40fd7's, `SQC_CORNER=c python3
benches/lock.py` in each at once (2026-12-22, 18:54-19:48). Every figure as in the table above
(at ss all the same, at tt all but set_static_ps, at ff as listed); the same runs again at
8c40fd7 gave the same figures:

| corner | tr_cpu_s fcc945c / 8c40fd7 | cpu_s fcc945c / 8c40fd7 | change of cpu_s |
|---|---|---|---|
| tt | 923.8 / 743.3 | 1,151.8 / 958.4 | -16.8 % |
| ss | 1,030.8 / 741.7 | 1,303.7 / 991.9 | -23.9 % |
| ff | 1,072.7 / 866.4 | 1,325.9 / 1,128.8 | -14.9 % |
| all | 3,027.3 / 2,351.4 | 3,781.4 / 3,079.1 | -18.6 % |

**The drift run's top** (issue: the sign-off run in three quarters of its CPU; design note:
lock bench: the drift run on a smaller top, and the time steps it must keep). With the pump off,
no reference and vc held, the divider past its first stage and the PFD reach nothing that the
drift run reads (the oscillator's frequency, vc and the holding source's current). The drift run
therefore runs on sqc_top_drift. loop_lib.drift_top writes it from spice/sqc_top.spice on every
run, as the top wires it, and keeps every instance that loads the tanks, the buffers' outputs,
vc or the bias: the oscillator, bias and bandgap, both buffers, the divider's first stage (the I
predriver's load, as the dummy is Q's), the dummy, the rotation sense, the peak detector, the
I/Q detector, the pump and the filter. It holds fb and d16 low and the PFD's outputs in the
reset state. That takes out 89 of the top's 432 MOSFETs and 495 of its 2,860 equations.
loop_lib.lock_deck puts sqc_top_drift on lock.sp's top card for that run alone. The drift run
keeps the closed run's reference timing (its sources are off, but their corners put the closed
run's breakpoints into its time steps): without them it lost about 1,000 time points, and the
oscillator read 28-40 kHz lower on the mean (the 5 ps trapezoidal rule's own frequency error
moves with the steps). With them it has the closed run's time points to the point. The closed
run, its top, its 5 ps largest step, N_TR and every row are unchanged.

Tolerance: as above. The drift run feeds the model only, so the rows that can move are
step_err_pct (within 1 point) and none of the others (they come from runs 1 and 2). Against
e848496's drift run, the oscillator's frequency moved window by window by -2.2 to +7.2 kHz at
tt, +1.2 to +15.4 kHz at ss and -9.7 to +28.5 kHz at ff, against a drift of 8.8 / 2.1 /
12.8 MHz over the run. The port's current moved by -0.16 / +0.04 / -0.28 uA in the first
period (in e848496 dn latched there, on the first feedback edge, and the pump's switches shared
charge onto vc) and by 0.04 uA at most after it.

| corner | step_err_pct | other rows | port_first_ua | drift run: CPU-s, iterations x equations | closed run: CPU-s (same work) | drift / closed CPU-s | tr_cpu_s | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 11.37 / 11.38 | the same | -1.440 / -1.598 | 419.4, 262,272 x 2,860 / 304.0, 267,766 x 2,365 (-15.6 %) | 396.6 / 368.0 | 1.057 / 0.826 | 781.5 / 675.2 | 958.3 / 851.8 |
| ss | 15.60 / 15.50 | the same | -0.579 / -0.541 | 398.0, 264,254 x 2,860 / 359.7, 261,393 x 2,365 (-18.2 %) | 386.1 / 439.4 | 1.031 / 0.819 | 754.1 / 801.8 | 956.8 / 1,009.2 |
| ff | 7.21 / 7.08 | the same | -0.816 / -1.098 | 422.8, 267,161 x 2,860 / 376.4, 270,321 x 2,365 (-16.3 %) | 455.5 / 436.1 | 0.928 / 0.863 | 844.4 / 816.7 | 1,065.2 / 1,049.5 |

Before: the sign-off run of e848496 on this machine (lock/C/command.log and the runs' logs).
After: `signoff sim signoff/sanquadclock.toml lock --corner C --out build/signoff/lock_C` at
5e2e276 (ff at 79cc913, the same benches), one corner after another, beside other sessions'
benches on the same machine (2026-12-22/23, 23:38-00:18 UTC). The closed run did the same work
as before (the same time points and iterations), yet its CPU-s moved by -7 / +14 / -4 % (tt /
ss / ff), so the machine's load, not the work, set the benches' CPU-s here. The drift run's iterations times
equations fell by 16-18 %. Its CPU, paired: e848496's drift deck at each corner (as its
sign-off run wrote it; the rerun's waveform is that run's to the last digit) and the new one
(5e2e276's, from the runs above; likewise), side by side through the benches' ngspice()
(2026-12-23, 00:17-00:41 UTC, one corner after another):

| corner | analysis CPU-s | devices' load, s | transient iterations | operating point, iterations |
|---|---|---|---|---|
| tt | 405.3 / 354.8 (-12.5 %) | 289.1 / 254.2 | 259,934 / 261,208 | 2,338 / 6,558 |
| ss | 392.8 / 316.3 (-19.5 %) | 280.2 / 226.4 | 257,697 / 257,217 | 6,557 / 4,176 |
| ff | 364.9 / 307.6 (-15.7 %) | 259.9 / 220.2 | 261,770 / 264,433 | 5,391 / 5,888 |
| all | 1,163.0 / 978.7 (-15.8 %) | 829.2 / 700.8 | | |

About 60 CPU-s a corner, 6 % of the bench. The 89 MOSFETs taken out are a fifth of the top's
but take less than a fifth of its load: the PFD is static in the drift run, and the divider's
later stages switch at 2 GHz and below. The drift run's CPU against the closed run's beside it
in the bench (0.93-1.06 before, 0.82-0.86 after) overstates the cut: the two runs do not share
the machine's load minute by minute. The settle and model benches share loop_lib but none of
this; at tt (`signoff sim signoff/sanquadclock.toml settle --corner tt`, and model, at 7c6bd91)
they print every figure as e848496's sign-off run did (cpu_s 233.4 / 214.0 and 190.1 / 170.9,
the machine's load again).

## settle

Acquisition from the worst residue that the band search leaves. Deck benches/settle.sp (the
settle form: behavioural oscillator and divider, transistor sqc_pfd, sqc_cp at code 4 and
sqc_lpf, the reference through 50 Ohm and the kit's inverters as in the lock bench); driver
benches/settle.py (`--plot PNG`: the slower run's vc and edge offset). The committed
doc/img/settle_tt.png: `SQC_WORKERS=2 SQC_CORNER=tt python3 benches/settle.py --plot
doc/img/settle_tt.png` at 5265c69 on the drawn core's extraction, 2026-12-21 (lock_us 0.832 from the run
starting 41.1 MHz below 4.0 GHz in band 6, as in the CI rehearsal; f_err_ppm 0.60; 653 CPU-s).

In one script, at the bench's corner: the pump's window; the vc that the filter's force holds
(lpf_z.sp); the band search with vc there (as in the lock bench); the band step (the larger
step to the picked band's neighbours at that vc); the band's tuning curve; the divider's delay;
the capacitance the oscillator puts on vc (vc_port.sp, as in the lock bench). The worst
residue is half the band step plus one count of the search (4.0 GHz / 256: 128 reference
cycles of the /16 tap). The behavioural oscillator's curve is shifted so that at the forced vc
it runs that residue above 4.0 GHz (run pos) or below it (run neg). Each run holds vc forced with the pump off for
0.3 us, then releases it for 4.5 us (a run not locked by then is run again for 8 us); the
oscillator's phase starts at half a feedback cycle. Its tuning curve covers 0.1 V to VDD - 0.1 V,
since the acquisition can take vc past the window.

Figures: lock_us (row settle_time): the worse of the two runs' lock times, from release to
the last reference edge whose feedback edge lay more than 100 ps away (the last 32 edges must
all be inside); lock_pos_us, lock_neg_us; f_err_ppm (the worse run's last 16 cycles);
residue_mhz, band_step_mhz, count_mhz, band, f_force_ghz, v_force_v, the window, div_delay_ps,
c_port_pf, vc_end_pos_v and vc_end_neg_v (where each run locked), cpu_s.

**Solver, saved vectors and CPU** (issue: the sign-off run in three quarters of its CPU; design
note: the lock and settle benches' CPU). settle.sp runs on KLU (`.options klu`), saves only
the five vectors loop_lib.behav_run reads (loop_lib.LOOP_VECTORS; it saved all 603, some 340 MB
a run) and prints each run's profile (`rusage all`). No run, corner or step length changed;
the largest time step stays 100 ps. Each acquisition run takes 70,000-74,000 time points (1.36
a 100 ps all through: the PFD's and the pump's edges every cycle) at 3.6-4.6 iterations a point,
45-56 CPU-s; the rest of the bench's ~280 CPU-s is the blocks' own benches (pump, filter, band
search, the 17-point tuning curve, divider, vc port). On the ss run pos's deck, side by side:
Sparse 48.0 s, KLU 44.5 s; KLU 43.0 s, KLU with `.save` 42.0 s (the same points and iterations).

Tolerance (benches/values_table.py): lock_us within 2 %. The lock time counts whole reference
cycles (8 ns, 0.8-1.1 % of 0.70-0.97 us) to the edge after the last offset past 100 ps, and
the offsets approach the threshold by a few ps a cycle, so a change of time points or solver
may move it by a cycle; 2 % allows that, and is 0.2 % of the row's 10 us.

| corner | lock_us | lock_pos_us | f_err_ppm | cpu_s |
|---|---|---|---|---|
| tt | 0.840 / 0.840 | 0.680 / 0.696 | 0.47 / 0.24 | 310.5 (272) / 276.9 |
| ss | 0.968 / 0.968 | 0.936 / 0.928 | 4.73 / 3.17 | 320.7 (265) / 269.7 |
| ff | 0.704 / 0.704 | 0.624 / 0.624 | 84.41 / 0.02 | 339.8 (295) / 286.6 |

Before: the sign-off run of fcc945c on this machine (2026-12-22; in brackets its earlier run,
section "The sign-off run's CPU on one machine"). After: `SQC_CORNER=c python3
benches/settle.py` at 8c40fd7, beside other sessions' runs (the bench's CPU moves with the
machine's load by some 10 %, more than the 3 % the cut takes off it). Every other figure is the
same. lock_pos_us (no row: the row takes the slower run) moved by one cycle at ss and two at
tt: at ss its edge 116 read 100.297 ps with Sparse and 99.888 ps with KLU. f_err_ppm (no row)
at ff comes from run pos, whose offset in lock wanders by 25-40 ps peak to peak over 50 cycles
with either solver; with KLU it came to rest about 500 cycles after release, with Sparse it
still wandered over the last 16 cycles (design note: the lock and settle benches' CPU).

Side by side, as in the lock bench (fcc945c's bench from a copy of that commit beside
8c40fd7's, `SQC_CORNER=c python3 benches/settle.py` in each at once, 2026-12-22, 19:14-20:02):
the figures as in the table above (and vc_end_pos_v 0.4818 / 0.4819 V at ss, 0.6396 / 0.6406 V
at ff, the runs pos), cpu_s 288.6 / 287.2 at tt, 293.2 / 285.6 at ss, 296.3 / 287.0 at ff:
878 / 860 CPU-s, -2 %. The two acquisition runs are a third of the bench, and the cut takes
about a tenth off them.

## model

A command bench with every leaf of the loop in `cell` (benches/model.py; decks
benches/model_*.sp). It measures the blocks at its corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, then runs the phase-domain model (model/sqc_pll.py, sqc_vco_noise.py,
sqc_lock.py). Every noise figure is an estimate.

The runs go side by side in three stages (qvco_lib.run_parallel; every ngspice run still takes a
machine-wide slot): the pump and the band's curve, the divider and the bias cell; then, at the
lock point, the filter, the vc port, the PFD, the pump's noise, the oscillator's noise and the
pushing (on the bias cell's core current); then the buffer (on the oscillator's tank swing).
No run reads another's files. At tt every printed figure is the same to the last digit as with
the runs one after the other (`signoff sim -j 6 --out build/signoff/m_model
signoff/sanquadclock.toml model --corner tt` against the same command's run on bc8569a's tree,
whose benches and cells are 20dc25a's; 564 against 709 CPU-s, on a machine whose speed varied
that day; the pushing then ran in the third stage), and at ff the same against the model job of
the CI rehearsal of 8d4cdd9 (`signoff sim -j 6 --out build/signoff/m_model2 ... --corner ff`,
the pushing in the second stage). Design note: the segmented search's simulation cost, and the CI that ran out of time.

Blocks measured:
- pump: up and down current against vc (pfdcp_lib.cp_currents, 20 mV steps), its 2 %-match window
  (`window_lo_v`, `window_hi_v`) and I_cp at the lock point (`icp_ua`);
- oscillator: the logic's band search at vc forced mid-window (osc.band_search: binary search
  over 16 bands, then the nearer of the two final bands; `band`, `band_step_mhz` between those
  two, `search_runs`), the band's tuning curve at 7 points across the window (osc.tuning), the lock point (`vc_lock_v`) and the local
  K_VCO there and its lowest and highest over the window (`kvco_lock_mhz_v`, `kvco_min_mhz_v`,
  `kvco_max_mhz_v`; each segment's slope `kvco_seg<i>_mhz_v` at its middle `vc_seg<i>_v`);
- filter: the admittance at vc from 1 kHz to 1 GHz (lpf_z.sp, pfdcp_lib.filter_rc), fitted with
  j w C2 + 1/(R1 + 1/(j w C1)) (`r1_kohm`, `c1_pf`, `c2_pf`); the oscillator's vc port
  (loop_lib.vc_port, as in the lock bench: vc stepped by 20 mV on the oscillator alone, the
  charge over the step) adds its capacitance to C2 in the model (`c_port_pf`); the same run
  gives the running oscillator's gain at the lock point, and the loop's gains and the lock
  time's curve are the curve's scaled by its ratio to the curve's slope there
  (`kvco_run_ratio`: 0.880-0.905 at the lock bench's lock points at tt, ss and ff, 0.895 at
  the model bench's at ss; design note: the step agreement: the running oscillator and its
  drift; the curve's own slopes are `kvco_curve_lock_mhz_v`, `kvco_curve_min_mhz_v`,
  `kvco_curve_max_mhz_v`);
- divider: the divider bench's nominal run (its deck, 4 GHz at the I predriver's common mode and
  swing, a seeded start state, with every stage's node saved): its delay, oscillator edge to fb
  (`t_div_ps`), and, traced back from the last fb edge, each stage's edge and its slew at the
  switching point (`div_<stage>_slew_mv_ps`; a CML pair's zero crossing, a CMOS node's vdd/2).
  The stages on that path: the two divide-by-2s (d1, d2), CML to CMOS (y, ck1), and in the TSPC
  divide-by-8 qb1, c2, qb2, d16, n23, qb3, qf, fb. model_div_noise.sp holds one instance for
  each, its input held by noiseless sources where its output crosses its switching point (the
  CML slave in track with its data held balanced; each CMOS node's input found by a slow
  up-and-down ramp, the mean of the two crossings), its output loaded as in the divider; .noise
  at that output is the stage's own noise (`div_<stage>_vn_mv`, integrated from 10 kHz to the
  edge's own bandwidth 0.35/t_r, t_r = 0.8 swing/slew). Each stage's edge jitter is v_n/slew
  (`div_<stage>_fs`); `div_edge_fs` the root sum of squares over the twelve;
- output buffer (model_buf_noise.sp): the I buffer (sel low, the divider's first stage on its
  predriver, 50 fF a side) on a sinusoid at the tank's common mode and swing at the lock point
  (from the ISF run) gives each stage's slew at its crossings; at rest each stage sits balanced
  on its own AC-coupled bias, and .noise at pp-pn (inputs held) and at op-on of a second buffer
  whose output stage's gates are held at their bias are each stage's own noise: `buf_pre_fs`,
  `buf_out_fs` (with `_vn_mv`, `_slew_mv_ps`), `buf_edge_fs` their root sum of squares;
- pushing (model_push.sp): the oscillator at the lock band and vc on its bias cells, four 21 ns
  runs from the 'lag' start, frequency over 32 cycles from 10 ns: -+2.5 uA (5 % of the unit)
  added into vbn's diode, vbn being the gate of the core current source and of sqc_vref's ladder
  (`push_ref_mhz_ua`, and over the change of vbn `push_vbn_mhz_v`), then the core current alone
  -+5 % of 36 units, drawn from the core's bottom node beside its source (`push_core_mhz_ma`);
- bias noise (model_bias_noise.sp): .noise at vbn of sqc_bgr into sqc_bias, and of sqc_bias
  with vbg held noiseless: the bias cell's own (`bias_noise_<f>_nv`) and, by difference, the
  bandgap's (`bgr_noise_<f>_nv`; its own output `vbg_noise_<f>_nv`); the core current source as
  sqc_qvco has it (the core-current DAC sqc_idac at the corner's amplitude code, or the first
  cut's mirror XMcs) with its gate held at vbn and its drain at 0.5 V (the core's bottom node,
  `vnbot_v`): its current (`i_core_ma`, the size of the pushing step) and .noise of it;
- PFD: the reset pulse with the pump as load and edges through 50 Ohm and a kit inverter
  (model_pfd.sp, `t_rst_ps`) and its output's edge rate; .noise of the up driver held at its
  trip point, integrated, over that edge rate: the jitter of one stage (`pfd_stage_fs`);
- pump: .noise of the output current at the lock point's vc with both switches on the output,
  and with both on the dummy (model_cp_noise.sp);
- oscillator, on its bias cells (sqc_bgr into sqc_bias, as the tuning curve and the top have
  them): one transient at the lock point (model_isf.sp, 1.25 ps steps) with a kick pair of
  4 fC every 6 1/24 cycles from 16 ns (I's tank, then Q's a quarter period later, at the same
  phase of its own cycle, so the pair moves the common phase alone): each kick's phase step,
  from line fits of I's and Q's crossings before and after it, gives h(x) (`isf_points` of
  them); the same run gives the power (`vco_power_mw`), f_o and the tank and tail voltages at 16
  instants of a cycle; at each, .noise of the oscillator with the tank nodes held (the tail
  nodes held through 1 H, so that they see their own network at 4 GHz) reads the differential
  noise current into I's tank at 4 GHz (white) and at 1 kHz and 1 MHz (flicker)
  (model_osc_noise.sp).

Model and figures:
- G(s) = (I_cp/2 pi) Z(s) (2 pi K_VCO/s)/N exp(-s (t_div + T_ref/2)); the bandwidth is its
  unity-gain frequency and the margin 180 deg + arg G there, at the lowest and at the highest
  local K_VCO over the window: `bw_mhz` and `pm_deg` are printed at both (each is judged, so the
  worse of the two meets both bandwidth rows; second plan review, case 2), and as
  `bw_kmin_mhz`, `bw_kmax_mhz`, `pm_kmin_deg`, `pm_kmax_deg`, with `bw_lock_mhz`, `pm_lock_deg`
  at the lock point.
- Noise at the output by source (model/sqc_jitter.py), each shaped by its transfer: reference
  (-130 dBc/Hz at 10 kHz, -150 dBc/Hz from 1 MHz at 125 MHz, an assumption the datasheet states,
  times N); PFD (four stages a path, two paths a cycle, white, sampled at f_ref); pump (the
  on-state density gated by the reset pulse and folded from every harmonic of f_ref, with the off
  state); divider (its own stages' `div_edge_fs`, one edge a reference cycle, white, sampled at
  f_ref); R1 (4kTR1 onto vc); oscillator (ISF and the sources at the cycle's bias points, both
  cores; through 1/(1+G)); buffers (`buf_edge_fs` at two edges a 4 GHz cycle, white, one-sided
  density 2 sigma_theta^2 / 2 f_o, after the loop); and through the measured pushing, as
  frequency noise k^2 x(f)^2, phase k^2 x^2 / f^2, shaped as the oscillator's own: the bandgap
  (`bgr`) and the bias cell (`bias`), each its spot noise at vbn times `push_vbn_mhz_v`, and the
  core current source (`idac`: the second cut's core current source or DAC stands here) times
  `push_core_mhz_ma`. `jitter_ps` is the rms from 10 kHz to 40 MHz at 4.0 GHz; `jit_<source>_fs`
  and `share_<source>_pct` (of the variance) each source's part, and `jitter_div_fs`,
  `jitter_buf_fs`, `jitter_bgr_fs`, `jitter_bias_fs`, `jitter_idac_fs` the new sources' parts
  under the names the issue gives them. Every one is an estimate: a trip-point .noise counts a
  CMOS node's slow noise with its static gain (as the PFD's figure does), and the pushing is a
  DC slope, taken as flat over the jitter band (sqc_vref's taps and vbn filter above ~50 MHz).
- `vco_pn_1mhz_dbc`: the free-running oscillator at 1 MHz; `vco_fom_db`: 20 log(f_o/df) - L(df) -
  10 log(P/1 mW) at df = 2 MHz, the normalisation of the reference design's comparison table (A
  Phase-Noise Reduction Technique for Quadrature LC-VCO with Phase-to-Amplitude Noise Conversion,
  Figure 11.3.6).
- `lock_us`: reset to lock through the logic's sequence (its counts as rtl/ has them; a cold start
  adds the reset hold after the supply, RESET_AFTER_SUPPLY_US, which this figure does not count):
  BIAS_WAIT 1 us, two sense reads 8 reference cycles apart (10 cycles), five search steps (8
  cycles of settling after the band change, 128 of counting and 6 of synchronisers and
  handshake each), then the acquisition: the cycle-by-cycle loop
  (sqc_pll.simulate: tri-state PFD with the measured reset pulse, the pump's measured currents
  against vc, the band's measured curve) released from mid-window with the worst residue a search
  leaves (half a band step plus one count, 15.6 MHz) of either sign and two reference phases,
  until the lock detector would declare lock: for 128 cycles running, the cumulative fb - ref
  count (sampled half a reference period after each reference edge) unchanged and no up XOR dn
  pulse (the edge offset) as wide as the detector's 100 ps delay; past 1024 cycles the logic
  stops with LOCK_TIMEOUT, the cold start never locks and the bench exits with an error after
  printing its other figures. `lock_*_us` give the parts; `lock_worst_residue_mhz` the residue
  and `fine_up_mhz`, `fine_down_mhz` the band's tuning from mid-window to the window's ends.
- `cpu_s`: CPU seconds of the ngspice runs and the model.

`python3 benches/model.py --plot PNG` also draws the phase noise by source
(doc/img/phase_noise_tt.png at tt: `make plots`). The committed plot: `SQC_WORKERS=1 make plots`
at d027c3e on the drawn core's extraction, 2026-12-21 (jitter_ps 1.361, bw_mhz 2.028 and 2.417,
pm_deg 55.32 and 54.26, lock_us 8.6; 217 CPU-s), the figures of `SQC_WORKERS=1 signoff sim
signoff/sanquadclock.toml model --corner tt` at the same commit (213 CPU-s; at ss 1.780 ps,
193 CPU-s). The bias cell's own noise through sqc_vref takes 88 % of the variance at tt and 85 %
at ss (design note: the bias reference's noise takes the jitter figure through sqc_vref).

**CPU and tolerance** (issue: the sign-off run in three quarters of its CPU). The oscillator's
transient decks (model_isf.sp, model_push.sp, vc_port.sp) take ngspice's KLU solver
(`.options klu`); their operating points took the same steps (dynamic gmin, then true gmin) and
read the same under both solvers at every corner. The decks that run .noise (model_osc_noise,
model_cp_noise, model_pfd_noise, model_bias_noise, model_div_noise, and model_buf_noise, whose
transient shares its deck) keep Sparse, since KLU breaks .noise, and so does model_pfd.sp, which
holds the PFD's reset loop (design note: KLU left the PFD's reset loop in a false operating
point). vc_port.sp saves and writes only what its driver reads (the I tank's difference for the crossings, the vc source's current and its charge): every node's
vector, kept at each of its 19,630 time points and written to port.raw (15 MB), took 12 of the
run's 67 s of ngspice time at tt. And its control section ends with `quit`: its `.meas` cards
made batch-mode ngspice run the transient a second time after `.endc`, and the driver read the
windows' crossing times from that second run (design note: the vc port's transient ran twice).
No row, sample, corner, time step or stop time changed.

The bench's figures after such a change must stay within: `jitter_ps` 2 %, `bw_mhz` 1 %,
`pm_deg` 0.5 deg, `lock_us` 2 % (benches/values_table.py TOLERANCE). Each bound is a small part
of the row's margin to its limit on fcc945c (jitter 0.87-0.92 ps against 1.5; the low bandwidth
1.570 MHz at ss against 1.5, where 1 % is a quarter of the margin; the margin 52.3 deg at ff
against 50; lock 9.0-9.4 us against 20), and each is wider than what a change of solver or of
saved vectors can do to the measured blocks, and than the vc port's one-run figures do (the
running gain within 0.3 %, and the bandwidth with it).

Measured by hand (`SQC_CORNER=<c> python3 benches/model.py`, 2026-12-22) on the same machine:
fcc945c (a `git archive` copy with this worktree's build/extracted), db08959 (KLU and the saved
vectors; KLU in model_pfd.sp too there, since taken out: its figures the same, 3.2 against 3.0
CPU-s), each pair started together, and 54fd2f3 (vc_port in one run). At db08959 every printed
figure was fcc945c's to its sixth digit (144 lines; `jit_vco_fs` 66.7651 / 66.7652 at ss the
largest move); at 54fd2f3 the running gain's ratio `kvco_run_ratio` moves by +0.14 / +0.007 /
+0.26 % at tt / ss / ff and the loop's figures with it:

| corner | figure | fcc945c | 54fd2f3 | change | tolerance |
|---|---|---|---|---|---|
| tt | jitter_ps | 0.87474 | 0.874113 | -0.07 % | 2 % |
| tt | bw_mhz (kmin / kmax) | 1.63643 / 1.93889 | 1.63841 / 1.94125 | +0.12 / +0.12 % | 1 % |
| tt | pm_deg (kmin / kmax) | 55.0109 / 54.9693 | 55.0135 / 54.966 | +0.003 / -0.003 deg | 0.5 deg |
| tt | lock_us | 9.112 | 9.112 | 0 | 2 % |
| ss | jitter_ps | 0.924011 | 0.92399 | -0.002 % | 2 % |
| ss | bw_mhz | 1.56965 / 1.78632 | 1.56974 / 1.78643 | +0.006 / +0.006 % | 1 % |
| ss | pm_deg | 56.5434 / 55.8735 | 56.5432 / 55.8731 | -0.0002 / -0.0004 deg | 0.5 deg |
| ss | lock_us | 9.376 | 9.376 | 0 | 2 % |
| ff | jitter_ps | 0.903751 | 0.902313 | -0.16 % | 2 % |
| ff | bw_mhz | 1.67247 / 2.0338 | 1.67602 / 2.03825 | +0.21 / +0.22 % | 1 % |
| ff | pm_deg | 52.2741 / 53.4471 | 52.2924 / 53.4542 | +0.018 / +0.007 deg | 0.5 deg |
| ff | lock_us | 8.984 | 8.976 | -0.09 % | 2 % |

| corner | cpu_s fcc945c | db08959 (KLU, saved vectors) | 54fd2f3 (and one vc port run) |
|---|---|---|---|
| tt | 245.8 | 226.4 (-7.9 %) | 193.0 (-21.5 %) |
| ss | 227.6 | 207.0 (-9.1 %) | 182.5 (-19.8 %) |
| ff | 267.5 | 247.0 (-7.6 %) | 214.6 (-19.8 %) |
| sum | 740.9 | 680.4 (-8.2 %) | 590.1 (-20.4 %) |

The sign-off run of fcc945c on this machine read fcc945c's figures above (231.5 / 232.3 / 263.7
CPU-s); `signoff sim signoff/sanquadclock.toml model --corner ss` at 930004d read 54fd2f3's
figures at ss above in 186.6 CPU-s. By step at tt (the steps alone through the bench's own functions, Sparse against
KLU): the ISF transient with its noise deck 70.9 -> 62.0 CPU-s (ngspice's own count: 42,281
time points, 70 % of its time in the devices' load, which KLU does not touch); the pushing runs
27.2 and 23.9 against 27.6 (no cut measured); the vc port 63.3 (Sparse, every vector), 67.7
(KLU), 52.3 (its vectors cut), 31.3 CPU-s (one run); the PFD deck 3.2 against 3.0. The rest of
the bench is not its own decks: the oscillator bench's band search and tuning curve (osc.sp,
about 50 CPU-s) and the divider's run. loop_lib.vc_port serves the lock and settle benches too:
their vc port runs take the same cut, and the lock bench reads the one-run running gain.

## rtl

The calibration logic (rtl/, top sqc_logic) in five cocotb benches on Icarus (tb/test_seq.py,
test_band.py, test_trim.py, test_lock.py, test_regs.py), driven by benches/rtl.py, a command
bench with `no_corners`: RTL has no SPICE corner, and the plant's tt, ss and ff tables all run
in the one run. Before the benches it lints the RTL (`verilator --lint-only -Wall`), synthesises
it with Yosys (`read_slang`, `synth`, `check -assert`) and compares the generated tail-map
package with spice/sqc_tail_map.txt; `make rtl` does the same and prints the cell count.

**The plant.** The benches close the logic's loops around model/sqc_plant.py, stepped once a
reference period (8 ns) by tb/sqc_tb.py, which turns each period's edges into the DUT's inputs
at 1 ps resolution and reads the DUT's controls back for the next period:
- the QVCO's band table f(band, vc) and local K_VCO: a tank-capacitance model through the lock
  bench's lock point (band, vc, 4.0 GHz), the osc bench's K_VCO at the window's ends and middle,
  and beta (the capacitance of a band step) fitted to range_low and range_high (within 0.5 %);
- the divider taps: fb and d16 edges from the oscillator's phase, with Gaussian jitter on
  request, a fixed tap frequency (R5), fb held off frequency (R6), or no tap at all;
- the PFD (up set by ref, dn by fb, both reset by the corner's reset pulse), the pump and a
  type-II filter (I_cp R1 from the pfdcp bench, C1 from the plan's f_c, C2 = C1/20), with an
  optional static offset (a pump mismatch: the loop settles with up XOR dn that wide);
- the detector: dec = (-s p e + o + n > 0) over the segmented trim's 10-bit code {c, f}:
  e = k (m + s_c (c - 8) + s_f (f - 32)), the I/Q coupling k (row iq_per_pct_tank_c: 6.887 /
  10.79 / 5.178 deg per % at tt / ss / ff) times the tanks' difference, m the main tanks'
  mismatch (% of C_m; a case gives it, or the untrimmed error m k), s_c = 0.40 % a coarse code
  and s_f = 0.0175 % a fine code (plan values: 0.121 / 0.189 / 0.091 deg a fine code, beside
  the row trim_step_flip's 0.126 / 0.188 / 0.093); s the chop sign, p the output order, o the
  offset after the multiplier, n Gaussian (0.17 deg). The phase term's sign is the design's
  (the iq bench's DIR = 1): below the null chop 0 decides 1 and chop 1 decides 0. On request a
  locking range: past +-lock_pct % of C_m of tank difference the cores slip and the detector
  reads o + n alone in either chop phase (design note: trim, the two cores slip at the trim's
  ends at ss);
- the rotation sense (steady, reversed at each band change, or random each cycle) and the
  near_lo / near_hi comparators.
Its figures come from tests/cases/plant_<corner>.toml, each line with its source (the sign-off
run of b460b66, or a plan value). model/tests/test_sqc_plant.py checks it on known answers.

**The benches and their cases.**
- seq: at tt, ss and ff, reset to READY in the plan's state order, 1 us bias wait, vc forced
  and pump off through the band search, ready within 16 us, locked at 4.0 GHz. Second plan
  review, case 1: from both start senses, the sense read at start, after each band change and
  after trim (7 pairs), every pair agreeing, qflip = not sense after each, never turned by a
  re-read, outputs I, Q, Ib, Qb when ready; a rotation that reverses at each band change is
  followed; a sense that reads differently twice ends in SENSE; a restart written during the
  band search (40 and 250 cycles in) starts the sequence again and ends ready.
- band: the nearest band at each corner (within one count of the nearest by the plant's ideal
  counts), every count within one of f_tap x 128 / f_ref, four or five counts, search within
  6 us, tail code from the map. R5: the tap at 250 MHz x (1 + d) for d = -5, -2.5, 0, +2.5,
  +5 % and three seeded random values, random phase, 5 ps rms jitter: each count 256 (1 + d)
  +- 1. A band table moved x 1.15 or x 0.85 (target outside every band) and a stopped tap: BAND.
- trim (the segmented trim's search, rtl/sqc_trim.sv: the coarse code once from both chop
  phases, its four trials judged against the design's polarity V_BELOW, then each chop phase's
  fine flip, the midpoint). Every case that calibrates checks:
  ready; the error at the final code within 0.25 deg (the error budget's quantisation; before
  the segmented trim the gate was one step of the old plant, 0.30-0.46 deg, and one fine step,
  0.09-0.19 deg, is now under the comparator noise's reach); TRIMF's code, coarse code and
  flips against the logic's registers; the RTL's 24 readings (code and chop phase in order) and
  its result against the search written again in Python (tb/test_trim.py) replayed on the RTL's
  own decisions; within 6 us; the chop phases 0, 1 at each of the four coarse trials, then
  fine Q, then Qb. Cases: each corner with the stated offset (1.0 deg) and untrimmed error (-1.18
  deg); tt with offsets from -2 to +2 deg and untrimmed errors from -20 to +22 deg; the null,
  chop 1's flip and chop 0's flip on a coarse trial {c, 32 + H} at tt (c 3), ss (11) and ff (7),
  where the trial reads at chance (coarse code c or c + 1 chosen); flips far apart (offset +-2
  deg at tt, 3 deg at ss: 30-33 fine codes apart, within 3 of 2 o / step); past the reach:
  the tanks 0.5 % of C_m past either end and an offset of 2 deg at ff (a chop phase's flip past
  the fine window), each TRIM_RANGE with the reset code {8, 32} driven and the same readings as
  the search's (coarse code 0 past the bottom end, 15 past the top); the trim's ends slipping
  (the plant's locking range 3.5 % of C_m at ss, where the bottom end {0, 0} alone slips, and
  1.6 % at ss and ff, where both ends and every code 1.6 % from the tanks' balance slip; seed
  140, the stated offset and untrimmed error): no reading at a code that slips, and the code,
  coarse code, flips and readings those of the same case in lock, while the search that read
  its coarse reference at {0, 0} (the Python copy, on the same plant) ends in TRIM_RANGE (on
  coarse code 0 at 3.5 %, 5 at 1.6 %); reset asserted in the search's coarse part (40 cycles in)
  and in chop phase Qb's fine part (320 cycles in; the search's phase and chop there checked),
  then code, chop, coarse code, flips and the search's state at reset at once, TRIMF at reset
  once released, then a whole start to READY; detector off and the trim overridden ({3, 17}): no
  search, ready with the code given.
- lock: R6 at tt, ss, ff: in lock with 10 ps rms jitter on every divider edge for 3000 / 1500 /
  1500 cycles, never flagged; fb 0.3, 1 and 2 % off either way (vc railed): the flag within
  2 / eps + 16 cycles, ready dropped, BAND_SEARCH again, ready again with the flag kept. Static
  offsets of 0, 50 and 150 ps at the ss and ff reset pulses (181, 111 ps): locked below the
  100 ps delay, LOCK_TIMEOUT at 150 ps. A band forced two steps away locks near a window end:
  the warning is set.
- regs: every output known (no X or Z) from the assertion of reset, through it and for 300
  cycles after; reset values (the trim search's coarse code 8, flips 0 and code {8, 32}, and
  TRIMF's); read-back of CTRL, OVR and AMP; CODES and TRIMF read-only; PSLVERR on
  unmapped addresses; band override over all 16 bands with the tail code of
  spice/sqc_tail_map.txt, tail-map bypass, trim (full codes {0, 0} to {15, 63}), qflip and
  pump-code overrides, detector off;
  a failure's code in STATUS, restart, and the sticky loss-of-lock flag with its write-1 clear.

**What it prints.** `lint_warnings` and `synth_problems`, then `checks_<bench>` and
`failures_<bench>` for each bench, one `miss:` line for each failed check (a case that fails
stays listed, never dropped), then `benches` (benches that ran: row logic_coverage), `failures`
(failed checks, tests that raised, lint warnings, a synthesis that failed, a tail map that
disagrees with spice/sqc_tail_map.txt: row logic_bench), `cpu_s` and `wall_s`. A missing Icarus,
Verilator, Yosys or cocotb, a failed build, or a bench that leaves no results is an error exit.

**Fault.** tests/faults/trim_midpoint_one_phase.patch ends the trim on the Qb phase's fine flip
code instead of the midpoint; the trim bench's cases with an offset fail (49 misses:
`python3 benches/rtl.py trim` on a patched copy of f483b4b, `git archive`, `patch -p1`,
2026-12-23; with the coarse reference from the design, 60 misses of 218 checks on a patched copy
of 56d2940, the same way, against 0 of 218 on the worktree at 56d2940).

## Planted circuit faults

Two [[fault]] entries of signoff/sanquadclock.toml plant a designer's slip in a circuit: a patch
in tests/faults/ (first lines: a deliberate test bug) that signoff applies to a copy of the
project; the named row's bench then runs again at every corner, and the row must miss its limit
by a figure (a bench that exits with an error is no catch). Figures from `signoff sim
signoff/sanquadclock.toml BENCH --corner C` on copies of 1faadb3 (`git archive`, `patch -p1`,
`make layout`), patched and clean, 2026-12-21.

- tests/faults/lpf_c1_one_unit.patch, row phase_margin (bench model): the filter's C1 drawn
  as one 41.8 um MIM unit, its m=4 left out (fitted c1_pf 3.54 at tt against 14.10). The zero
  moves from 0.57 MHz to about 2.3 MHz, beside the unity-gain frequency, and the loop's margin
  falls: pm_deg 24.76-26.25 / 28.67-29.74 / 20.85-22.59 deg at tt / ss / ff in the fault's
  reruns of the sign-off run of fcc945c (clean 55.0 / 55.9 / 52.3), bw_mhz and lock_us still
  meeting their rows; by hand on a patched copy of 5cb18c3 (`git archive`, `git apply`, the
  worktree's build/extracted; `SQC_CORNER=<c> python3 benches/model.py`, 2026-12-23): pm_deg
  24.77-26.26 / 28.67-29.74 / 20.86-22.61 at tt / ss / ff (the lowest and highest local K_VCO),
  bw_mhz 1.926-2.176 at tt, in 358 / 370 / 419 CPU-s (beside other benches on a shared machine,
  two ngspice runs at once). signoff reruns the
  row alone on the patched copy: the model bench at tt, ss and ff (227.5 / 224.6 / 250.0 CPU-s,
  702 in all, in fcc945c's sign-off run on this machine). From f05379d to 2cdb680 the fault
  was aimed at the pfdcp bench's row filter_margin_bound instead (C1/C2 4.81 / 4.79 / 4.81,
  44.92 / 44.88 / 44.95 deg against 50 at tt / ss / ff, 77.9-83.3 CPU-s a corner on a patched
  copy of f14c0f2) to save the model bench's reruns; design review W2 asks that one of the two
  circuit faults move a row of the model, so it is the model's row again, and
  filter_margin_bound stays as a project row.
- tests/faults/tail_bank_msb_double.patch, row tail_drive (bench ron): the tail bank's bit 3
  drawn with 16 MIM units a side in place of 8, its switch unchanged. At the top tail code (15)
  ctail_p_ff rises from 488 to 607 at ss and the p pair's drive falls: f_ghz 8.33 / 6.51 / 10.59
  GHz at tt / ss / ff (clean 10.24 / 8.09 / 12.69), caught at ss. 5-16 CPU-s a corner; signoff's
  own run of this fault (in the stopped run below) gave the same three figures.
- Not taken: the pump's replica of R1 at half length (the issue's example). It about doubles
  I_ref and I_cp (up 354 uA at ff, code 4, against 188 uA clean at the lock point), but at that
  current the pump's up and down differ by 2.3-3.0 % from 0.5 to 1.2 V, its 2 %-match window
  shrinks to 0.29-0.45 V at ff, band 8 reaches only 3.969-4.000 GHz over it, and the model bench
  exits with an error before any loop figure (run at ff only; the window read back from the
  copy's pump sweep).

`signoff run signoff/sanquadclock.toml --only faults` is no short check: before the faults it
starts a clean run of the specification with no row filter (it began with the osc bench, and was
stopped there), besides one run a fault of that fault's row alone.

## bringup (make bringup) and the C unit tests (make fw-test)

Not sign-off benches: the bring-up code in C (fw/) against the logic, and on its own. The call,
its sequence and its return codes are in sanquadclock: bring-up from the host.

**make bringup [CORNER=tt|ss|ff].** The system compiler (`cc -O2 -Wall -Wextra -std=c99 -fPIC`)
builds build/fw/libsqc_bringup.so; model/sqc_bringup.py loads it through ctypes and runs the
cocotb module tb/test_bringup.py on the logic (rtl/, Icarus, as the rtl bench builds it) closed
around the behavioural plant at the corner (model/sqc_plant.py, tests/cases/plant_<corner>.toml,
stepped by tb/sqc_tb.py as in the rtl bench). `sqc_bringup()` runs in a cocotb bridge thread;
its read and write callbacks are APB transfers on the reference clock and its wait is simulated
time, each resumed from that thread, so the logic and the plant run on while the C code polls.
Two cases:
- a normal start (the corner's stated offset and untrimmed error, seed 301): must return
  SQC_OK with ready set; checked besides: fb at 125 MHz within 100 ppm, the outputs in the
  order I, Q, Ib, Qb, the error at the final trim code within one trim step, the logic's ready
  output high;
- a trim out of range (seed 302): the main tanks 0.5 % of C_m past the trim's reach from its
  mid code {8, 32} (4.26 % against 3.76 %: +29.3 / +46.0 / +22.1 deg untrimmed at tt / ss /
  ff), as the rtl bench's TRIM_RANGE case has it: must return SQC_ERR_TRIM_RANGE with ready
  low;
- no amplitude code under its target (seed 303): must return SQC_ERR_AMP_RANGE.
In both, the band, trim and qflip the C code reports must be the logic's outputs. It prints,
for each case, the code (and the one wanted), the end state (state, failure, ready, locked,
band, tail, trim, sense, qflip, count, the sticky flags), the polls (and the poll that first
saw lock), the simulated time from the restart and the APB transfers; then `cpu_s`, `wall_s`
and `failures` (wrong codes, missed checks, tests that raised, cases missing). It exits 1 on
any failure; a missing library, Icarus or cocotb, a failed build or a run without results is
an error exit. Run folder build/fw/bringup_<corner>/.

Figures (`make bringup CORNER=tt`, `ss`, `ff` on commit 131dda6, 2026-12-21):

| corner | normal start | ready after restart | lock seen | trim out of range | polls |
|---|---|---|---|---|---|
| tt | SQC_OK: band 6, trim 29, sense 1 | poll 10 (10.28 us) | poll 8 | SQC_ERR_TRIM_RANGE (+14.16 deg, reach 11.33) | 8 (8.25 us) |
| ss | SQC_OK: band 3, trim 29, sense 1 | poll 11 (11.30 us) | poll 8 | SQC_ERR_TRIM_RANGE (+18.36 deg, reach 14.69) | 8 (8.25 us) |
| ff | SQC_OK: band 9, trim 28, sense 1 | poll 10 (10.28 us) | poll 8 | SQC_ERR_TRIM_RANGE (+12.00 deg, reach 9.60) | 8 (8.25 us) |

About 5 CPU-s a corner. In the trim case at tt and ss the lock, the trim and its failure all
fall between two polls, so the C code never sees the locked states (`lock at poll -`).

With the segmented trim (`make bringup CORNER=tt`, `ss`, `ff` on the files of a1fbb0e,
2026-12-23; the search's 26 readings take 442 reference cycles, 3.5 us, against 272 before):

| corner | normal start | ready after restart | lock seen | trim out of range | polls |
|---|---|---|---|---|---|
| tt | SQC_OK: band 6, trim {8, 41}, flips 33 / 49, sense 1 | poll 12 (12.31 us) | poll 8 | SQC_ERR_TRIM_RANGE (4.26 % of C_m, +29.3 deg; reach 3.76 %) | 10 (10.28 us) |
| ss | SQC_OK: band 3, trim {8, 38}, flips 33 / 43, sense 1 | poll 12 (12.31 us) | poll 9 | SQC_ERR_TRIM_RANGE (+46.0 deg) | 10 (10.28 us) |
| ff | SQC_OK: band 9, trim {8, 44}, flips 34 / 54, sense 1 | poll 11 (11.30 us) | poll 8 | SQC_ERR_TRIM_RANGE (+22.1 deg) | 10 (10.28 us) |

3.3-3.9 CPU-s a corner. READY stays within the host's 16 polls with 4 to spare. In the case
past the reach every trial of the coarse search reads as the bottom end does, so the search
takes coarse code 15 and stops in chop phase Q's fine ends.

With the coarse reference from the design (`make bringup CORNER=tt`, `ss`, `ff` on a2d112d,
2026-12-23; 24 readings, 408 reference cycles, 3.3 us; the plant's detector now with the
design's sign, so its noise falls on other decisions than in the table above):

| corner | normal start | ready after restart | lock seen | trim out of range | polls |
|---|---|---|---|---|---|
| tt | SQC_OK: band 6, trim {9, 19}, flips 27 / 11, sense 1 | poll 12 (12.31 us) | poll 8 | SQC_ERR_TRIM_RANGE (+29.3 deg), coarse 0 | 10 (10.28 us) |
| ss | SQC_OK: band 3, trim {8, 38}, flips 43 / 32, sense 1 | poll 12 (12.31 us) | poll 9 | SQC_ERR_TRIM_RANGE (+46.0 deg), coarse 0 | 10 (10.28 us) |
| ff | SQC_OK: band 9, trim {9, 21}, flips 31 / 11, sense 1 | poll 11 (11.30 us) | poll 8 | SQC_ERR_TRIM_RANGE (+22.1 deg), coarse 0 | 10 (10.28 us) |

3.6-5.0 CPU-s a corner. Past the reach (the null below the bottom end) no coarse trial reads the
design's polarity: the search takes coarse code 0 and stops in chop phase Q's fine ends. At tt
and ff the untrimmed null (fine 41.8 / 45.0 at coarse 8) lies 0.94 / 1.00 deg from the coarse
trial {8, 34}, at the offset's 1.0 deg: chop 1 reads that trial at chance, and this seed took
coarse code 9, whose null (fine 18.9 / 22.2) holds both flips inside the fine window.

**make fw-test (in make test).** fw/test_bringup.c with sqc_bringup.c, built with the same flags
into build/fw/test_bringup. A fake register file holds CTRL and OVR as sqc_regs does (restart
reads 0, unused bits 0, PSLVERR on other addresses) and plays the sequencer from a script of
states against the time since the last restart (time advances by the waits and by 24 ns a
transfer). Paths: a normal start (code, end state from STATUS, CODES and TRIMF, poll counts,
the writes in order: OVR with pump code 4 and trim {8, 32}, CTRL restart, the sticky flags
cleared; the full trim code, the coarse code and the flips from TRIMF);
a configuration with overrides (OVR and CTRL words); BAND, SENSE, LOCK_TIMEOUT and TRIM_RANGE
from the logic, each at the first poll that sees FAIL; LOCK_TIMEOUT by the count of polls (10,
no sooner than 10 us after the restart) and a lock at 9.9 us that is still in time; READY_TIMEOUT
(16 polls); a lock lost after lock, not found again (LOCK_TIMEOUT, loss-of-lock flag) and found
again (SQC_OK, flag kept); bus faults (PSLVERR on a poll, on the restart, on the end codes; OVR
read back wrong; STATUS with ready outside READY or a state outside the map); bad arguments (null
out, io or callback; pump code 8, band 16, trim 1024, qflip 2, restart in the configuration's
CTRL), which touch no register; the codes' names. Its last line is `N passed, N failed` (67
checks on 131dda6, 87 on f483b4b), and it exits 1 on any failure. Under a second.

## flow

The calibration logic (rtl/, top sqc_logic) through the kit's stock OpenROAD-flow-scripts
(ORFS in $FLOW_HOME, platform sky130hd), driven by benches/flow.py, a command bench with
`no_corners`: the flow times its own two Liberty corners in the one run. flow/run.sh (also
`make flow`) runs ORFS's Makefile from build/flow/ with WORK_HOME there and NUM_CORES=2, targets
`finish` and `drc`: synthesis by ORFS's own Yosys front end (read_slang reads the SystemVerilog;
no netlist is written ahead), floorplan, placement, clock trees, global and detailed routing,
fill, the final report with extraction (OpenRCX), the GDS and KLayout's DRC of it with the
platform's rules (back-end layers and grid only: that deck leaves its front-end rules off). It
fails if the flow fails or writes under $FLOW_HOME or the kit's library. `--reuse` reads an
existing build/flow/ (by hand; `make flow` runs the script, then the bench with `--reuse`).

**Constraints** (flow/sqc_logic.sdc, each with its reason beside it): clk_ref 8 ns; d16 3.368 ns
(4.75 GHz / 16, above the top band's 4.589 GHz at ff, tighter than the issue's 250 MHz x 1.05);
fb 6.736 ns (4.75 GHz / 32); pfd, up and dn as the sources of the pulse-width detector's own
clock. Uncertainty 0.2 ns (setup) and 0.05 ns (hold); derates 0.95 early and 1.05 late on cells
and nets. The crossings between clk_ref and d16, fb or pfd carry no hold check; each data path
across is bounded (set_max_delay -ignore_clock_latency) by the faster clock's period. The
detector's flip-flop, which samples up XOR dn with its own delayed copy, has no timed data path.
APB inputs and rst_n arrive up to 30 % of the reference period after its edge (at least 5 %),
APB outputs are needed 30 % before the next; the analog ports 50 % both ways; paddr, psel and
pwrite reach prdata and pslverr in two periods (APB's setup and access phases). Inputs driven by
buf_4, outputs loaded by 10 fF, fanout at most 16.

**Flow settings** (flow/config.mk, each with its reason): CORNERS = slow fast with ss 100 C
1.60 V and ff -40 C 1.95 V (the kit's slowest and fastest hd views, outside the
specification's supply at both ends); repair margins 0.05 ns (setup) and 0.10 ns (hold); core
at 30 %, three sites of space either side of every cell, global routing holding back half of
met1 and a third of met2 (flow/fastroute.tcl), a second antenna repair after global routing
with 30 % margin (flow/antenna.tcl), no adder cells (ABC maps adders against 3.368 ns); router
seed 42. flow/corners.tcl, run by ORFS after its final report, times each corner on its own on
the routed, extracted block and counts its cells. The settings that hold the run time are in
the design note (flow: run time).

**What it prints.** `setup_slack_<corner>_ns` and `hold_slack_<corner>_ns` for slow and fast,
`setup_slack_ns` and `hold_slack_ns` (the worst; rows flow_setup and flow_hold; each must agree
within 1 ps with ORFS's own final metrics), the components `violations_drc_route` (the detailed
router's report, checked against its log's last count), `violations_drc_klayout` (items in
KLayout's report database, checked against ORFS's count), `violations_antenna` (pins in
violation at the check after detailed routing; `antenna_nets` too), `violations_slew`,
`violations_cap` and `violations_fanout` (the final report, checked against its metrics), their
sum `violations` (row flow_violations), `cells` (every instance but fill, decap and tap cells),
`physical_cells`, `cell_area_um2`, `core_area_um2`, `utilisation_pct`, `wall_s` and `cpu_s` (the
flow's steps as its own logs time them), `bench_wall_s`, `bench_cpu_s` and `reused`. A report
that is missing or does not parse, or two that disagree, is an error exit, never a zero.

**Figures** (`signoff sim signoff/sanquadclock.toml flow` on the files of eb287d7, 2026-12-21):
setup slack 0.079 ns at slow (ovr_band_en to the analog output tband[0]) and 2.27 ns at fast,
hold slack 0.381 ns at slow and 0.136 ns at fast (a reset synchroniser), no violation of any
kind, 1793 cells (17971 um2) in a core of 50068 um2, 7 min 35 s of wall time (666 CPU-s in the
flow's steps) with the machine lightly loaded; `make flow` on a fresh clone of b4e9caf gave the
same figures to the last digit in 8 min 26 s under a load of 7 to 14 (2026-12-21); one earlier
configuration took 10 min 25 s under a load of about 6 (design note: flow, run time). The
flow's `make lvs` was not run.

With the segmented trim (`make flow` on the files of a1fbb0e, 2026-12-23, the machine shared
with four other sessions): setup slack 0.130 ns at slow (ovr_trim_en to the analog output
trim[0], through the override mux) and 2.23 ns at fast, hold slack 0.248 ns at slow and
0.090 ns at fast, no violation of any kind, 2178 cells (21897 um2) in a core of 60808 um2
(36.0 %), 12 min 35 s of wall time (946 CPU-s in the flow's steps).

With the trim's coarse reference from the design (`python3 benches/flow.py` on the files of
cdc37f7, whose RTL is that of 56d2940, 2026-12-23, the machine shared with other sessions):
setup slack 0.073 ns at slow (the band search's tap counter, d16, cnt[2] to cnt[8]; the trim's
override path to trim[7] 0.24 ns) and 2.19 ns at fast, hold slack 0.234 ns at slow and 0.083 ns
at fast, no violation of any kind, 2243 cells (22082 um2) in a core of 61826 um2 (35.7 %),
13 min 13 s of wall time (755 CPU-s in the flow's steps).

**Picture.** doc/img/logic_routed.png is the flow's own final routing picture (OpenROAD's
save_images in the final report, build/flow/reports/sky130hd/sqc_logic/base/final_routing.webp.png)
scaled to 512 pixels by flow/picture.py (`python3 flow/picture.py` after `make flow`; not run in
CI); its text chunk names the generator, the commit and the date.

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
gin_step_mm_us, duty_mm_err_pct, duty_mm_sigma_pct, delay_match_mm_ps, cpu_s. `--nominal` leaves
out the mismatch samples and their figures (the crossings' short form, about 20 CPU-s).

### iqdet
The detector alone (benches/iqdet.py) with ideal sources at the buffer output's common mode
(vdd - 0.37 V) and a 0.55 V differential peak, I and Q apart by p degrees in either order. One
transient a phase point: amplitude ramped in over 1 ns, decisions at 2 and 10 ns, dec read
after the second. The flip is found from the decisions at 80, 88, 92 and 100 deg (exactly one
change required) and a bisection on the 0.25 deg grid inside it; both orders, both chop phases;
the null is the midpoint of the chop phases' flips (design reviews R3, R4). `--sweep` runs the
whole 81-point sweep instead, to check the bisection. Prints flip_<order>_c<chop>_deg,
mid_<order>_deg, null_err_deg, flip_err_deg, offset_deg, gain_mv_deg (at the comparator's input,
between 88 and 92 deg), power_mw, and cpu_s.

The mismatch mode (design review U8): N samples of the kit's device mismatch, the corner's own
header with the mismatch switch on and a fixed seed each (seeds 1-3 at tt by default; `--mm N`
at any corner, `--mm-first K` to start at seed K, `--mm-alone` to leave out the nominal flips),
Q lagging, each chop phase's flip bisected to 0.125 deg. Each sample prints mm<k>_flip_c0_deg,
mm<k>_flip_c1_deg, its null error mm<k>_mid_err_deg and its offset after the multiplier
mm<k>_offset_deg (half the flips' difference, the spread that the trim's reach must hold); then
mm_mid_err_deg (the worst null), mm_n, mm_offset_mean_deg, mm_offset_sigma_deg (sample standard
deviation), mm_offset_3sigma_deg (|mean| + 3 sigma, the U8 target is 1 deg) and
mm_offset_max_deg. `--mm-keep GROUPS` (comma-separated: quad, lower, mult, tail, chop, bias, load,
filter, pre, comp, latch) keeps the mismatch in those device groups only: the others get
mult=1e12, which the kit's models use only to divide the mismatch draw, so a seed gives the kept
devices their full sample's values (design note: the detector's offset after the multiplier).
A sample takes about 20 decks (100-150 s on two cores at commit dbf6527).

### p2
The oscillator with its loads (benches/p2_dummy.py, loop_lib's deck), band 8, mid-window vc,
mid trim code, Q lagging, qflip 0, run with the divider's dummy on the Q predriver and without
it (design review P2). The untrimmed I/Q error at the outputs over the last 5 ns of 20 ns
(1.25 ps steps) for each: err_dummy_deg, err_nodummy_deg, shift_deg. At tt on the core of commit
0d8cbac: -3.17 deg with the dummy, -4.97 deg without, so the dummy takes 1.80 deg of I/Q skew
out of the untrimmed error (`SQC_CORNER=tt python3 benches/p2_dummy.py`).

## idac (by hand, not a sign-off row)
The core-current DAC alone (benches/idac.py, by hand; no row) on sqc_bgr into sqc_bias as the
top has them, one operating point: the DAC's output held by a source at 0.10, 0.15, 0.20, 0.30
and 0.45 V (the n centre tap's range over the corners' amplitude codes), codes 0, 1, 2, 4, 8, 16
and 31; I_unit is a unit nfet on vbn with its drain at vbn (as sqc_env.measure_unit_bias).
Prints iunit_ua, ratio_c<code>_v<out> = I / ((24 + 2 code) I_unit), ratio_min and ratio_max,
vdsat_v (the base units' at code 31, out at 0.10 V), sat_worst_mv (the smallest drain voltage less
vdsat over all its units there, each bit's under its switch), power_ref_mw (the local
reference's own supply power), settle_us (code 31, out at 0.2 V: vbn stepped from 0 to its
operating point in 100 ns, the time until the current stays within 1 %), cpu_s. With
`--code N`, at code N and out at 0.2 V: in_<f>_pa, the DAC's own output noise current (.noise
through a 1 V/A transresistor, vbn held noiseless at its operating point, as the model's
bias-noise deck); itot_<f>_pa, the same DAC on the bias cell's own vbn (the bias chain's noise
with the DAC's); gvbn_dc_ms and gvbn_<f>_rel, the DAC's current against an AC volt on vbn (its
transconductance at DC, and at each spot over it), at 1 kHz, 10 kHz, 100 kHz, 1 MHz and 10 MHz.
Run against an older cell by running the script from a checkout of that commit (the instance
takes its ports by name, with or without vdd).

## trim_coarse (by hand, not a sign-off row)
The I/Q trim's coarse segment sqc_trim_coarse alone (benches/trim_coarse.py, one corner a run:
`SQC_CORNER=tt|ss|ff python3 benches/trim_coarse.py`), on its extraction where one is built and
fresh (sqc_env.cell_source). One operating point and one AC run at 4 GHz a code, c = 0..15: vpl at
sqc_vref's vg1 of the corner (ron.py's stand-in), the tank nodes at DC through 1 GOhm, an AC
current across one tank, then the other. Prints a table by code (C_I, C_Q, I-Q in fF and in % of
C_m = 1/(w^2 L) = 360 fF, the step in fF and in degrees, I+Q) and coarse_step_nom_* (the mean
step of the I-Q difference from code 0 to 15, in fF, % of C_m and degrees), coarse_step_max_pct and
_min_pct, their ratios to the mean (_over_nom), coarse_carry_7_8_over_nom, coarse_half_span_pct,
coarse_sum_spread_ff and _band_steps (I+Q over the code against a main-bank step of 9.9 fF),
coarse_fixed_c_{i,q}_mid_ff (each tank's C from the cell at code 8), coarse_fixed_pct,
fine_step_pct (the fine segment's step, row trim_step_flip over row iq_per_pct_tank_c of the CI of
54e8027, constants in the script) and half_step_fine_codes (H: half a coarse step in fine codes,
the logic's parameter). Degrees use the same rows' coupling. Small-signal: the tapped fine bank's
step reads about 1.6 times its large-signal value this way, the MIM bank's about its own (design
note: the coarse trim segment against a linearised tapped bank).

`--ends`: the whole oscillator (benches/osc.sp with the osc bench's kick start, band 0, 8 and 15,
vc 0.85 V) at the full trim code {c, f} = {0, 0}, {8, 32} and {15, 63}: Q's phase behind I in four
8-cycle windows at 12-24 ns (ph_<tag>_deg their mean, ph_walk_<tag>_deg their spread). A walk of
tens of degrees is a core pair out of lock, not a phase error.

## crossings

Not a sign-off bench: each block's shortest bench, once, by hand, at the crossings of the
specification's ranges that its three corners do not hold (issue 7, item 4). The crossings are
defined next to the corners in benches/sqc_env.py (CROSSINGS) and selected the same way,
`SQC_CORNER=ss_cold` (ss, 1.71 V, -40 C, res and cap high), `ff_hot` (ff, 1.71 V, 125 C, res and
cap low), `ff_rchigh` (ff, 1.89 V, -40 C, res and cap high) and `ss_rclow` (ss, 1.71 V, 125 C, res
and cap low); under `signoff run` only tt, ss and ff exist. `make crossings` (benches/crossings.py)
runs, at each crossing, each block's short form with `SQC_WORKERS=1`, at most three at once:

| block | short form | judged against |
|---|---|---|
| sqc_bgr | benches/bgr.py: start-up from a 100 ns supply ramp, operating point, vbg against the supply (1.3 V to VDD), supply rejection and .noise of vbg (10 kHz to 40 MHz), vbg against tt | +-2 % against tt, starts, holds down to 1.71 V, power (plan); noise reported |
| sqc_bgr, sqc_bias | benches/bias.py: start-up with sqc_bgr, the unit currents, I*R_load of each CML load type against a tt run | I*R_load within +-10 % of tt, starts, power (plan) |
| sqc_bgr, sqc_bias, sqc_vref | benches/vref.py: the taps at the corner's VDD and at 1.71 V, against a tt run | taps within +-3 % of tt, headroom at 1.71 V (plan) |
| sqc_bgr, sqc_bias, sqc_pkdet | benches/pkdet.py: ideal 4 GHz tank sources whose peak ramps up and back down (1.1 to 2.1 V differential), pk's turns; an AC run for each tank node's load at 4 GHz | threshold, load and power reported |
| sqc_cp, sqc_pfd, sqc_lpf | `crossings.py --job pump`: the pfdcp bench's window sweep at codes 0, 4, 7, R1, the filter's force and comparators, the PFD's reset pulse (no oscillator gain, lock or spur) | window width, I_cp, match at mid-window, reset pulse 100-200 ps, force inside the window (plan) |
| sqc_div2_cml, sqc_cml2cmos, sqc_div8_tspc | benches/divider.py | every division check, cml2cmos duty, power (plan) |
| sqc_buf | `benches/buf.py --nominal` | polarity, duty, delay match, power (plan) |
| sqc_iqdet | benches/iqdet.py (no mismatch samples off tt) | null within 0.5 deg, power (plan) |
| sqc_qsense | benches/qsense.py | both senses, power (plan) |
| oscillator: tail drive | benches/ron.py | tail_drive (row); start-up gain (plan) |
| oscillator | `crossings.py --job osc`: the control window (every pump code), bands 0 and 15 at both window ends from the kick, the quad bench's balanced start at bands 0 and 15 mid-window, device stress and the core source's headroom at bands 0 and 15, window ends | range_high, range_low, quadrature_from_inphase, device_stress, core_source_saturated (rows) |

The oscillator's blocks take the core as sqc_env.cell_source gives it (the extraction where one is
built and fresh). `--bias-cell` runs the blocks fed by a bias stand-in (divider, buf, iqdet,
qsense) with the unit current sqc_bias gives at that crossing (`SQC_IBIAS_UA`, by hand only)
instead of the corner's unit current that the benches measure (sqc_env.unit_bias). `--crossings tt,ss,ff` runs the same short forms at the corners
(a mended block's check). Each run is kept in build/crossings/results.json (its command, commit,
date, CPU time and figures); doc/crossings.md is generated from them (`--report` rewrites it
alone): a summary of works/fails by block and crossing, then each block's figures against its
row or plan target, and the run that made each column. CPU time (2026-12-21): about 60 CPU-minutes
for `make crossings` (detector 28, oscillator on the extraction 19, divider 7, pump 3, the rest 2),
39 more for `--bias-cell` (the detector 30 of them).

## make layout (the drawn core)

Not a bench: it builds and checks the layout of sqc_qvco_core that signoff's drawn checks and
every bench's extraction read, and of the two leaves drawn the same way, sqc_tail_bank and
sqc_trim_coarse (layout/sqc_tail_bank.tcl, layout/sqc_trim_coarse.tcl: each its own DRC, LVS,
wiring capacitance on its tank or tail nets, and extraction, in that order after the core). `make gds` runs layout/sqc_qvco_core.tcl in Magic (batch, the
kit's rc file): the kit's device generators, placed and wired by the script, written to
build/layout/sqc_qvco_core.gds and .mag (with the device cells). `make layout` then runs
layout/check_layout.tcl in Magic: extraction (devices and capacitance, no resistance) into
build/layout/sqc_qvco_core_lvs.spice (by cell, no parasitics) and sqc_qvco_core.spice (flat,
every capacitor), then full-rule DRC (`drc(full)`, Euclidean), and netgen LVS of the first
netlist against spice/sqc_qvco_core.spice with the kit's setup file (copied to
build/layout/lvs/, report there). It prints a `drc: N x RULE` line for each rule broken (with
the first places in um) and `drc errors = N`, then `lvs = match`, then `wire_NET_ff = X` for
ip, in, qp, qn, cm1..cm4: the sum of every extracted capacitor on that net, to ground and to
other nets, with its largest parts (layout/wiring_caps.py). It exits non-zero on any DRC
error, an LVS mismatch or property error, or a missing output. About 16 s.

signoff checks the same GDS by its own means (`signoff run signoff/sqc_qvco_core.toml --only
drc,lvs,pex`), and `signoff extract signoff/sanquadclock.toml sqc_qvco_core` writes
build/extracted/sqc_qvco_core.spice, the netlist the benches simulate in place of the
schematic (`python3 layout/wiring_caps.py` reads it by default). layout/plot_layout.py draws
doc/img/layout_qvco_core.png from the GDS (needs the klayout Python module and matplotlib; not
run in CI).

## datasheet (make datasheet)

Not a bench: doc/gen_datasheet.py writes doc/datasheet.md from the last sign-off runs' files,
which `signoff run` leaves in its folder (emptied at the start of each run):

- build/signoff/sanquadclock/ (`signoff run signoff/sanquadclock.toml`): report.json (keys
  version, name, verdict (PASS, OPEN, FAIL, PARTIAL), release, not_run, figures, checks (each
  with status, seconds, items (name, status, text, and pending where a pending row covers it),
  figures, notes) and inputs (sha256 of each netlist, GDS and fault patch the run read); no
  date: the datasheet takes the file's time), spec/table.md (a Markdown table, a line a row in
  the configuration's order, limits first: Row (the row's about text, '|' written '\|'), Limit,
  Worst, Unit, Where, Least, Greatest, Status, seen as met, met on the schematic and not
  measured, with ' (stretch)' for a stretch row) and spec/values.csv (row, where: 'tt' or 'ss
  sample 3', value, unit, netlist: signoff's label of the run, seen as schematic (a bench that
  holds a block with no layout, the drawn core's extraction included) and configured (rtl));
- build/signoff/sqc_qvco_core/ (`signoff run signoff/sqc_qvco_core.toml`), the same files, where
  it exists (section 4.2 is left out without it).

`signoff sim` leaves the same two spec files for its one bench in
build/signoff/sanquadclock.sim.BENCH/spec/, with no report.json.

What it checks: each file, column and report key it reads is there; table.md has one line for
each row of the configuration, in its order, with the row's about text; a one-limit row's Worst
equals the worst of its values in values.csv; each register of the map in rtl/sqc_regs.sv's
header has its localparam at that address, each rw field its write decode (whose reset value
it gives) and each field its place in the read word; each port of sqc_top and sqc_logic and
each state of sqc_seq has its words in the generator, and no words are left over; the stated
assumptions are read from the constants that apply them (model.py REF_PN, osc.py RIPPLE_V and
F_RIPPLE, loop_lib.py C_SER, iq.py SIGMA_L, the coils of spice/sqc_qvco.spice); fw/sqc_bringup.h,
where it exists, gives SQC_OK and the four SQC_ERR_ codes; each plot of section 9 is in doc/img
(`--allow-missing-plot NAME`, or DATASHEET_FLAGS=--allow-missing-plot=NAME with make, lets one
be missing while another branch draws it) and names its run in its metadata ('sqc-run', written
by sqc_env.save_plot) or in the generator. Any of these missing stops it with a message and
exit 1; nothing is written. A corner with no figure reads 'not run' with the run's reason (its
report item, or the stretch row's note), never a figure from a bench's log (benches/results_table.py
takes those, marked, for the README); a corner short of mismatch samples gives the worst of
those that ran, '(n of N samples)' and the reason. It compares the run's hashed inputs with the
tree and says in its first lines whether they differ, with the commit (`git rev-parse HEAD`),
the run's date and verdict. benches/tests/test_datasheet.py tests its parsing on
tests/cases/datasheet/ (a small configuration, a run's three files, a register block, two
bring-up headers, a pending list).

Sources: a row's bench holding sqc_qvco_core, in a run that read the core's GDS, is 'extraction
of the drawn core'; the model bench's rows are 'model estimate, blocks extracted'; rtl is 'RTL
simulation'; flow 'routed logic'; a bench holding no drawn cell 'schematic'.

## The sign-off run's CPU on one machine (issue: the sign-off run in three quarters of its CPU)

**Two runs, one after the other, on one machine** (nproc 8, processor "AMD EPYC", a KVM guest;
nothing else running on it during either run): `.ci/run` on a clean clone of the baseline,
fcc945c, from 01:14 to 01:49 on 2026-12-23, then `.ci/run` on a clean clone of the new head,
54e8027 (every cut below, merged), from 01:49 to 02:11. Both with an empty HOME and CI=true (the
new head's with the shared folder beside the clone, so that its sign-off runs compare the locked
limits too; that check takes no bench run). Each run read with `benches/cpu_table.py`.

| run | CI wall time | sign-off run's CPU (benches/cpu_table.py --total) | spec part | faults' reruns |
|---|---|---|---|---|
| fcc945c (baseline) | 2057 s | 13,140 CPU-s | 12,367 | 774 |
| 54e8027 (new head) | 1321 s | 9,289 CPU-s | 9,033 | 256 |
| ratio | 0.64 | **0.707** | 0.730 | 0.33 |

The issue's budget is 75 % of the baseline's CPU (aim two thirds): **met**, 70.7 %. The new head's
core configuration ended SIGNOFF PASS and the whole IP's SIGNOFF OPEN (38 of 41 items, faults 3
of 3), as the baseline's.

By bench (the two tables below):

| bench | fcc945c | 54e8027 | ratio | the cuts (each in its bench's section) |
|---|---|---|---|---|
| iq | 4,124 | 3,051 | 0.74 | one search run a sample, chop 1 walked from chop 0's bracketed threshold; the search run stands for the final code's run where that code is 32 and the ends are not read |
| lock | 3,228 | 2,515 | 0.78 | KLU, only the read vectors saved; the drift run on the top without the divider past its first stage and without the PFD; tuning points shared |
| osc | 1,932 | 1,086 | 0.56 | KLU, the runs' ends; the band table and drift runs read 12 cycles from 3 ns; the stress reads inside the band runs |
| settle | 822 | 485 | 0.59 | KLU, the saved vectors; tuning points shared |
| model | 692 | 554 | 0.80 | KLU in the oscillator's decks, vc_port in one transient; tuning points shared |
| quad | 544 | 508 | 0.93 | only the tank voltages saved |
| p1 | 466 | 358 | 0.77 | KLU, the read vectors; qflip latched at 6 ns, the run 6 ns shorter |
| flow | 280 | 287 | 1.03 | none (the same flow) |
| pfdcp | 226 | 133 | 0.59 | the band search's point read once; tuning points shared |
| rtl | 33 | 32 | 0.97 | none |
| ron | 20 | 25 | 1.25 | KLU in its osc.sp decks (a few seconds a corner) |
| faults' reruns | 774 | 256 | 0.33 | the filter slip caught by the pfdcp bench's row filter_margin_bound (three pfdcp runs, not three model runs) |

Two of these cuts were taken out again by the CPU cut's review: the tuning points shared between
the benches of a run (design review W1; section Tuning points: each bench runs its own) and the
filter slip aimed at the pfdcp bench (W2; section Planted circuit faults), so the lock, settle,
model and pfdcp rows and the faults' reruns above stand for 54e8027, not for the repaired head.

**How far one run's CPU moves.** The same work read differently on this machine over the day: the
baseline fcc945c took 14,701 CPU-s at 20:51 on 2026-12-22 and 13,140 at 01:14 on 2026-12-23 (the
unchanged benches flow 309 and 280, rtl 36 and 33); e848496's benches took 12,513 CPU-s at 20:17
and, as 402b4c0, 10,841 at 22:07. A process's CPU seconds for one piece of work also rise with
the number of busy cores (design note: the sign-off run's CPU under load). So only runs one after
the other compare: the earlier pair, e848496 then fcc945c (2026-12-22, 20:17-21:30), read 12,513
against 14,701 CPU-s, 0.851.
Where a bench's work fell, its sections give the load-free count too (ngspice's `rusage`: time
points, Newton iterations, circuit equations), which the machine's load does not move.

**Tried and not kept** (design notes): the operating point by source stepping (a stress run's
first time point failed at tt, twice), a staircase of vc points in one run (a running oscillator,
not a fresh start), pushing read from 3 ns (the supply spur moved 1.5 dB), chop 0 as a walk (the
comparator's threshold is not known before chop 0 brackets it), chop 1 in fewer decisions
(decisions on a phase still creeping moved flips by up to four codes), `.options bypass` (f moved
1.7 %), looser tolerances (reltol 2e-3, abstol 1e-9: 3-4 % fewer iterations, not worth a moved
figure).

<!-- generated by benches/cpu_table.py from the sign-off run inside .ci/run on a clean clone of 54e8027 (2026-12-23, 01:49-02:11, right after fcc945c's, nothing else running on the machine: 8 cores, AMD EPYC; CI wall time 1321 s) -->
CPU-seconds of the sign-off run inside .ci/run on a clean clone of 54e8027 (2026-12-23, 01:49-02:11, right after fcc945c's, nothing else running on the machine: 8 cores, AMD EPYC; CI wall time 1321 s), by bench and corner (generated by benches/cpu_table.py from its run folder: each job's cpu_s, its own process and its ngspice runs'). Start and end: seconds from the run's start.

| bench | corner | jobs | CPU-s | share | start (s) | end (s) |
|---|---|---|---|---|---|---|
| ron | ss | 1 | 9 | 0.1 % | 3 | 8 |
| ron | tt | 1 | 8 | 0.1 % | 3 | 9 |
| iq | tt | 10 | 998 | 10.7 % | 3 | 260 |
| ron | ff | 1 | 7 | 0.1 % | 3 | 8 |
| osc | ss | 1 | 356 | 3.8 % | 3 | 244 |
| osc | ff | 1 | 374 | 4.0 % | 3 | 297 |
| osc | tt | 1 | 356 | 3.8 % | 3 | 264 |
| iq | ss | 10 | 1048 | 11.3 % | 219 | 482 |
| iq | ff | 10 | 1005 | 10.8 % | 367 | 585 |
| model | tt | 1 | 180 | 1.9 % | 480 | 662 |
| model | ss | 1 | 173 | 1.9 % | 482 | 660 |
| model | ff | 1 | 201 | 2.2 % | 496 | 739 |
| lock | tt | 1 | 808 | 8.7 % | 511 | 997 |
| lock | ss | 1 | 834 | 9.0 % | 548 | 1077 |
| lock | ff | 1 | 873 | 9.4 % | 548 | 1111 |
| pfdcp | tt | 1 | 45 | 0.5 % | 554 | 624 |
| pfdcp | ss | 1 | 43 | 0.5 % | 585 | 668 |
| pfdcp | ff | 1 | 45 | 0.5 % | 624 | 696 |
| rtl | tt | 1 | 32 | 0.3 % | 660 | 695 |
| flow | tt | 1 | 287 | 3.1 % | 662 | 893 |
| settle | tt | 1 | 151 | 1.6 % | 668 | 915 |
| settle | ss | 1 | 157 | 1.7 % | 695 | 1049 |
| settle | ff | 1 | 177 | 1.9 % | 696 | 1073 |
| p1 | tt | 1 | 118 | 1.3 % | 739 | 1030 |
| p1 | ss | 1 | 103 | 1.1 % | 893 | 1057 |
| p1 | ff | 1 | 137 | 1.5 % | 915 | 1082 |
| quad | tt | 1 | 168 | 1.8 % | 997 | 1128 |
| quad | ss | 1 | 152 | 1.6 % | 1030 | 1116 |
| quad | ff | 1 | 188 | 2.0 % | 1049 | 1155 |
| fault lpf_c1_one_unit: pfdcp | tt | 1 | 68 | 0.7 % | 1159 | 1218 |
| fault lpf_c1_one_unit: pfdcp | ss | 1 | 63 | 0.7 % | 1159 | 1215 |
| fault lpf_c1_one_unit: pfdcp | ff | 1 | 74 | 0.8 % | 1215 | 1280 |
| fault tail_bank_msb_double: ron | ss | 1 | 8 | 0.1 % | 1162 | 1165 |
| fault tail_bank_msb_double: ron | tt | 1 | 8 | 0.1 % | 1162 | 1165 |
| fault tail_bank_msb_double: ron | ff | 1 | 6 | 0.1 % | 1165 | 1167 |
| fault trim_midpoint_one_phase: rtl | tt | 1 | 31 | 0.3 % | 1157 | 1187 |
| total | | 63 | 9289 | 100 % | | |

| bench | jobs | CPU-s | share |
|---|---|---|---|
| iq | 30 | 3051 | 32.8 % |
| lock | 3 | 2515 | 27.1 % |
| osc | 3 | 1086 | 11.7 % |
| model | 3 | 554 | 6.0 % |
| quad | 3 | 508 | 5.5 % |
| settle | 3 | 485 | 5.2 % |
| p1 | 3 | 358 | 3.9 % |
| flow | 1 | 287 | 3.1 % |
| pfdcp | 3 | 133 | 1.4 % |
| rtl | 1 | 32 | 0.3 % |
| ron | 3 | 25 | 0.3 % |
| faults' reruns | 7 | 256 | 2.8 % |
| total | 63 | 9289 | 100 % |

- the last job ended 1280 s after the run's start; 7.3 CPU-s a second of wall on average over that span
- signoff's own time for spec: 1156 s (report.json)
- signoff's own time for faults: 125 s (report.json)

<!-- generated by benches/cpu_table.py from the sign-off run inside .ci/run on a clean clone of fcc945c (2026-12-23, 01:14-01:49, nothing else running on the machine: 8 cores, AMD EPYC; CI wall time 2057 s) -->
CPU-seconds of the sign-off run inside .ci/run on a clean clone of fcc945c (2026-12-23, 01:14-01:49, nothing else running on the machine: 8 cores, AMD EPYC; CI wall time 2057 s), by bench and corner (generated by benches/cpu_table.py from its run folder: each job's cpu_s, its own process and its ngspice runs'). Start and end: seconds from the run's start.

| bench | corner | jobs | CPU-s | share | start (s) | end (s) |
|---|---|---|---|---|---|---|
| osc | ss | 1 | 610 | 4.6 % | 2 | 488 |
| osc | tt | 1 | 645 | 4.9 % | 2 | 625 |
| ron | tt | 1 | 8 | 0.1 % | 2 | 8 |
| iq | tt | 10 | 1312 | 10.0 % | 2 | 314 |
| osc | ff | 1 | 677 | 5.2 % | 2 | 701 |
| ron | ff | 1 | 6 | 0.0 % | 2 | 6 |
| ron | ss | 1 | 6 | 0.0 % | 2 | 7 |
| iq | ss | 10 | 1410 | 10.7 % | 186 | 631 |
| iq | ff | 10 | 1402 | 10.7 % | 502 | 798 |
| model | tt | 1 | 222 | 1.7 % | 702 | 1021 |
| model | ss | 1 | 221 | 1.7 % | 716 | 1014 |
| model | ff | 1 | 249 | 1.9 % | 723 | 1080 |
| lock | tt | 1 | 1094 | 8.3 % | 736 | 1381 |
| lock | ss | 1 | 1080 | 8.2 % | 740 | 1402 |
| lock | ff | 1 | 1053 | 8.0 % | 775 | 1440 |
| pfdcp | tt | 1 | 75 | 0.6 % | 780 | 902 |
| pfdcp | ss | 1 | 71 | 0.5 % | 798 | 895 |
| pfdcp | ff | 1 | 79 | 0.6 % | 895 | 1043 |
| rtl | tt | 1 | 33 | 0.2 % | 902 | 935 |
| flow | tt | 1 | 280 | 2.1 % | 935 | 1157 |
| settle | tt | 1 | 266 | 2.0 % | 1014 | 1479 |
| settle | ss | 1 | 256 | 2.0 % | 1021 | 1479 |
| settle | ff | 1 | 299 | 2.3 % | 1043 | 1578 |
| p1 | tt | 1 | 155 | 1.2 % | 1080 | 1401 |
| p1 | ss | 1 | 141 | 1.1 % | 1157 | 1454 |
| p1 | ff | 1 | 170 | 1.3 % | 1381 | 1537 |
| quad | tt | 1 | 177 | 1.3 % | 1401 | 1530 |
| quad | ss | 1 | 163 | 1.2 % | 1402 | 1494 |
| quad | ff | 1 | 204 | 1.6 % | 1440 | 1567 |
| fault lpf_c1_one_unit: model | ss | 1 | 235 | 1.8 % | 1582 | 1798 |
| fault lpf_c1_one_unit: model | tt | 1 | 231 | 1.8 % | 1582 | 1794 |
| fault lpf_c1_one_unit: model | ff | 1 | 245 | 1.9 % | 1794 | 2021 |
| fault tail_bank_msb_double: ron | tt | 1 | 10 | 0.1 % | 1585 | 1590 |
| fault tail_bank_msb_double: ron | ss | 1 | 7 | 0.1 % | 1585 | 1589 |
| fault tail_bank_msb_double: ron | ff | 1 | 9 | 0.1 % | 1589 | 1593 |
| fault trim_midpoint_one_phase: rtl | tt | 1 | 36 | 0.3 % | 1580 | 1616 |
| total | | 63 | 13140 | 100 % | | |

| bench | jobs | CPU-s | share |
|---|---|---|---|
| iq | 30 | 4124 | 31.4 % |
| lock | 3 | 3228 | 24.6 % |
| osc | 3 | 1932 | 14.7 % |
| settle | 3 | 822 | 6.3 % |
| model | 3 | 692 | 5.3 % |
| quad | 3 | 544 | 4.1 % |
| p1 | 3 | 466 | 3.5 % |
| flow | 1 | 280 | 2.1 % |
| pfdcp | 3 | 226 | 1.7 % |
| rtl | 1 | 33 | 0.2 % |
| ron | 3 | 20 | 0.2 % |
| faults' reruns | 7 | 774 | 5.9 % |
| total | 63 | 13140 | 100 % |

- the last job ended 2021 s after the run's start; 6.5 CPU-s a second of wall on average over that span
- signoff's own time for spec: 1578 s (report.json)
- signoff's own time for faults: 444 s (report.json)

### Every row before and after

The before column is the baseline's run above, the after column the new head's. Each bench states
its tolerance and the reason in its own section; benches/values_table.py holds them (TOLERANCE).
Against e848496's sign-off run (2026-12-22) the new head's 266 figures are all within tolerance
too: the iq rows and duty within 2e-4 (the same flips and final codes in all 30 samples), the osc
bench's range_low, range_high, band_overlap and drift_after_calibration by 0.03-1.21 MHz (the band
table's 3 ns window, osc section), step_agreement by -0.13 / -0.10 / +0.01 points at ff / ss / tt
(the drift run's top, lock section), every other row the same to its printed digit.

<!-- generated by benches/values_table.py from fcc945c's sign-off run (2026-12-23) and 54e8027's sign-off run (2026-12-23) -->
Every row's figure in fcc945c's sign-off run (2026-12-23) (before) and 54e8027's sign-off run (2026-12-23) (after), with the tolerance its bench states (generated by benches/values_table.py from the two runs' values.csv).

| row | where | before | after | change | tolerance | within |
|---|---|---|---|---|---|---|
| amplitude_code_largest | ff | 1 | 1 | +0  | exact | yes |
| amplitude_code_largest | ss | 1 | 1 | +0  | exact | yes |
| amplitude_code_largest | tt | 1 | 1 | +0  | exact | yes |
| band_overlap | ff | 130.577 | 130.345 | -0.232 MHz | 2 | yes |
| band_overlap | ss | 60.0184 | 59.7982 | -0.2202 MHz | 2 | yes |
| band_overlap | tt | 105.185 | 104.763 | -0.422 MHz | 2 | yes |
| core_power | ff | 4.60178 | 4.60178 | +0 mW | 0.5 % | yes |
| core_power | ss | 5.0643 | 5.0643 | +0 mW | 0.5 % | yes |
| core_power | tt | 4.72449 | 4.72449 | +0 mW | 0.5 % | yes |
| core_source_saturated | ff | 0.351626 | 0.351624 | -2e-06 V | 0.005 | yes |
| core_source_saturated | ss | 0.0729262 | 0.0729259 | -3e-07 V | 0.005 | yes |
| core_source_saturated | tt | 0.205198 | 0.205198 | +0 V | 0.005 | yes |
| current_window | ff | 0.250208 | 0.250208 | +0 deg | 0.5 | yes |
| current_window | ss | 0.709319 | 0.709319 | +0 deg | 0.5 | yes |
| current_window | tt | 0.470428 | 0.470428 | +0 deg | 0.5 | yes |
| device_stress | ff | 1.93274 | 1.93274 | +0 V | 0.005 | yes |
| device_stress | ss | 1.83566 | 1.83566 | +0 V | 0.005 | yes |
| device_stress | tt | 1.86498 | 1.86498 | +0 V | 0.005 | yes |
| device_stress_margin | ff | 1.93274 | 1.93274 | +0 V | 0.005 | yes |
| device_stress_margin | ss | 1.83566 | 1.83566 | +0 V | 0.005 | yes |
| device_stress_margin | tt | 1.86498 | 1.86498 | +0 V | 0.005 | yes |
| device_stress_rated | ff | 1.3918 | 1.3918 | +0 V | 0.005 | yes |
| device_stress_rated | ss | 1.42745 | 1.42745 | +0 V | 0.005 | yes |
| device_stress_rated | tt | 1.38687 | 1.38687 | +0 V | 0.005 | yes |
| drift_after_calibration | ss | 4.86017 | 5.10305 | +0.2429 MHz | 2 | yes |
| duty | ff sample 1 | 49.9435 | 49.9435 | +0 % | 0.05 | yes |
| duty | ff sample 1 | 49.9465 | 49.9465 | +0 % | 0.05 | yes |
| duty | ff sample 2 | 49.5428 | 49.5428 | +0 % | 0.05 | yes |
| duty | ff sample 2 | 49.9864 | 49.9864 | +0 % | 0.05 | yes |
| duty | ff sample 3 | 50.2483 | 50.2483 | +0 % | 0.05 | yes |
| duty | ff sample 3 | 49.9558 | 49.9558 | +0 % | 0.05 | yes |
| duty | ff sample 4 | 49.7206 | 49.7206 | +0 % | 0.05 | yes |
| duty | ff sample 4 | 50.1256 | 50.1256 | +0 % | 0.05 | yes |
| duty | ff sample 5 | 50.2585 | 50.2585 | +0 % | 0.05 | yes |
| duty | ff sample 5 | 50.0172 | 50.0172 | +0 % | 0.05 | yes |
| duty | ff sample 6 | 50.2001 | 50.2001 | +0 % | 0.05 | yes |
| duty | ff sample 6 | 49.8994 | 49.8994 | +0 % | 0.05 | yes |
| duty | ff sample 7 | 50.1774 | 50.1774 | +0 % | 0.05 | yes |
| duty | ff sample 7 | 50.0046 | 50.0046 | +0 % | 0.05 | yes |
| duty | ff sample 8 | 50.4134 | 50.4134 | +0 % | 0.05 | yes |
| duty | ff sample 8 | 49.8166 | 49.8166 | +0 % | 0.05 | yes |
| duty | ff sample 9 | 50.2163 | 50.2163 | +0 % | 0.05 | yes |
| duty | ff sample 9 | 49.6599 | 49.6599 | +0 % | 0.05 | yes |
| duty | ff sample 10 | 50.0872 | 50.0872 | +0 % | 0.05 | yes |
| duty | ff sample 10 | 49.9206 | 49.9206 | +0 % | 0.05 | yes |
| duty | ss sample 1 | 50.025 | 50.025 | +0 % | 0.05 | yes |
| duty | ss sample 1 | 49.9375 | 49.9375 | +0 % | 0.05 | yes |
| duty | ss sample 2 | 49.5258 | 49.5258 | +0 % | 0.05 | yes |
| duty | ss sample 2 | 50.2098 | 50.2098 | +0 % | 0.05 | yes |
| duty | ss sample 3 | 50.4422 | 50.4422 | +0 % | 0.05 | yes |
| duty | ss sample 3 | 49.9342 | 49.9342 | +0 % | 0.05 | yes |
| duty | ss sample 4 | 49.9561 | 49.9561 | +0 % | 0.05 | yes |
| duty | ss sample 4 | 50.1906 | 50.1906 | +0 % | 0.05 | yes |
| duty | ss sample 5 | 50.4488 | 50.4488 | +0 % | 0.05 | yes |
| duty | ss sample 5 | 50.0523 | 50.0523 | +0 % | 0.05 | yes |
| duty | ss sample 6 | 50.379 | 50.379 | +0 % | 0.05 | yes |
| duty | ss sample 6 | 49.9707 | 49.9707 | +0 % | 0.05 | yes |
| duty | ss sample 7 | 50.313 | 50.313 | +0 % | 0.05 | yes |
| duty | ss sample 7 | 50.0612 | 50.0612 | +0 % | 0.05 | yes |
| duty | ss sample 8 | 50.6278 | 50.6278 | +0 % | 0.05 | yes |
| duty | ss sample 8 | 49.9053 | 49.9053 | +0 % | 0.05 | yes |
| duty | ss sample 9 | 50.4012 | 50.4012 | +0 % | 0.05 | yes |
| duty | ss sample 9 | 49.6783 | 49.6783 | +0 % | 0.05 | yes |
| duty | ss sample 10 | 50.2687 | 50.2687 | +0 % | 0.05 | yes |
| duty | ss sample 10 | 50.0507 | 50.0507 | +0 % | 0.05 | yes |
| duty | tt sample 1 | 49.9722 | 49.9722 | +0 % | 0.05 | yes |
| duty | tt sample 1 | 49.9407 | 49.9407 | +0 % | 0.05 | yes |
| duty | tt sample 2 | 49.5393 | 49.5393 | +0 % | 0.05 | yes |
| duty | tt sample 2 | 50.0645 | 50.0645 | +0 % | 0.05 | yes |
| duty | tt sample 3 | 50.3266 | 50.3266 | +0 % | 0.05 | yes |
| duty | tt sample 3 | 49.9344 | 49.9344 | +0 % | 0.05 | yes |
| duty | tt sample 4 | 49.814 | 49.814 | +0 % | 0.05 | yes |
| duty | tt sample 4 | 50.1479 | 50.1479 | +0 % | 0.05 | yes |
| duty | tt sample 5 | 50.3311 | 50.3311 | +0 % | 0.05 | yes |
| duty | tt sample 5 | 50.0337 | 50.0337 | +0 % | 0.05 | yes |
| duty | tt sample 6 | 50.2721 | 50.2721 | +0 % | 0.05 | yes |
| duty | tt sample 6 | 49.9243 | 49.9243 | +0 % | 0.05 | yes |
| duty | tt sample 7 | 50.2253 | 50.2253 | +0 % | 0.05 | yes |
| duty | tt sample 7 | 50.0335 | 50.0335 | +0 % | 0.05 | yes |
| duty | tt sample 8 | 50.4963 | 50.4963 | +0 % | 0.05 | yes |
| duty | tt sample 8 | 49.8511 | 49.8511 | +0 % | 0.05 | yes |
| duty | tt sample 9 | 50.2848 | 50.2848 | +0 % | 0.05 | yes |
| duty | tt sample 9 | 49.6616 | 49.6616 | +0 % | 0.05 | yes |
| duty | tt sample 10 | 50.1579 | 50.1579 | +0 % | 0.05 | yes |
| duty | tt sample 10 | 49.9672 | 49.9672 | +0 % | 0.05 | yes |
| flow_hold | tt | 0.0748 | 0.0748 | +0 ns | exact | yes |
| flow_setup | tt | 0.0537 | 0.0537 | +0 ns | exact | yes |
| flow_violations | tt | 0 | 0 | +0  | exact | yes |
| fo_over_fbare | ff | 0.991915 | 0.991915 | +0  | 0.001 | yes |
| fo_over_fbare | ss | 0.977798 | 0.977798 | +0  | 0.001 | yes |
| fo_over_fbare | tt | 0.985354 | 0.985354 | +0  | 0.001 | yes |
| iq_error | ff sample 1 | 0.0665 | 0.0665 | +0 deg | 0.2 | yes |
| iq_error | ff sample 2 | 0.6905 | 0.6905 | +0 deg | 0.2 | yes |
| iq_error | ff sample 3 | 5.9043 | 5.9043 | +0 deg | 0.2 | yes |
| iq_error | ff sample 4 | 0.16 | 0.16 | +0 deg | 0.2 | yes |
| iq_error | ff sample 5 | 0.2825 | 0.3782 | +0.0957 deg | 0.2 | yes |
| iq_error | ff sample 6 | 0.1672 | 0.0781 | -0.0891 deg | 0.2 | yes |
| iq_error | ff sample 7 | 0.0335 | 0.1292 | +0.0957 deg | 0.2 | yes |
| iq_error | ff sample 8 | 0.192 | 0.192 | +0 deg | 0.2 | yes |
| iq_error | ff sample 9 | 0.0772 | 0.0122 | -0.065 deg | 0.2 | yes |
| iq_error | ff sample 10 | 0.0776 | 0.0775 | -0.0001 deg | 0.2 | yes |
| iq_error | ss sample 1 | 0.0969 | 0.0969 | +0 deg | 0.2 | yes |
| iq_error | ss sample 2 | 0.1131 | 0.1131 | +0 deg | 0.2 | yes |
| iq_error | ss sample 3 | 11.9259 | 11.9259 | +0 deg | 0.2 | yes |
| iq_error | ss sample 4 | 0.2232 | 0.0628 | -0.1604 deg | 0.2 | yes |
| iq_error | ss sample 5 | 0.4895 | 0.4895 | +0 deg | 0.2 | yes |
| iq_error | ss sample 6 | 0.2511 | 0.2511 | +0 deg | 0.2 | yes |
| iq_error | ss sample 7 | 0.047 | 0.047 | +0 deg | 0.2 | yes |
| iq_error | ss sample 8 | 0.1177 | 0.286 | +0.1683 deg | 0.2 | yes |
| iq_error | ss sample 9 | 0.0071 | 0.0071 | +0 deg | 0.2 | yes |
| iq_error | ss sample 10 | 0.344 | 0.344 | +0 deg | 0.2 | yes |
| iq_error | tt sample 1 | 0.1779 | 0.1778 | -0.0001 deg | 0.2 | yes |
| iq_error | tt sample 2 | 0.4652 | 0.4652 | +0 deg | 0.2 | yes |
| iq_error | tt sample 3 | 7.63 | 7.63 | +0 deg | 0.2 | yes |
| iq_error | tt sample 4 | 0.1884 | 0.0705 | -0.1179 deg | 0.2 | yes |
| iq_error | tt sample 5 | 0.3118 | 0.3118 | +0 deg | 0.2 | yes |
| iq_error | tt sample 6 | 0.1752 | 0.1752 | +0 deg | 0.2 | yes |
| iq_error | tt sample 7 | 0.0391 | 0.1573 | +0.1182 deg | 0.2 | yes |
| iq_error | tt sample 8 | 0.1277 | 0.2442 | +0.1165 deg | 0.2 | yes |
| iq_error | tt sample 9 | 0.0017 | 0.0017 | +0 deg | 0.2 | yes |
| iq_error | tt sample 10 | 0.1864 | 0.1865 | +0.0001 deg | 0.2 | yes |
| iq_error_stretch | ff sample 1 | 0.0665 | 0.0665 | +0 deg | 0.2 | yes |
| iq_error_stretch | ff sample 2 | 0.6905 | 0.6905 | +0 deg | 0.2 | yes |
| iq_error_stretch | ff sample 3 | 5.9043 | 5.9043 | +0 deg | 0.2 | yes |
| iq_error_stretch | ff sample 4 | 0.16 | 0.16 | +0 deg | 0.2 | yes |
| iq_error_stretch | ff sample 5 | 0.2825 | 0.3782 | +0.0957 deg | 0.2 | yes |
| iq_error_stretch | ff sample 6 | 0.1672 | 0.0781 | -0.0891 deg | 0.2 | yes |
| iq_error_stretch | ff sample 7 | 0.0335 | 0.1292 | +0.0957 deg | 0.2 | yes |
| iq_error_stretch | ff sample 8 | 0.192 | 0.192 | +0 deg | 0.2 | yes |
| iq_error_stretch | ff sample 9 | 0.0772 | 0.0122 | -0.065 deg | 0.2 | yes |
| iq_error_stretch | ff sample 10 | 0.0776 | 0.0775 | -0.0001 deg | 0.2 | yes |
| iq_error_stretch | ss sample 1 | 0.0969 | 0.0969 | +0 deg | 0.2 | yes |
| iq_error_stretch | ss sample 2 | 0.1131 | 0.1131 | +0 deg | 0.2 | yes |
| iq_error_stretch | ss sample 3 | 11.9259 | 11.9259 | +0 deg | 0.2 | yes |
| iq_error_stretch | ss sample 4 | 0.2232 | 0.0628 | -0.1604 deg | 0.2 | yes |
| iq_error_stretch | ss sample 5 | 0.4895 | 0.4895 | +0 deg | 0.2 | yes |
| iq_error_stretch | ss sample 6 | 0.2511 | 0.2511 | +0 deg | 0.2 | yes |
| iq_error_stretch | ss sample 7 | 0.047 | 0.047 | +0 deg | 0.2 | yes |
| iq_error_stretch | ss sample 8 | 0.1177 | 0.286 | +0.1683 deg | 0.2 | yes |
| iq_error_stretch | ss sample 9 | 0.0071 | 0.0071 | +0 deg | 0.2 | yes |
| iq_error_stretch | ss sample 10 | 0.344 | 0.344 | +0 deg | 0.2 | yes |
| iq_error_stretch | tt sample 1 | 0.1779 | 0.1778 | -0.0001 deg | 0.2 | yes |
| iq_error_stretch | tt sample 2 | 0.4652 | 0.4652 | +0 deg | 0.2 | yes |
| iq_error_stretch | tt sample 3 | 7.63 | 7.63 | +0 deg | 0.2 | yes |
| iq_error_stretch | tt sample 4 | 0.1884 | 0.0705 | -0.1179 deg | 0.2 | yes |
| iq_error_stretch | tt sample 5 | 0.3118 | 0.3118 | +0 deg | 0.2 | yes |
| iq_error_stretch | tt sample 6 | 0.1752 | 0.1752 | +0 deg | 0.2 | yes |
| iq_error_stretch | tt sample 7 | 0.0391 | 0.1573 | +0.1182 deg | 0.2 | yes |
| iq_error_stretch | tt sample 8 | 0.1277 | 0.2442 | +0.1165 deg | 0.2 | yes |
| iq_error_stretch | tt sample 9 | 0.0017 | 0.0017 | +0 deg | 0.2 | yes |
| iq_error_stretch | tt sample 10 | 0.1864 | 0.1865 | +0.0001 deg | 0.2 | yes |
| iq_error_untrimmed | ff sample 1 | 0.1359 | 0.1359 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 2 | 2.3464 | 2.3464 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 3 | 9.0177 | 9.0177 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 4 | 0.0645 | 0.0645 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 5 | 1.884 | 1.884 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 6 | 0.4666 | 0.4666 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 7 | 0.2165 | 0.2165 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 8 | 0.3786 | 0.3786 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 9 | 1.1375 | 1.1375 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ff sample 10 | 0.0828 | 0.0828 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 1 | 0.2157 | 0.2157 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 2 | 4.5996 | 4.5996 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 3 | 18.6923 | 18.6923 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 4 | 0.0643 | 0.0643 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 5 | 3.6953 | 3.6953 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 6 | 0.8193 | 0.8193 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 7 | 0.0557 | 0.0557 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 8 | 0.8178 | 0.8178 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 9 | 2.3091 | 2.3091 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | ss sample 10 | 0.3474 | 0.3474 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 1 | 0.1764 | 0.1764 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 2 | 3.0563 | 3.0563 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 3 | 11.9546 | 11.9546 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 4 | 0.0744 | 0.0744 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 5 | 2.4649 | 2.4649 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 6 | 0.5558 | 0.5558 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 7 | 0.1625 | 0.1625 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 8 | 0.5178 | 0.5178 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 9 | 1.5003 | 1.5003 | +0 deg | 0.05 | yes |
| iq_error_untrimmed | tt sample 10 | 0.1819 | 0.1819 | +0 deg | 0.05 | yes |
| iq_per_pct_tank_c | ff | 5.17818 | 5.17818 | +0 deg | 2 % | yes |
| iq_per_pct_tank_c | ss | 10.792 | 10.792 | +0 deg | 2 % | yes |
| iq_per_pct_tank_c | tt | 6.88692 | 6.88692 | +0 deg | 2 % | yes |
| jitter | ff | 0.903751 | 0.902313 | -0.001438 ps | 2 % | yes |
| jitter | ss | 0.924011 | 0.92399 | -2.1e-05 ps | 2 % | yes |
| jitter | tt | 0.87474 | 0.874113 | -0.000627 ps | 2 % | yes |
| jitter_stretch | ff | 0.903751 | 0.902313 | -0.001438 ps | 2 % | yes |
| jitter_stretch | ss | 0.924011 | 0.92399 | -2.1e-05 ps | 2 % | yes |
| jitter_stretch | tt | 0.87474 | 0.874113 | -0.000627 ps | 2 % | yes |
| lock_frequency | ff | 1.693 | 7.276 | +5.583 ppm | 10 | yes |
| lock_frequency | ss | 1.332 | 1.332 | +0 ppm | 10 | yes |
| lock_frequency | tt | 0.289 | 0.289 | +0 ppm | 10 | yes |
| lock_phase | ff | 32.7 | 32.69 | -0.01 ps | 5 | yes |
| lock_phase | ss | 1.97 | 1.97 | +0 ps | 5 | yes |
| lock_phase | tt | 1.15 | 1.15 | +0 ps | 5 | yes |
| lock_time | ff | 8.984 | 8.976 | -0.008 us | 2 % | yes |
| lock_time | ss | 9.376 | 9.376 | +0 us | 2 % | yes |
| lock_time | tt | 9.112 | 9.112 | +0 us | 2 % | yes |
| lock_transistor_count | ff | 0 | 0 | +0  | exact | yes |
| lock_transistor_count | ss | 0 | 0 | +0  | exact | yes |
| lock_transistor_count | tt | 0 | 0 | +0  | exact | yes |
| lock_transistor_sign | ff | 1 | 1 | +0  | exact | yes |
| lock_transistor_sign | ss | 1 | 1 | +0  | exact | yes |
| lock_transistor_sign | tt | 1 | 1 | +0  | exact | yes |
| lock_typical | tt | 0.289 | 0.289 | +0 ppm | 10 | yes |
| logic_bench | tt | 0 | 0 | +0  | exact | yes |
| logic_coverage | tt | 6 | 6 | +0  | exact | yes |
| loop_bandwidth_high | ff | 1.67247 | 1.67602 | +0.00355 MHz | 1 % | yes |
| loop_bandwidth_high | ff | 2.0338 | 2.03825 | +0.00445 MHz | 1 % | yes |
| loop_bandwidth_high | ss | 1.56965 | 1.56974 | +9e-05 MHz | 1 % | yes |
| loop_bandwidth_high | ss | 1.78632 | 1.78643 | +0.00011 MHz | 1 % | yes |
| loop_bandwidth_high | tt | 1.63643 | 1.63841 | +0.00198 MHz | 1 % | yes |
| loop_bandwidth_high | tt | 1.93889 | 1.94125 | +0.00236 MHz | 1 % | yes |
| loop_bandwidth_low | ff | 1.67247 | 1.67602 | +0.00355 MHz | 1 % | yes |
| loop_bandwidth_low | ff | 2.0338 | 2.03825 | +0.00445 MHz | 1 % | yes |
| loop_bandwidth_low | ss | 1.56965 | 1.56974 | +9e-05 MHz | 1 % | yes |
| loop_bandwidth_low | ss | 1.78632 | 1.78643 | +0.00011 MHz | 1 % | yes |
| loop_bandwidth_low | tt | 1.63643 | 1.63841 | +0.00198 MHz | 1 % | yes |
| loop_bandwidth_low | tt | 1.93889 | 1.94125 | +0.00236 MHz | 1 % | yes |
| phase_margin | ff | 52.2741 | 52.2924 | +0.0183 deg | 0.5 | yes |
| phase_margin | ff | 53.4471 | 53.4542 | +0.0071 deg | 0.5 | yes |
| phase_margin | ss | 56.5434 | 56.5432 | -0.0002 deg | 0.5 | yes |
| phase_margin | ss | 55.8735 | 55.8731 | -0.0004 deg | 0.5 | yes |
| phase_margin | tt | 55.0109 | 55.0135 | +0.0026 deg | 0.5 | yes |
| phase_margin | tt | 54.9693 | 54.966 | -0.0033 deg | 0.5 | yes |
| power | tt | 20.822 | 20.822 | +0 mW | 0.5 % | yes |
| quadrature_from_inphase | ff | 0.140459 | 0.140459 | +0 deg | 0.5 | yes |
| quadrature_from_inphase | ss | 0.413255 | 0.413255 | +0 deg | 0.5 | yes |
| quadrature_from_inphase | tt | 0.221933 | 0.210035 | -0.0119 deg | 0.5 | yes |
| range_high | ff | 4.52096 | 4.52018 | -0.00078 GHz | 0.1 % | yes |
| range_high | ss | 4.28814 | 4.28864 | +0.0005 GHz | 0.1 % | yes |
| range_high | tt | 4.40874 | 4.40871 | -3e-05 GHz | 0.1 % | yes |
| range_low | ff | 3.71692 | 3.71571 | -0.00121 GHz | 0.1 % | yes |
| range_low | ss | 3.43957 | 3.44005 | +0.00048 GHz | 0.1 % | yes |
| range_low | tt | 3.57106 | 3.57058 | -0.00048 GHz | 0.1 % | yes |
| ref_spur | ff | -86.8628 | -86.8628 | +0 dBc | 0.5 | yes |
| ref_spur | ss | -80.8159 | -80.8159 | +0 dBc | 0.5 | yes |
| ref_spur | tt | -92.9292 | -92.9292 | +0 dBc | 0.5 | yes |
| rotation_sense | ff | 1 | 1 | +0  | exact | yes |
| rotation_sense | ss | 1 | 1 | +0  | exact | yes |
| rotation_sense | tt | 1 | 1 | +0  | exact | yes |
| settle_time | ff | 0.704 | 0.704 | +0 us | 2 % | yes |
| settle_time | ss | 0.968 | 0.968 | +0 us | 2 % | yes |
| settle_time | tt | 0.84 | 0.84 | +0 us | 2 % | yes |
| startup_gain | ff | 3.38701 | 3.38701 | +0  | 0.5 % | yes |
| startup_gain | ss | 3.17854 | 3.17854 | +0  | 0.5 % | yes |
| startup_gain | tt | 3.51941 | 3.51933 | -8e-05  | 0.5 % | yes |
| step_agreement | ff | 7.07 | 7.08 | +0.01 % | 1 | yes |
| step_agreement | ss | 15.6 | 15.5 | -0.1 % | 1 | yes |
| step_agreement | tt | 11.34 | 11.38 | +0.04 % | 1 | yes |
| supply_spur | ff | -63.0695 | -63.0695 | +0 dBc | 0.5 | yes |
| supply_spur | ss | -75.563 | -75.563 | +0 dBc | 0.5 | yes |
| supply_spur | tt | -69.1096 | -69.1096 | +0 dBc | 0.5 | yes |
| tail_drive | ff | 12.4616 | 12.4616 | +0 GHz | 0.5 % | yes |
| tail_drive | ss | 8.09318 | 8.09318 | +0 GHz | 0.5 % | yes |
| tail_drive | tt | 10.0668 | 10.0668 | +0 GHz | 0.5 % | yes |
| tail_window | ff | 0.219061 | 0.219061 | +0 deg | 0.5 | yes |
| tail_window | ss | 0.672472 | 0.672472 | +0 deg | 0.5 | yes |
| tail_window | tt | 0.361853 | 0.361853 | +0 deg | 0.5 | yes |
| trim_step_flip | ff | 0.0928992 | 0.0928992 | +0 deg | 5 % | yes |
| trim_step_flip | ss | 0.188146 | 0.188146 | +0 deg | 5 % | yes |
| trim_step_flip | tt | 0.126439 | 0.126439 | +0 deg | 5 % | yes |

- 263 figures; 263 within their bench's tolerance, 0 past it
- new row, not in the earlier run: filter_margin_bound (ff 64.8961 deg, ss 64.8486 deg, tt 64.8788 deg)
