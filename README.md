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
The oscillator core (switching pairs, main banks, trim bank) is drawn in Magic Tcl from the kit's
device generators (layout/sqc_qvco_core.tcl), DRC and LVS clean, and its capacitance-only
extraction stands in for its schematic in every bench that holds it. The logic's OpenROAD flow,
the bring-up code and the datasheet are still to come (signoff/pending).

## Block diagram

```
                 up/dn                     vc
 ref ──►┌─────────┐   ┌─────────┐   ┌─────────┐   ┌──────────────────────────────┐
 (50 Ω, │ sqc_pfd ├──►│ sqc_cp  ├──►│ sqc_lpf ├──►│ sqc_qvco                     │
 inv)   │  TSPC   │   │cascoded │   │R1 C1 C2 │   │ core I ═══ tail tanks ═══ core Q
 fb ───►└─────────┘   │kVDD/R1' │   │force,   │   │ (current-limited, differential│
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
      sqc_bias: beta multiplier ─► vbn, vbp to every CML tail and the core's current source
 ┌──────────────────── sqc_logic (rtl/, reference clock; counters in the tap's and fb's) ────┐
 │ sequencer · band search (÷16 tap counts, handshake) · sense check (qflip = not sense) ·    │
 │ I/Q trim (flip code per chop phase, midpoint) · lock/LOL (cumulative count, up XOR dn) ·  │
 │ APB registers (overrides, status, codes)                                                  │
 └────────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Figures of the sign-off run inside `.ci/run` on a clean clone of commit cbd1021, 2026-12-21
(the CI rehearsal of this issue's last circuit change; CI wall time 3020 s on 8 cores), schematic
netlists: no block is drawn yet. Its last line was SIGNOFF FAIL: at ff the lock bench stopped in
its lock point search (no figure for lock_frequency, lock_phase and step_agreement there); those
rows are now on the pending list with that cause (a secant step tried by hand did not close
it: design note, the lock point search stopped at ff). Every other failed row was on the
pending list, so with those rows added the same run's verdict is SIGNOFF OPEN. SIGNOFF OPEN is not a sign-off.

| row | limit | tt | ss | ff | holds |
|---|---|---|---|---|---|
| range_low | <= 3.9 GHz | 3.502 | 3.357 | 3.667 | yes |
| range_high | >= 4.1 GHz | 4.526 | 4.364 | 4.654 | yes |
| band_overlap | >= 1 MHz | 122.5 | 71.61 | 149.9 | yes |
| tail_drive | >= 8 GHz | 10.74 | 8.496 | 13.26 | yes |
| iq_error | <= 2 deg, 10 samples | 0.7461 | 4.942 | 1.53 | no (ss) |
| iq_error_stretch | <= 1 deg, 10 samples (stretch) | 0.7461 | 4.942 | 1.53 | no (ss, ff) (stretch) |
| iq_error_untrimmed | reported deg, 10 samples (stretch) | 27.91 | 59.59 | 18.49 | yes (stretch) |
| duty | >= 47.5 and <= 52.5 %, 10 samples | 49.85-50.51 | 49.8-50.61 | 49.79-50.49 | yes |
| jitter | <= 1.5 ps | 0.3258 | 0.3806 | 0.2811 | yes |
| jitter_stretch | <= 1 ps (stretch) | 0.3258 | 0.3806 | 0.2811 | yes (stretch) |
| loop_bandwidth_low | >= 1.5 MHz | 2.275 | 2.054 | 1.927 | yes |
| loop_bandwidth_high | <= 4.5 MHz | 2.606 | 2.381 | 2.804 | yes |
| phase_margin | >= 50 deg | 52.69 | 51.72 | 53.58 | yes |
| lock_time | <= 20 us | 8.592 | 8.864 | 8.408 | yes |
| step_agreement | <= 20 % | 43.76* | 21.48* | no figure | no (tt, ss, ff) |
| ref_spur | <= -40 dBc | -85.15 | -77.68 | -88.26 | yes |
| lock_typical | <= 100 ppm | 0.452 | - | - | yes |
| lock_frequency | <= 100 ppm | 0.452* | 0.914* | no figure | no (ff) |
| lock_phase | <= 100 ps | 17.69* | 31.22* | no figure | no (ff) |
| power | <= 40 mW | 18.29 | - | - | yes |
| logic_bench | <= 0 | 0 | - | - | yes |
| logic_coverage | >= 5 | 5 | - | - | yes |
| flow_setup | >= 0 ns | no figure | - | - | no figure |
| flow_hold | >= 0 ns | no figure | - | - | no figure |
| flow_violations | <= 0 | no figure | - | - | no figure |
| device_stress | <= 1.95 V | 1.838 | 1.745 | 1.932 | yes |
| device_stress_rated | >= 0 V | 1.433 | 1.296 | 1.548 | yes |
| core_source_saturated | >= 0 V | 0.2289 | 0.1182 | 0.3275 | yes |
| core_power | <= 14 mW | 3.346 | 3.231 | 3.539 | yes |
| supply_spur | <= -40 dBc | -47.78 | -47.71 | -46.61 | yes |
| drift_after_calibration | >= 0 MHz (ss) | 4.178* | -10.49 | 0.8809* | no (ss) |
| settle_time | <= 10 us | 0.824 | 0.984 | 0.648 | yes |
| rotation_sense | >= 1 | 1 | 0 | 1 | no (ss) |
| quadrature_from_inphase | <= 5 deg | 1.657 | 2.199 | 1.013 | yes |

Generated by benches/results_table.py from the values of the CI rehearsal on a clean clone of cbd1021 (2026-12-21, 3020 s); a corner's figure is its worst sample or printed value against the limit (a range where the row has two limits).

\* from the bench's own log in the same run: signoff keeps no value of a row whose bench failed
at one corner (lock at ff), and drift_after_calibration is judged at ss alone (tt and ff printed).

Other figures of the same run: the lock bench holds band 6 at tt with a 400 ps reference phase
step (its lock rows come from the specification's two-run form: 40 transistor cycles after the
step for the power and the correction, the settle form for the last 16 cycles); the model
bench's bandwidth and margin are printed at the lowest and highest local K_VCO over the pump's
window (both judged), with the oscillator's vc port capacitance in C2. The oscillator covers
3.50-4.53 GHz over 16 bands at tt. Jitter is the model's estimate with a stated reference source
(-130 dBc/Hz at 10 kHz, -150 dBc/Hz from 1 MHz at 125 MHz); supply_spur assumes 10 mV of
125 MHz ripple on vdd. The fine tuning uses native 3.3 V varactors for the window's top, judged
against their own rating (device_stress_rated); the 1.8 V devices against 1.95 V.
Plots: doc/img/tuning_tt.png (benches/plot_tuning.py at tt), doc/img/phase_noise_tt.png
(benches/model.py --plot at tt), doc/img/settle_tt.png and doc/img/lock_tt.png (settle and lock
benches at tt), doc/img/qflip_step_tt.png (benches/plot_qflip.py); each names its commit in its
title. The design-review runs and their figures are in doc/design_review.rst.

## The drawn core

![sqc_qvco_core layout](doc/img/layout_qvco_core.png)

`make layout` draws sqc_qvco_core (124 x 103 um) with Magic's sky130 device generators and
straight metal, core Q the mirror image of core I, the tank buses on met5; then Magic's full DRC,
a capacitance-only extraction, netgen LVS against spice/sqc_qvco_core.spice with the kit's setup,
and the wiring capacitance on each port net (about 78 fF on each tank node, 13 fF on the n tails,
28 fF on the p tails). The coils stay pi models outside the cell; the script says where their pads
meet it. signoff/sqc_qvco_core.toml (kind analog) judges the drawn core alone: DRC, LVS,
extraction, its row tail_drive_drawn and a planted layout slip (tests/faults/) that LVS catches.
The picture is drawn by layout/plot_layout.py from the GDS. doc/crossings.md (generated by
`make crossings`, by hand, not in CI) gives each block's shortest bench at the crossings of the
specification's ranges (ss at -40 C, ff at 125 C and 1.71 V, res and cap against the MOS corner).

## What the project needs

- `signoff` (the project's sign-off tool, on PATH): `signoff run signoff/sanquadclock.toml`
  judges every row of the whole IP and `signoff run signoff/sqc_qvco_core.toml` the drawn core;
  only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means everything that failed
  is on the pending list (signoff/pending), which is not a sign-off.
- ngspice, Magic and Netgen, and the SKY130 kit in `$PDK_ROOT/sky130A`; Icarus Verilog,
  Verilator and Yosys (with its built-in `read_slang`) for the logic; Python 3 with NumPy, SciPy,
  Matplotlib, pytest and cocotb (`.ci/run` installs the Python packages and make). The layout
  picture alone needs the klayout Python module (not run in CI).

## Set-up and use

```
make loop            # the whole transistor loop at the lock point with a phase step, tt (CORNER=ss or ff)
make test            # unit tests, the drawn core, then both sign-off runs (what CI runs)
```

Other targets: `make osc|quad|ron|settle|model|pfdcp CORNER=..` (one bench at one corner, as
the sign-off run has it; `make model CORNER=ff` runs the phase-domain model from the blocks
measured at ff), `make rtl` (the logic: tail-map check, Verilator lint, Yosys synthesis, its
cocotb benches), `make plots` (phase noise by source at tt), `make review CORNER=..` (the
design-review runs that are no sign-off row), `make layout` (the drawn core: draw, DRC,
extraction, LVS; `make gds` draws only), `make crossings` (the crossings table). Every bench
target draws and extracts the core first. `make bringup`, `make datasheet` and `make flow` say
that they are not built yet and fail.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file: the leaf cells listed in signoff, the parents sqc_qvco, sqc_divider, sqc_top, and the tail-code map (read by the benches and the logic) |
| benches/ | plain ngspice decks (`*.sp`) and their thin Python drivers; doc/benches.md says how each measures |
| layout/ | the drawn core's Magic script, its checks, the wiring report and the picture's script |
| model/ | the phase-domain model (loop, oscillator noise, cold-start lock), the behavioural plant of the logic's benches, the measuring code, and their tests |
| rtl/, tb/ | the calibration logic (SystemVerilog, one module a file) and its cocotb benches |
| tests/ | cases/ (the plant's tables at each corner), faults/ (planted bugs, applied to a copy) |
| signoff/ | the two configurations, the locked limits (copies, never edited) and the pending list |
| doc/ | review table (design_review.rst), bench methods (benches.md), tank ledger (ledger.md, generated), crossings (crossings.md, generated), design notes (notes/), plots (img/) |

## Design notes

Each design failure met is in doc/notes/ with its cause, its fix and the run that showed it.
The review findings and their tests are in doc/design_review.rst.
