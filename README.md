# sanquadclock

sanquadclock is a 4.0 GHz quadrature clock generator for the forwarded clock of a die-to-die
chiplet link, on SKY130 (1.8 V +-5 %, -40 to 125 C). From a 125 MHz reference it makes I, Q,
Ib and Qb at 4.0 GHz for four 16 Gb/s quarter-rate transmitters: an integer-N charge-pump PLL
(divide by 32, loop bandwidth near 2.6 MHz) around an energy-circulating quadrature LC VCO, two
complementary cross-coupled cores joined at their tail nodes by tail tanks at 8 GHz (after Yao
and Willson, "A Phase-Noise Reduction Technique for Quadrature LC-VCO with Phase-to-Amplitude
Noise Conversion", ISSCC 2006, paper 11.3). It calibrates itself: band search, rotation sense,
I/Q trim, lock and loss-of-lock detection, in SystemVerilog logic with an APB register block.
Every analog block is a hand-written SPICE subcircuit on the kit's devices; the loop's jitter,
bandwidth, margin and lock time come from a phase-domain model fed by the transistor blocks.
The oscillator is the second cut: both cores on VDD with their current from a 5-bit core-current
DAC that the logic's amplitude step sets at start-up, from a peak detector on the tanks, to the
largest current whose swing keeps the device-stress margin (a regulated core supply was studied
and has no level that starts, holds stress and keeps its dropout at once: design note, the
oscillator's second cut, a study of two regimes). A bandgap on the kit's pnp feeds a bias whose
unit current is the bandgap voltage over a replica of the CML loads (every CML swing I R_load
holds over corners and crossings) and the varactor taps. The oscillator core (switching pairs,
main banks, trim bank) and the tail tanks' bank are drawn in Magic Tcl from the kit's device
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
  │                                 └─────────┘   │ trim bank; sqc_vref biases   │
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
 │ I/Q trim (flip code per chop phase, midpoint) · lock/LOL (cumulative count, up XOR dn) ·  │
 │ APB registers (overrides, status, codes)                                                  │
 └────────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Figures of the sign-off run inside `.ci/run` on a clean clone of commit 84990b3, 2026-12-21
(the CI rehearsal of the issue "The logic's OpenROAD flow, C bring-up, circuit faults, datasheet
and release"; CI wall time 5270 s on 8 cores), with the drawn core's capacitance-only extraction
in every bench that holds it. The core configuration's last line was SIGNOFF OPEN (its one row,
tail_drive_drawn, holds undrawn blocks); the whole IP's was SIGNOFF FAIL, by time-outs alone:
the flow bench, started 39 minutes into the run, was still in its last step at its 15-minute
time-out, and the lock bench's closed transistor run at tt and ss passed its 30 minutes beside
the other benches, so signoff gave the flow rows and the lock rows at tt and ss no value. The
time-outs are now 40 and 70 minutes (design note: sign-off run: time-outs on the extracted
core), and those runs were repeated by hand (below). Every other row that failed is on the
pending list, and the three planted faults were caught (faults: 3 of 3). SIGNOFF OPEN is not a
sign-off; only a last line of SIGNOFF PASS is.

| row | limit | tt | ss | ff | holds | source |
|---|---|---|---|---|---|---|
| range_low | <= 3.9 GHz | 3.57 | 3.436 | 3.726 | yes | core extracted |
| range_high | >= 4.1 GHz | 4.463 | 4.311 | 4.589 | yes | core extracted |
| band_overlap | >= 1 MHz | 119.9 | 69.46 | 148.9 | yes | core extracted |
| tail_drive | >= 8 GHz | 10.24 | 8.092 | 12.69 | yes | core extracted |
| iq_error | <= 2 deg, 10 samples | 1.903 | 17.28 | 0.7054 | no (ss) | core extracted |
| iq_error_stretch | <= 1 deg, 10 samples (stretch) | 1.903 | 17.28 | 0.7054 | no (tt, ss) (stretch) | core extracted |
| iq_error_untrimmed | reported deg, 10 samples (stretch) | 32.05 | 68.44 | 24.53 | yes (stretch) | core extracted |
| duty | >= 47.5 and <= 52.5 %, 10 samples | 49.82-50.51 | 49.83-50.56 | 49.78-50.49 | yes | core extracted |
| jitter | <= 1.5 ps | 0.3024 | 0.3657 | 0.2714 | yes | model |
| jitter_stretch | <= 1 ps (stretch) | 0.3024 | 0.3657 | 0.2714 | yes (stretch) | model |
| loop_bandwidth_low | >= 1.5 MHz | 2.031 | 1.858 | 1.858 | yes | model |
| loop_bandwidth_high | <= 4.5 MHz | 2.425 | 2.206 | 2.674 | yes | model |
| phase_margin | >= 50 deg | 54.35 | 52.9 | 53.98 | yes | model |
| lock_time | <= 20 us | 8.6 | 8.896 | 8.408 | yes | model |
| step_agreement | <= 20 % | no figure | no figure | 50.38* | no (tt, ss, ff) (from the logs) | core extracted |
| ref_spur | <= -40 dBc | -80.45 | -78.41 | -88.67 | yes | core extracted |
| lock_typical | <= 100 ppm | no figure | - | 0.849* | no (tt) (from the logs) | core extracted |
| lock_frequency | <= 100 ppm | no figure | no figure | 0.849* | no (tt, ss) (from the logs) | core extracted |
| lock_phase | <= 100 ps | no figure | no figure | 6.11* | no (tt, ss) (from the logs) | core extracted |
| power | <= 40 mW | no figure | - | 19.65* | no (tt) (from the logs) | core extracted |
| logic_bench | <= 0 | 0 | - | - | yes | RTL |
| logic_coverage | >= 5 | 5 | - | - | yes | RTL |
| flow_setup | >= 0 ns | no figure | - | - | no figure | routed logic |
| flow_hold | >= 0 ns | no figure | - | - | no figure | routed logic |
| flow_violations | <= 0 | no figure | - | - | no figure | routed logic |
| device_stress | <= 1.95 V | 1.825 | 1.737 | 1.924 | yes | core extracted |
| device_stress_rated | >= 0 V | 1.454 | 1.317 | 1.568 | yes | core extracted |
| core_source_saturated | >= 0 V | 0.2775 | 0.1585 | 0.3845 | yes | core extracted |
| core_power | <= 14 mW | 3.361 | 3.243 | 3.561 | yes | core extracted |
| supply_spur | <= -40 dBc | -50.09 | -48.85 | -49.68 | yes | core extracted |
| drift_after_calibration | >= 0 MHz | - | -13.39 | - | no (ss) | core extracted |
| settle_time | <= 10 us | 0.832 | 0.968 | 0.672 | yes | core extracted |
| rotation_sense | >= 1 | 1 | 0 | 1 | no (ss) | core extracted |
| quadrature_from_inphase | <= 5 deg | 1.441 | 1.026 | 1.092 | yes | core extracted |

Generated by benches/results_table.py from the values of the CI rehearsal on a clean clone of 84990b3 (2026-12-21, 5270 s); a corner's figure is its worst sample or printed value against the limit (a range where the row has two limits); source: the model, the RTL, or transistor benches with the drawn core's extraction (the blocks not drawn yet as schematics; signoff labels such a run 'schematic' until every block it holds is drawn). * the bench's own log in the same run, for a row that signoff gave no value.

Repeated by hand after that run: `signoff sim signoff/sanquadclock.toml flow` on 419dd29 (the flow and logic of the head):
setup slack 0.079 ns (slow corner), hold slack 0.136 ns (fast corner), 0 violations, all three
flow rows met; the lock bench at tt (`benches/lock.py --plot` on 06ba923, the circuits of the
head): lock_frequency 0.134 ppm, lock_phase 21.04 ps, power 18.28 mW (met), step_agreement
43.65 % (not met); the lock bench at ss (`signoff sim signoff/sanquadclock.toml lock --corner ss`
on 05405e1, whose benches and circuits are the head's; what `make loop CORNER=ss` runs): lock_frequency 0.666 ppm, lock_phase 31.49 ps,
step_agreement 19.94 % (met). The iq bench now waits two reference cycles a trim step at ss
(design note: the trim's step and reach), and the kit's mismatch of devices written with m is
drawn at its own sigma (design note: mismatch of devices written with m): at ss nine samples
read 0.20-0.75 deg after trim and sample 3, whose main coils differ by 1.38 %, 17.3 deg (its I/Q
phase slips). doc/datasheet.md is generated (`make datasheet`) from this CI rehearsal's two
sign-off runs.

Other figures: the lock bench holds band 6 at tt (by hand, above) and 10 at ff (the CI
rehearsal) with a 400 ps reference phase step (its lock rows come from the specification's two-run form: 40
transistor cycles after the step for the power and the correction, the settle form for the last
16 cycles); the model bench's bandwidth and margin are printed at the lowest and highest local
K_VCO over the pump's window (both judged), with the oscillator's vc port capacitance in C2. On
the extraction the oscillator covers 3.57-4.46 GHz over 16 bands at tt with 4.4 nH main coils
(design note: the extracted core's bands). Jitter is the model's estimate with a stated
reference source (-130 dBc/Hz at 10 kHz, -150 dBc/Hz from 1 MHz at 125 MHz); supply_spur
assumes 10 mV of 125 MHz ripple on vdd. The fine tuning uses native 3.3 V varactors for the
window's top, judged against their own rating (device_stress_rated); the 1.8 V devices against
1.95 V. Plots (each names its run, command, corner, core netlist and commit in its title):
doc/img/tuning_tt.png (benches/plot_tuning.py at tt), doc/img/phase_noise_tt.png (benches/model.py
--plot at tt), doc/img/settle_tt.png and doc/img/lock_tt.png (settle and lock benches at tt), all
four on the drawn core's extraction; doc/img/qflip_step_tt.png (benches/plot_qflip.py, the
schematic core of issue 6); doc/img/layout_qvco_core.png, the drawn core, and
doc/img/logic_routed.png, the logic routed by the flow (flow/picture.py from the flow's own
picture). The design-review runs and their figures are in
doc/design_review.rst, the crossings in doc/crossings.md.

## The drawn core

![sqc_qvco_core layout](doc/img/layout_qvco_core.png)

`make layout` draws sqc_qvco_core (17 773 um^2) and the tail tanks' bank sqc_tail_bank
(4 524 um^2) with Magic's sky130 device generators and straight metal, core Q the mirror image
of core I, the tank buses on met5; then Magic's full DRC, a capacitance-only extraction, netgen
LVS against the schematics with the kit's setup, and the wiring capacitance on each port net
(about 66 fF on each tank node, 13 fF on the n tails, 29 fF on the p tails, 20 fF on each tail
bank node; design note: layout, tank wiring by source). The coils stay pi models outside the
cells; the scripts say where their pads meet them. signoff/sqc_qvco_core.toml (kind analog)
judges the drawn cells alone: DRC, LVS, extraction, its row tail_drive_drawn on the drawn core
and tail banks with named stand-ins for what is not drawn, and a planted layout slip
(tests/faults/) that LVS catches. The pictures are drawn by layout/plot_layout.py from the GDS.
doc/crossings.md (generated by `make crossings`, by hand, not in CI) gives each block's shortest
bench at the crossings of the specification's ranges (ss at -40 C, ff at 125 C and 1.71 V, res
and cap against the MOS corner); its oscillator sections still hold the first cut's runs (the
second cut's oscillator at the crossings is in the design note of its study and on the pending
list).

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
| model/ | the phase-domain model (loop, oscillator noise, cold-start lock), the behavioural plant of the logic's benches, the measuring code, the bring-up's ctypes binding, and their tests |
| rtl/, tb/ | the calibration logic (SystemVerilog, one module a file) and its cocotb benches (with the bring-up's) |
| flow/ | the logic's OpenROAD flow: config, constraints, run script |
| fw/ | the bring-up in C (`sqc_bringup()`) and its unit tests |
| tests/ | cases/ (the plant's tables at each corner, the datasheet generator's test inputs), faults/ (planted bugs, applied to a copy) |
| signoff/ | the two configurations, the locked limits (copies, never edited) and the pending list |
| doc/ | the datasheet (datasheet.md, generated by gen_datasheet.py), review table (design_review.rst), bench methods (benches.md), bring-up from the host (bringup.md), tank ledger (ledger.md, generated), crossings (crossings.md, generated), design notes (notes/), plots (img/) |

## Design notes

Each design failure met is in doc/notes/ with its cause, its fix and the run that showed it.
The review findings and their tests are in doc/design_review.rst.
