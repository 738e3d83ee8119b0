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

## lock

## settle

## model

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
