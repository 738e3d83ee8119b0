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
  stress_v takes the kit's 1.8 V devices only; a device with a rating of its own (qvco_lib.RATED:
  the native nfet_03v3_nvt varactors, 3.3 V) goes into stress_hv_v (its worst voltage) and
  stress_hv_margin_v (the smallest margin to its own rating).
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
- Drift after calibration (row drift_after_calibration, at ss): df/dT at band 4, mid-window, from
  runs at the corner's temperature -+ 40 C kept inside the specification's -40..125 C (at ss 85
  and 125 C, at ff -40 and 0 C): drift_mhz_per_c. The band search (vc forced to mid-window) picks
  the band whose mid-window frequency is nearest 4.0 GHz and leaves up to half that band's larger
  neighbouring step plus one count (4 GHz / 256) between the two; 40 C of drift adds
  40 |df/dT|. For every band the search can pick for 4.0 GHz (its mid-window frequency within
  that residue of 4.0 GHz), drift_margin_b<k>_mhz is the smaller fine range on either side of
  the mid-window frequency less that need (drift_need_mhz, the largest); drift_margin_mhz is the
  smallest (>= 0: the vc needed to hold 4.0 GHz stays inside the window).
- Rotation sense from the kicks (sense_b<k>_<lag|lead>_deg at 14-20 ns, bands 0, 8, 15), and the trim at
  codes 0, 32, 63 (band 8, mean of four 8-cycle windows at 12-24 ns): trim_step_deg,
  trim_range_lo/hi_deg.
- cpu_s: the bench's own and its ngspice runs' CPU time.

## quad

Quadrature as the only stable mode (row quadrature_from_inphase, near_quad_err_deg); deck
benches/osc.sp with the kick off, driver benches/quad.py. The start is balanced: the operating
point, then one seeded sequence of current steps (seed 6, 20 uA rms every 25 ps for 3 ns, some
20 mV on a tank against ~0.7 V in steady state) into both main tanks alike, so that I and Q
start in phase, plus an independent sequence of a tenth of that size on each tank. After 60 ns,
Q's phase behind I from three 8-cycle windows starting at 54, 55 and 56 ns (moving_b<k>_deg is
the change over them); err_b<k>_deg is the distance from 90 or 270 deg, at bands 0, 8, 12 and 15,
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

## pfdcp

Holds sqc_pfd, sqc_cp and sqc_lpf, and the oscillator's leaves for its gain; every step at the
bench's corner, in one script (benches/pfdcp.py and its plain decks benches/pfdcp_*.sp).

- **Window** (pfdcp_cp.sp). A DC sweep of the pump's output from 0.2 to 1.6 V (20 mV steps) at
  codes 0, 4 and 7, one pump steered up and one down: the window is the largest interval in which
  |I_up - I_dn| <= 2 % of their mean (ends interpolated). Prints `window_lo_v`, `window_hi_v`
  (code 4), `window0_*`, `window7_*`, `icp_ua`, `icp0_ua`, `icp7_ua`, `mismatch_mid_pct`.
  Other benches call `cp_window` (5 mV steps) and `cp_currents`.
- **Filter** (pfdcp_r1.sp, pfdcp_cmp.sp, pfdcp_force.sp). `r1_kohm` (1/Re Y at 100 MHz),
  `icp_r1_v`; the comparators' trip points `near_lo_v`, `near_hi_v`; the force from 0 V:
  `force_v`, `force_err_1us_mv`; `lpf_static_ua`.
- **Reset pulse** (pfdcp_reset.sp). Two loops, every edge through 50 Ohm into a kit inverter,
  aligned and 100 ps apart: `reset_ps`,
  `reset_spread_ps`, `charge_fc`, `charge_aligned_fc`, `power_mw`, `pfd_power_mw`.
- **Oscillator gain.** The band search of the logic at mid-window (binary search, last compare;
  the model bench's helper) and that band's tuning curve at 5 points across the window:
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
  model bench's admittance fit), from half a nanosecond before one reference edge to the same
  point a period later; the integral of the pump's current pulses scattered by about 0.15 fC.
  pfdcp_spur.sp (2 ps steps) holds one loop at that offset for 4.5 periods; its own charge a cycle corrects the
  offset (Newton, up to four runs) until it is under 0.05 fC (in lock: `lock_offset_ps`,
  `lock_charge_fc`). vc over its last two periods, a residual ramp removed (taken from its ends,
  whole periods apart), has the fundamental
  A1 (`ripple_mv`, peak), which frequency-modulates the output: each sideband is
  K_VCO A1 / (2 f_ref) of the carrier. `spur_dbc` uses the largest local K_VCO over the window
  (row ref_spur), `spur_lock_dbc` the slope at the lock point.
- `cpu_s`: CPU seconds of the ngspice runs.

## lock

## settle

## model

A command bench with every leaf of the loop in `cell` (benches/model.py; decks
benches/model_*.sp). It measures the blocks at its corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, then runs the phase-domain model (model/sqc_pll.py, sqc_vco_noise.py,
sqc_lock.py). Every noise figure is an estimate.

Blocks measured:
- pump: up and down current against vc (pfdcp.cp_currents, 20 mV steps), its 2 %-match window
  (`window_lo_v`, `window_hi_v`) and I_cp at the lock point (`icp_ua`);
- oscillator: the logic's band search at vc forced mid-window (binary search over 16 bands,
  then the nearer of the two final bands; `band`, `band_step_mhz`), the band's tuning curve at 7
  points across the window (loop_lib.osc_curve), the lock point (`vc_lock_v`) and the local
  K_VCO there and its lowest and highest over the window (`kvco_lock_mhz_v`, `kvco_min_mhz_v`,
  `kvco_max_mhz_v`; each segment's slope `kvco_seg<i>_mhz_v` at its middle `vc_seg<i>_v`);
- filter: the admittance at vc from 1 kHz to 1 GHz (model_lpf.sp), fitted with
  j w C2 + 1/(R1 + 1/(j w C1)) (`r1_kohm`, `c1_pf`, `c2_pf`);
- divider: its delay, oscillator edge to fb (divider.nominal_delay, `t_div_ps`);
- PFD: the reset pulse with the pump as load and edges through 50 Ohm and a kit inverter
  (model_pfd.sp, `t_rst_ps`) and its output's edge rate; .noise of the up driver held at its
  trip point, integrated, over that edge rate: the jitter of one stage (`pfd_stage_fs`);
- pump: .noise of the output current at the lock point's vc with both switches on the output,
  and with both on the dummy (model_cp_noise.sp);
- oscillator: one transient at the lock point (model_isf.sp, 1.25 ps steps) with a kick pair of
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
- Noise at the output by source, each shaped by its transfer: reference (-130 dBc/Hz at 10 kHz,
  -150 dBc/Hz from 1 MHz at 125 MHz, an assumption the datasheet states, times N); PFD (four
  stages a path, two paths a cycle, white, sampled at f_ref); pump (the on-state density gated by
  the reset pulse and folded from every harmonic of f_ref, with the off state); divider (eight
  stages of the PFD stage's jitter, an estimate); R1 (4kTR1 onto vc); oscillator (ISF and the
  sources at the cycle's bias points, both cores; through 1/(1+G)); buffers (two stages, white,
  after the loop). `jitter_ps` is the rms from 10 kHz to 40 MHz at 4.0 GHz; `jit_<source>_fs` and
  `share_<source>_pct` (of the variance) each source's part.
- `vco_pn_1mhz_dbc`: the free-running oscillator at 1 MHz; `vco_fom_db`: 20 log(f_o/df) - L(df) -
  10 log(P/1 mW) at df = 2 MHz, the normalisation of the reference design's comparison table (A
  Phase-Noise Reduction Technique for Quadrature LC-VCO with Phase-to-Amplitude Noise Conversion,
  Figure 11.3.6).
- `lock_us`: cold start to lock through the logic's sequence (its counts as rtl/ has them):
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
(doc/img/phase_noise_tt.png at tt: `make plots`).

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
- the detector: dec = (s p e(t) + o + n > 0), e(t) the I/Q error falling one trim step a code,
  s the chop sign, p the output order, o the offset after the multiplier, n Gaussian;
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
- trim: at each corner with the stated offset (1.0 deg) and untrimmed error (-1.18 deg), and at
  tt with offsets of +-1 and +-2 deg and errors from -9 to +8 deg: the error at the final code
  within one trim step, chop phase Q then Qb, within 6 us. Errors of +-14 deg (past the range):
  TRIM_RANGE. Detector off and trim override: no search, ready with the code given.
- lock: R6 at tt, ss, ff: in lock with 10 ps rms jitter on every divider edge for 3000 / 1500 /
  1500 cycles, never flagged; fb 0.3, 1 and 2 % off either way (vc railed): the flag within
  2 / eps + 16 cycles, ready dropped, BAND_SEARCH again, ready again with the flag kept. Static
  offsets of 0, 50 and 150 ps at the ss and ff reset pulses (181, 111 ps): locked below the
  100 ps delay, LOCK_TIMEOUT at 150 ps. A band forced two steps away locks near a window end:
  the warning is set.
- regs: every output known (no X or Z) from the assertion of reset, through it and for 300
  cycles after; reset values; read-back of CTRL and OVR; CODES and TRIMF read-only; PSLVERR on
  unmapped addresses; band override over all 16 bands with the tail code of
  spice/sqc_tail_map.txt, tail-map bypass, trim, qflip and pump-code overrides, detector off;
  a failure's code in STATUS, restart, and the sticky loss-of-lock flag with its write-1 clear.

**What it prints.** `lint_warnings` and `synth_problems`, then `checks_<bench>` and
`failures_<bench>` for each bench, one `miss:` line for each failed check (a case that fails
stays listed, never dropped), then `benches` (benches that ran: row logic_coverage), `failures`
(failed checks, tests that raised, lint warnings, a synthesis that failed, a tail map that
disagrees with spice/sqc_tail_map.txt: row logic_bench), `cpu_s` and `wall_s`. A missing Icarus,
Verilator, Yosys or cocotb, a failed build, or a bench that leaves no results is an error exit.

**Fault.** tests/faults/trim_midpoint_one_phase.patch ends the trim on the Qb phase's flip code
instead of the midpoint; the trim bench's cases with an offset fail (7 misses).
