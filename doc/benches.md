# sanquadclock: the benches and how they measure

One section a bench: what it holds, how it measures, the figures it prints (BENCH.NAME in
the sign-off configuration). The decks are plain ngspice decks in benches/*.sp; each has a thin
Python driver of the same name that sets their parameters, runs searches and measures.

## osc

## ron

## p1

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
