# sanquadclock

sanquadclock is a 4.0 GHz quadrature clock generator for the forwarded clock of a die-to-die
chiplet link, on SKY130 (1.8 V +-5 %, -40 to 125 C). From a 125 MHz reference it makes I, Q,
Ib and Qb at 4.0 GHz for four 16 Gb/s quarter-rate transmitters: an integer-N charge-pump PLL
(divide by 32, loop bandwidth 1.62-2.02 MHz in the model) around an energy-circulating
quadrature LC VCO, two complementary cross-coupled cores joined at their tail nodes by tail
tanks at 8 GHz (after Yao and Willson, "A Phase-Noise Reduction Technique for Quadrature LC-VCO
with Phase-to-Amplitude Noise Conversion", ISSCC 2006, paper 11.3). It calibrates itself: band search, rotation sense,
I/Q trim, lock and loss-of-lock detection, in SystemVerilog logic with an APB register block.
Every analog block is a hand-written SPICE subcircuit on the kit's devices; the loop's jitter,
bandwidth, margin and lock time come from a phase-domain model fed by the transistor blocks.
The oscillator is the second cut: both cores on VDD with their current from a 5-bit core-current
DAC that the logic's amplitude step sets at start-up: a binary search for the largest code whose
swing keeps the peak detector on the tanks at pk = 0, its target set for the device-stress
margin. On transistors at the AMP register's default wait (8 cycles) the step can end below that
code, because the tanks' swing and the detector's held peak are still falling from the trial
before; that case fails. From reset to the end of the step's first trial the core runs at code
16, whose stress is above 1.95 V at tt and ff (failing). (A regulated core supply was studied
and has no level that starts, holds stress and keeps its dropout at once: design note, the
oscillator's second cut, a study of two regimes.) A bandgap on the kit's pnp feeds a bias whose
unit current is the bandgap voltage over a replica of the CML loads (every CML swing I R_load
holds over corners and crossings) and the varactor taps. The oscillator core (switching pairs,
main banks, the trim's fine bank), the tail tanks' bank and the trim's coarse segment
(sqc_trim_coarse: a 4-bit MIM bank across both tanks) are drawn in Magic Tcl from the kit's device
generators (layout/), DRC and LVS clean, and their capacitance-only extraction stands in for
their schematics in every bench that holds them. The logic goes through
the kit's stock OpenROAD flow (sky130hd, slow and fast corners); bring-up code in C (fw/) drives
the registers and returns a distinct failure code, and the datasheet (doc/datasheet.md) is
generated from the last sign-off run. What is not met is listed in signoff/pending.

## Block diagram

```
                 up/dn                     vc
 ref ──►┌─────────┐   ┌─────────┐   ┌─────────┐   ┌──────────────────────────────┐
 (50 Ω, │ sqc_pfd ├──►│ sqc_cp  ├──►│ sqc_lpf ├──►│ sqc_qvco                     │
 inv)   │  TSPC   │   │cascoded │   │R1 C1 C2 │   │ core I ═══ tail tanks ═══ core Q
 fb ───►└─────────┘   │kVDD/R1' │   │force,   │   │ (on VDD, current from sqc_idac│
  ▲                   └─────────┘   │near_lo/hi   │  tail banks), banks, varactors,
  │                                 └─────────┘   │ trim (coarse, fine); sqc_vref│
  │                                               └──────┬─────────────────┬─────┘
  │   sqc_divider                      ┌──────────┐  ┌───▼───────┐   ┌─────▼─────┐
  └── ÷8 TSPC ◄─ CML→CMOS ◄─ ÷2 ◄─ ÷2 ◄┤predriver │◄─┤ sqc_buf I ├─► │ sqc_buf Q ├──► Q, Qb
      (d16 tap)                        └──────────┘  └─────┬─────┘   │  (qflip)  │
                                                           ▼         └─────┬─────┘
                                                         I, Ib    Q predriver: dummy ÷2
      sqc_qsense: Q sampled on I, at the tanks ─► sense
      sqc_iqdet: I×Q + Q×I on the outputs, chopped, RC, clocked comparator ─► dec
      sqc_bgr: bandgap (pnp) ─► vbg ─► sqc_bias: vbg over a replica of the CML loads ─► vbn, vbp
      to every CML tail, sqc_vref's taps and sqc_idac, the core-current DAC (amplitude code a4..a0)
      sqc_pkdet: the tanks' peak against a target that keeps device stress ─► pk (amplitude step)
 ┌──────────────────── sqc_logic (rtl/, reference clock; counters in the tap's and fb's) ────┐
 │ sequencer · amplitude step (DAC code from pk) · band search (÷16 tap counts, handshake) ·  │
 │ sense check (qflip = not sense) ·                                                          │
 │ I/Q trim (coarse code once from both chop phases, then each chop phase's fine flip,        │
 │ midpoint) · lock/LOL (cumulative count, up XOR dn) ·                                       │
 │ APB registers (overrides, status, codes)                                                  │
 └────────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Figures of the sign-off run inside `.ci/run` on a clean clone of commit 20607da, 2026-12-24: CI
wall time 6266 s on 8 cores of an Intel Xeon at 2.00 GHz, the sign-off run's CPU 43,873 CPU-s
(benches/cpu_table.py), exit 0. The head differs from 20607da in this README and the datasheet,
generated from that run. The drawn core's configuration ended SIGNOFF PASS (planted fault 1 of
1 caught); the whole IP's ended SIGNOFF OPEN: every row that failed is on signoff/pending and
the planted faults were caught (3 of 3). SIGNOFF OPEN is not a sign-off; only a last line of
SIGNOFF PASS is.

The I/Q error is met at every corner over the 10 mismatch samples with the segmented trim (worst
0.48 / 0.62 / 0.37 deg at tt / ss / ff, from up to 17.3 / 32.3 / 12.1 deg untrimmed), every
sample ending inside the trim (trim_in_range 0). What fails, each on signoff/pending: the
untrimmed code {8, 32} carries half a coarse step of tank difference (rotation_sense,
quadrature_from_inphase and tail_window at ss, current_window at tt and ss), the core's coupling
(iq_per_pct_tank_c), the amplitude table with the coarse segment's fixed C
(amplitude_code_largest), the stress margin at ff, step_agreement at tt, and, from the supply,
lock_time (note 1 under the table). The amplitude step itself is described in the opening
paragraphs: on transistors it can end below its code, and its reset code 16 is above 1.95 V at
tt and ff.

| row | limit | tt | ss | ff | holds | source |
|---|---|---|---|---|---|---|
| range_low | <= 3.9 GHz | 3.489 | 3.353 | 3.641 | yes | core extracted |
| range_high | >= 4.1 GHz | 4.275 | 4.14 | 4.401 | yes | core extracted |
| band_overlap | >= 1 MHz | 100.1 | 57.77 | 125.1 | yes | core extracted |
| tail_drive | >= 8 GHz | 10.07 | 8.098 | 12.48 | yes | core extracted |
| iq_error | <= 2 deg, 10 samples | 0.4839 | 0.621 | 0.3709 | yes | core extracted |
| iq_error_stretch | <= 1 deg, 10 samples (stretch) | 0.4839 | 0.621 | 0.3709 | yes (stretch) | core extracted |
| iq_error_untrimmed | reported deg, 10 samples (stretch) | 17.3 | 32.33 | 12.07 | yes (stretch) | core extracted |
| duty | >= 47.5 and <= 52.5 %, 10 samples | 49.61-50.49 | 49.64-50.46 | 49.58-50.48 | yes | core extracted |
| jitter | <= 1.5 ps | 0.8515 | 0.8022 | 0.845 | yes | model |
| jitter_stretch | <= 1 ps (stretch) | 0.8515 | 0.8022 | 0.845 | yes (stretch) | model |
| loop_bandwidth_low | >= 1.5 MHz | 1.619 | 1.659 | 1.66 | yes | model |
| loop_bandwidth_high | <= 4.5 MHz | 1.919 | 1.891 | 2.023 | yes | model |
| phase_margin | >= 50 deg | 55.49 | 54.06 | 52.32 | yes | model |
| lock_time [1] | <= 20 us | 9.12 | 9.36 | 8.992 | yes from reset; no from the supply | model |
| step_agreement | <= 20 % | 20.51 | 12.28 | 6.71 | no (tt) | core extracted |
| ref_spur | <= -40 dBc | -80.76 | -91.34 | -86.32 | yes | core extracted |
| lock_typical | <= 100 ppm | 0.559 | - | - | yes | core extracted |
| lock_frequency | <= 100 ppm | 0.559 | 1.995 | 0.022 | yes | core extracted |
| lock_phase | <= 100 ps | 24.07 | 2.93 | 30.28 | yes | core extracted |
| lock_transistor_count | <= 0 | 0 | 0 | 0 | yes | core extracted |
| lock_transistor_sign | >= 1 | 1 | 1 | 1 | yes | core extracted |
| power | <= 40 mW | 20.92 | - | - | yes | core extracted |
| logic_bench | <= 0 | 0 | - | - | yes | RTL |
| logic_coverage | >= 5 | 6 | - | - | yes | RTL |
| flow_setup | >= 0 ns | 0.1376 | - | - | yes | routed logic |
| flow_hold | >= 0 ns | 0.0933 | - | - | yes | routed logic |
| flow_violations | <= 0 | 0 | - | - | yes | routed logic |
| filter_margin_bound | >= 50 deg | 64.88 | 64.86 | 64.9 | yes | core extracted |
| device_stress [2] | <= 1.95 V | 1.843 | 1.774 | 1.918 | yes | core extracted |
| device_stress_rated | >= 0 V | 1.405 | 1.45 | 1.404 | yes | core extracted |
| core_source_saturated | >= 0 V | 0.2433 | 0.1105 | 0.3791 | yes | core extracted |
| core_power | <= 14 mW | 4.784 | 5.164 | 4.646 | yes | core extracted |
| supply_spur | <= -40 dBc | -70.1 | -82.72 | -64.23 | yes | core extracted |
| drift_after_calibration | >= 0 MHz | - | 7.508 | - | yes | core extracted |
| settle_time | <= 10 us | 0.816 | 1.008 | 0.688 | yes | core extracted |
| trim_in_range | <= 0, 10 samples | 0 | 0 | 0 | yes | core extracted |
| rotation_sense | >= 1 | 1 | 0 | 1 | no (ss) | core extracted |
| quadrature_from_inphase | <= 5 deg | 2.035 | 7.53 | 1.042 | no (ss) | core extracted |
| iq_per_pct_tank_c | <= 3 deg | 8.406 | 15.37 | 5.842 | no (tt, ss, ff) | core extracted |
| fo_over_fbare | <= 0.66 (stretch) | 0.9881 | 0.9811 | 0.9943 | no (tt, ss, ff) (stretch) | core extracted |
| trim_step_flip | <= 0.5 deg | 0.1488 | 0.2468 | 0.1049 | yes | core extracted |
| trim_reach | >= 2.3 % | 2.794 | 2.938 | 2.4 | yes | core extracted |
| trim_monotonic | <= 2 | 1.033 | 1.357 | 1.038 | yes | core extracted |
| device_stress_margin [2] | <= 1.9 V | 1.843 | 1.774 | 1.918 | no (ff) | core extracted |
| amplitude_code_largest | >= 1 | 0 | 0 | 0 | no (tt, ss, ff) | core extracted |
| tail_window | <= 5 deg | 3.819 | 13.96 | 1.624 | no (ss) | core extracted |
| current_window | <= 5 deg | 5.643 | 15.8 | 1.79 | no (tt, ss) | core extracted |
| startup_gain | >= 2 | 3.407 | 3.034 | 3.317 | yes | core extracted |

- [1] The figure counts from reset. A cold start begins at the supply, and reset is held 20 us after vdd is within its range, so from a cold start lock takes the 20 us reset hold plus 8.992-9.36 us from reset (28.99-29.36 us): from the supply the row fails.
- [2] At the amplitude step's code (benches/qvco_lib.py AMP_CODE: tt 9, ss 17, ff 4), not from reset.

Generated by benches/results_table.py from the values of the CI run on a clean clone of 20607da (2026-12-24); a corner's figure is its worst sample or printed value against the limit (a range where the row has two limits); source: the model, the RTL, or transistor benches with the drawn core's extraction (the blocks not drawn yet as schematics; signoff labels such a run 'schematic' until every block it holds is drawn). * the bench's own log in the same run, for a row that signoff gave no value.

Jitter is the model's estimate with a stated reference source (-130 dBc/Hz at 10 kHz, -150
dBc/Hz from 1 MHz at 125 MHz), with the bandgap, the bias cell and the core-current DAC as sources
of their own and the divider's and buffers' jitter from their own devices' noise; the loop gains
of the lock and model benches are scaled to the running oscillator's gain, 10-14 % under the
slope of the fresh-start tuning curves (pending, osc-running-curve). supply_spur assumes 10 mV of
125 MHz ripple on vdd. Plots (each names its run, command, corner, core netlist and commit in its
title): doc/img/phase_noise_tt.png (benches/model.py --plot at tt); doc/img/layout_qvco_core.png,
layout_tail_bank.png and layout_trim_coarse.png (the drawn cells); doc/img/lock_tt.png
(benches/lock.py --plot at tt on c99e398, the model as the row judges it); doc/img/tuning_tt.png,
settle_tt.png and qflip_step_tt.png are the first cut's, not redrawn; doc/img/logic_routed.png,
the logic routed by the flow. The design-review runs and their figures are in
doc/design_review.rst, the crossings in doc/crossings.md and the design notes in doc/notes/.

## The drawn core

![sqc_qvco_core layout](doc/img/layout_qvco_core.png)

`make layout` draws sqc_qvco_core (17 773 um^2), the tail tanks' bank sqc_tail_bank
(4 524 um^2) and the I/Q trim's coarse segment sqc_trim_coarse (65 x 109 um, 7 097 um^2;
doc/img/layout_trim_coarse.png) with Magic's sky130 device generators and straight metal, core Q
the mirror image of core I, the tank buses on met5; then Magic's full DRC, a capacitance-only
extraction, netgen LVS against the schematics with the kit's setup, and the wiring capacitance
on each port net (about 66 fF on each tank node in the core and 11 fF in the coarse segment,
13 fF on the n tails, 29 fF on the p tails, 20 fF on each tail bank node; design note: layout,
tank wiring by source). The coils stay pi models outside the
cells; the scripts say where their pads meet them. signoff/sqc_qvco_core.toml (kind analog)
judges the drawn cells alone: DRC, LVS, extraction, its row tail_drive_drawn on the drawn core
and tail banks with named stand-ins for what is not drawn, and a planted layout slip
(tests/faults/) that LVS catches. The pictures are drawn by layout/plot_layout.py from the GDS.
doc/crossings.md (generated by `make crossings`, by hand, not in CI) gives each block's shortest
bench at the crossings of the specification's ranges (ss at -40 C, ff at 125 C and 1.71 V, res
and cap against the MOS corner), rerun on the second cut's final core: every block works at
the four crossings except the oscillator's own rows that stay pending (its I/Q coupling
everywhere, and its tail and current windows at ss, -40 C), the bias cell's power and the
buffers' power at ff.

## The logic, its flow and its bring-up

![sqc_logic routed](doc/img/logic_routed.png)

The calibration logic (rtl/, SystemVerilog) is linted by Verilator, synthesised by Yosys and
simulated in six cocotb benches on Icarus around the behavioural plant (bench rtl), the
amplitude step's among them. `make flow`
takes it through the kit's stock OpenROAD-flow-scripts (sky130hd) at the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate: clocks ref (125 MHz), the
divide-by-16 tap and fb (constrained at the top band's rate at ff, with margin), crossings
bounded by the faster clock's period (flow/sqc_logic.sdc). The flow bench reports the worst
setup and hold slack over both corners and the violations (rows flow_setup, flow_hold,
flow_violations). `sqc_bringup()` (fw/, C99) drives the APB registers through callbacks and
returns SQC_OK or a distinct code (BAND, LOCK_TIMEOUT, TRIM_RANGE, SENSE, and the host's own
READY_TIMEOUT, BUS, ARG, then AMP_RANGE when no amplitude code keeps the swing under its target); `make bringup` runs it through ctypes on the logic around the plant
(doc/bringup.md). The datasheet, doc/datasheet.md, is generated by `make datasheet` from the last
sign-off run.

## What the project needs

- `signoff` (the project's sign-off tool, on PATH): `signoff run signoff/sanquadclock.toml`
  judges every row of the whole IP and `signoff run signoff/sqc_qvco_core.toml` the drawn core;
  only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means everything that failed
  is on the pending list (signoff/pending), which is not a sign-off.
- ngspice, Magic and Netgen, and the SKY130 kit in `$PDK_ROOT/sky130A`; Icarus Verilog,
  Verilator and Yosys (with its built-in `read_slang`) for the logic; OpenROAD with
  OpenROAD-flow-scripts in `$FLOW_HOME` (platform sky130hd) for the logic's flow; a C compiler
  (`cc`) for the bring-up; Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb (`.ci/run`
  installs the Python packages, make and a C compiler). The layout pictures alone need the
  klayout Python module (not run in CI).

## Set-up and use

```
make loop            # the whole transistor loop at the lock point with a phase step, tt (CORNER=ss or ff)
make test            # C tests, bring-up, unit tests, the drawn core, both sign-off runs, the datasheet (what CI runs)
```

Other targets: `make osc|quad|ron|settle|model|pfdcp CORNER=..` (one bench at one corner, as
the sign-off run has it; `make model CORNER=ff` runs the phase-domain model from the blocks
measured at ff), `make rtl` (the logic: tail-map check, Verilator lint, Yosys synthesis, its
cocotb benches), `make flow` (the logic through OpenROAD-flow-scripts, sky130hd, slow and fast
corners: the flow bench's slack and violations), `make bringup CORNER=..` (the C bring-up on
the logic around the behavioural plant: a normal start, a trim out of range and an amplitude
step with no code under its target), `make fw-test`
(the C unit tests), `make datasheet` (doc/datasheet.md from the last sign-off run; from a fresh
clone it runs the sign-off first), `make plots` (phase noise by source at tt), `make review
CORNER=..` (the design-review runs that are no sign-off row), `make layout` (the drawn core and
tail bank: draw, DRC, extraction, LVS; `make gds` draws only), `make crossings` (the crossings table).
Every bench target draws and extracts the core and the tail bank first. The leaf cells' own
short benches, by hand at one corner or crossing (`SQC_CORNER=ss_cold python3 benches/bgr.py`):
bgr, bias, vref, pkdet, buf, divider, iqdet, qsense.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file: the leaf cells listed in signoff, the parents sqc_qvco, sqc_divider, sqc_top, and the tail-code map (read by the benches and the logic) |
| benches/ | plain ngspice decks (`*.sp`) and their thin Python drivers; doc/benches.md says how each measures |
| layout/ | the Magic scripts of the drawn core and tail bank (with their shared helpers), their checks, the wiring report and the picture's script |
| model/ | the phase-domain model (loop, oscillator noise, lock time from reset), the behavioural plant of the logic's benches, the measuring code, the bring-up's ctypes binding, and their tests |
| rtl/, tb/ | the calibration logic (SystemVerilog, one module a file) and its cocotb benches (with the bring-up's) |
| flow/ | the logic's OpenROAD flow: config, constraints, run script |
| fw/ | the bring-up in C (`sqc_bringup()`) and its unit tests |
| tests/ | cases/ (the plant's tables at each corner, the datasheet generator's test inputs), faults/ (planted bugs, applied to a copy) |
| signoff/ | the two configurations, the locked limits (copies, never edited) and the pending list |
| doc/ | the datasheet (datasheet.md, generated by gen_datasheet.py), review table (design_review.rst), bench methods (benches.md), bring-up from the host (bringup.md), tank ledger (ledger.md, generated), crossings (crossings.md, generated), design notes (notes/), plots (img/) |

## Design notes

Each design failure met is in doc/notes/ with its cause, its fix and the run that showed it.
The review findings and their tests are in doc/design_review.rst.
