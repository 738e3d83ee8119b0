# sanquadclock

sanquadclock is a 4.0 GHz quadrature clock generator for the forwarded clock of a die-to-die
chiplet link, on SKY130 (1.8 V +-5 %, -40 to 125 C). From a 125 MHz reference it makes I, Q,
Ib and Qb at 4.0 GHz for four 16 Gb/s quarter-rate transmitters: an integer-N charge-pump PLL
(divide by 32, loop bandwidth near 2.6 MHz) around an energy-circulating quadrature LC VCO, two
complementary cross-coupled cores joined at their tail nodes by tail tanks at 8 GHz (after Yao
and Willson, "A Phase-Noise Reduction Technique for Quadrature LC-VCO with Phase-to-Amplitude
Noise Conversion", ISSCC 2006, paper 11.3). Every analog block is a hand-written SPICE
subcircuit on the kit's devices; the calibration logic, the phase-domain model, the bring-up
code and the drawn oscillator core are still to come (signoff/pending).

## Block diagram

```
                 up/dn                     vc
 ref ──►┌─────────┐   ┌─────────┐   ┌─────────┐   ┌──────────────────────────────┐
        │ sqc_pfd ├──►│ sqc_cp  ├──►│ sqc_lpf ├──►│ sqc_qvco                     │
 fb ───►│  TSPC   │   │cascoded │   │R1 C1 C2 │   │ core I ═══ tail tanks ═══ core Q
  ▲     └─────────┘   │kVDD/R1' │   │force,   │   │ banks, varactors, trim bank  │
  │                   └─────────┘   │near_lo/hi   └──────┬─────────────────┬─────┘
  │                                 └─────────┘          │ tank I          │ tank Q
  │                                                      ▼                 ▼
  │   sqc_divider                      ┌──────────┐  ┌───────────┐   ┌───────────┐
  └── ÷8 TSPC ◄─ CML→CMOS ◄─ ÷2 ◄─ ÷2 ◄┤predriver │◄─┤ sqc_buf I │   │ sqc_buf Q ├──► Q, Qb
      (d16 tap)                        └──────────┘  └─────┬─────┘   │  (qflip)  │
                                                           ▼         └─────┬─────┘
                                                         I, Ib    Q predriver: dummy ÷2
      sqc_qsense: Q sampled on I, at the tanks ─► sense (qflip = not sense)
      sqc_iqdet: I×Q + Q×I on the outputs, chopped, RC, clocked comparator ─► dec
      sqc_bias: beta multiplier ─► vbn, vbp to every CML tail and the core's current source
```

## Results

Figures of the sign-off run XXRUN (`signoff run signoff/sanquadclock.toml`, schematic netlists:
no block is drawn yet). Pending rows are in signoff/pending with their reasons.

XXTABLE

## What the project needs

- `signoff` (the project's sign-off tool, on PATH): `signoff run signoff/sanquadclock.toml`
  judges every row; only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
  everything that failed is on the pending list, which is not a sign-off.
- ngspice, the SKY130 kit in `$PDK_ROOT/sky130A`, Python 3 with NumPy, SciPy, Matplotlib and
  pytest (`.ci/run` installs the Python packages).

## Set-up and use

```
make loop            # the whole transistor loop held in lock at tt (CORNER=ss or ff for the others)
make test            # unit tests, then the whole sign-off run (what CI runs)
```

Other targets: `make osc|ron|settle CORNER=..` (one bench at one corner), `make review
CORNER=..` (the design-review runs that are no sign-off row: detector sweeps, rotation sense,
divider dummy, tank ledger). `make model`, `make bringup`, `make layout`, `make datasheet`,
`make rtl` and `make flow` say that they are not built yet and fail.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file: the leaf cells listed in signoff, the parents sqc_qvco, sqc_divider, sqc_top, and the tail-code map |
| benches/ | bench scripts writing plain ngspice decks (osc, ron, lock, settle, p1 in the sign-off run; the others by hand) |
| model/ | the measuring code (frequency, I/Q phase, duty) and its tests; the phase-domain model comes next |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| docs/ | review table (review.md), tank ledger (ledger.md, generated), design notes (notes/), plots (img/) |

## Design notes

Each design failure met and fixed is in docs/notes/ with its cause, its fix and the run that
showed it. The review findings and their tests are in docs/review.md.
