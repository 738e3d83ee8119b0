# idac: the core-current DAC left saturation at ss

**What failed.** On transistors the amplitude step (`osc.py --pk-search`, commit 0971424) reached
code 30-31 at ss, 16-17 at tt and 10 at ff. At ss, code 31, the DAC's base units' drain sat
0.092 V under their saturation voltage of 0.230 V (row core_source_saturated needs >= 0, design
review L2), the supply pushing was 107.1 MHz/V and the spur from the stated ripple -47.4 dBc
(`SIGNOFF_DIR=<dir> SQC_CORNER=ss SQC_AMP=31 SQC_WORKERS=2 python3 benches/osc.py --bands 0,8,15`
at 0971424: cs_margin_v -0.0919, stress_v 1.867, iq_deg_per_pct 26.33, trim_step_flip_deg 0.431,
p_qvco_mw 5.18). At tt the step's code 17 left 1.941 V of device stress, over the 1.90 V target
(same command at tt, SQC_AMP=17: cs_margin_v +0.0007, pushing 74.9 MHz/V, iq_deg_per_pct 17.3).

**Cause.** Two parts.
- The DAC's units were the bias's unit nfet (w=4 l=0.5) on vbn: 0.230 V of saturation voltage at
  ss, 0.184 at tt. At l=0.5 their current also falls with the drain voltage: 0.83-0.92 of the unit
  current at 0.2-0.3 V against the bias diode's at vbn (~0.84 V; a development run on the
  kit's models), so that no code gave
  (24 + 2 code) I_unit (benches/idac.py at 4bee914 run on the cell of 0971424: 0.52-0.96 of it
  over 0.10-0.45 V at ss).
- At ss, once the units left saturation, the DAC's current stopped growing with the code: the
  core sank 2.48-2.57 mA at code 31 (the qvco's mean supply current over the stress run, band 0,
  the window's ends) where the code asks 86 x 42.7 uA = 3.67 mA, so the swing stayed under
  sqc_pkdet's threshold and the step ran on to the top code. The core itself cannot take code
  31's current at ss: with an ideal DC source in place of the DAC (development runs, band 0, vc
  1.294 V), the n centre tap sat at 0.119 V with 2.5 mA, -0.076 V with 3.0 mA and -0.295 V with
  3.67 mA (2.52 V of device stress). No DAC holds code 31 saturated at ss; the step must stop
  lower.

**Fix.** sqc_idac's units are w=128 l=1 (16 times the unit's W/L) on a local mirror: two unit
nfets on vbn, an lvt pfet mirror (w=40 l=4, its diode's foot near vbn so that the two unit nfets
copy the bias diode at its drain voltage), a local diode of two DAC units whose drain a
res_high_po level shift (2 I_unit R, about 0.35 V at every corner since I_unit is vbg over the
bias's res_high_po replica) holds at 0.19-0.28 V, where the n centre tap runs; the units' gates
through 20 kOhm (res_xhigh_po) with their own ~100 pF, a low-pass near 80 kHz. The saturation
voltage falls to 0.087 V at ss (0.071 tt, 0.059 ff), the DAC now gives its code's current
(within 2 % at tt and ff, 3-4 % short at ss's tap voltage; below), and
the step stops where the swing reaches the threshold: `osc.py --pk-search` (cell of 6029d6f,
devices unchanged to this note's commit) reaches code 11 at tt, 20 at ss, 7 at ff. At those codes
the stress rule's largest code (row amplitude_code_largest) is the same code at tt and ss.

The cell gained a port: `sqc_idac out a4 a3 a2 a1 a0 vbn vdd vss` (sqc_qvco's Xidac and the
model's bias-noise deck updated).

**Runs** (`SIGNOFF_DIR=<dir> SQC_CORNER=<c> SQC_AMP=<code> SQC_WORKERS=1 python3 benches/osc.py
--bands 0,8,15`; new: the cell of 6029d6f, osc.py unchanged from 0971424; old: commit 0971424):

| corner, code | DAC | cs_margin_v | stress_v | pushing_mhz_v | supply_spur_dbc | iq_deg_per_pct | trim_step_flip_deg | p_qvco_mw |
|---|---|---|---|---|---|---|---|---|
| ss 31 | old | -0.092 | 1.867 | 107.1 | -47.4 | 26.3 | 0.431 | 5.18 |
| ss 31 | new | -0.016 | 1.974 | 80.5 | -49.8 | 40.3 | 0.597 | 6.12 |
| ss 28 | new | -0.007 | 1.959 | 65.7 | -51.6 | 39.0 | 0.587 | 6.02 |
| ss 20 (new step's code) | new | +0.038 | 1.890 | 34.4 | -57.2 | 35.2 | 0.577 | 5.44 |
| tt 17 | old | +0.001 | 1.941 | 74.9 | -50.5 | 17.3 | 0.294 | 4.91 |
| tt 17 | new | +0.049 | 2.050 | 40.6 | -55.8 | 22.2 | 0.341 | 5.90 |
| tt 11 (new step's code) | new | +0.149 | 1.890 | 7.1 | -70.9 | 26.3 | 0.441 | 5.06 |
| ff 10 | old | +0.125 | 1.962 | 24.0 | -60.3 | 13.9 | 0.236 | 4.74 |
| ff 10 | new | +0.155 | 2.055 | 20.1 | -61.9 | 16.9 | 0.262 | 5.72 |
| ff 7 (new step's code) | new | +0.242 | 1.953 | 21.5 | -61.3 | 20.4 | 0.326 | 5.20 |

Crossings, by hand (`osc.py --pk-search` then the run above, the cell of 6029d6f): the step
reaches code 7 at ss_cold and 10 at ss_rclow.

| crossing, code | DAC | cs_margin_v | stress_v | pushing_mhz_v | supply_spur_dbc | iq_deg_per_pct | trim_step_flip_deg | p_qvco_mw |
|---|---|---|---|---|---|---|---|---|
| ss_cold 7 | new | +0.066 | 1.821 | 114.5 | -46.8 | 50.5 | 1.164 | 4.53 |
| ss_cold 7 | old | +0.038 | 1.733 | 193.5 | -42.2 | 197.4 | 2.513 | 2.87 |
| ss_rclow 10 | new | +0.059 | 1.852 | 23.8 | -60.4 | 20.4 | 0.302 | 4.94 |

At ss_cold both cells keep their margin at code 7; the pushing (new: 114.5 MHz/V at band 0, 63.4
at band 8, 39.4 at band 15) and the weak coupling are the core's at -40 C, not the DAC's
headroom. The old cell there takes 0.63 of the new one's power at the same code (its l=0.5 units'
current falls at the tap's low drain voltage), and quadrature barely held (197 deg per 1 %).

At ss, code 20, the next code up holds 1.902 V of stress and +0.030 V of DAC margin
(amp_is_largest 1). Development scans (osc.py's stress and phase runs alone, window of the ss run
0.374-1.294 V): old DAC at ss code 12 (qvco_lib.AMP_CODE) +0.114 V, 1.751 V, 44.8 deg per 1 %;
old at code 20 -0.022 V, 1.787 V, 30.5 deg; new at code 12 +0.166 V, 1.775 V, 37.4 deg.

**The DAC alone** (`SQC_CORNER=<c> python3 benches/idac.py --code <c's code>`, the new cell at 7bade5d, the old at 0971424 run with the same script, both at the new step's codes, out at 0.2 V for the noise):

| | tt, code 11 new / old | ss, code 20 new / old | ff, code 7 new / old |
|---|---|---|---|
| saturation voltage (V) | 0.071 / 0.184 | 0.087 / 0.230 | 0.059 / 0.152 |
| I / ((24 + 2 code) I_unit), codes 0-31, out 0.15-0.30 V | 0.978-1.019 / 0.758-0.921 | 0.988-1.034 / 0.693-0.917 | 0.977-1.018 / 0.796-0.919 |
| same, out 0.10 V | 0.933-0.941 / 0.592-0.620 | 0.924-0.939 / 0.522-0.553 | 0.940-0.945 / 0.647-0.671 |
| settles after vbn (us, to 1 %) | 8.6 / 0.09 | 9.3 / 0.09 | 7.7 / 0.10 |
| reference's power (mW) | 0.36 / 0 | 0.29 / 0 | 0.45 / 0 |
| own noise at 100 kHz / 1 MHz / 10 MHz (pA/sqrt(Hz)) | 1037, 79, 39 / 177, 70, 33 | 1135, 85, 43 / 141, 59, 32 | 1096, 83, 36 / 215, 84, 37 |
| with the bias chain's noise, same spots | 1322, 84, 39 / 854, 216, 95 | 1504, 91, 43 / 876, 206, 100 | 1365, 90, 36 / 878, 236, 97 |
| current from vbn at 100 kHz / 1 MHz over DC | 0.74 / 0.11 | 0.71 / 0.10 | 0.77 / 0.12 |

The DAC's own noise is the model's source 'idac' (vbn held noiseless); below ~300 kHz it is
5-8 times the old cell's (the local reference's flicker, times 43), above 1 MHz about the same.
With the bias chain's noise, which the model books as 'bias' through the oscillator's static
sensitivity to vbn, the new cell passes 2.3-2.7 times less at 1 and 10 MHz: vbn now reaches the
units through the low-pass. The model's split (static pushing from vbn) does not see that
low-pass; its 'bias' share through the core current is overstated for this cell.

At the n centre tap's DC at the step's code (about 0.22 V at tt, 0.30 at ff, 0.13 at ss: the
units' margin plus their saturation voltage) the current is within 2 % of (24 + 2 code) I_unit
at tt and ff and 3-4 % short at ss, where the tap sits near the units' saturation edge (an l=1
unit's output conductance).

Over the four crossings (`SQC_CORNER=<crossing> python3 benches/idac.py`, commit 70e4bdb) the
saturation voltage is 0.054-0.094 V and the current over (24 + 2 code) I_unit, codes 0-31, out at
0.15-0.30 V, 0.942-0.982 at ss_cold, 0.968-1.017 at ss_rclow, 1.002-1.051 at ff_hot and
0.990-1.031 at ff_rchigh; the start takes 7.1-10.2 us. Two parts of that spread: the two unit
nfets' drain (the lvt pfet diode's foot) sits 0.19 V under vbn at ss_cold and 0.11 V over it at
ff_hot (-1.7 % and +1.0 % of their copy), and the local diode's drain, 0.35-0.37 V under its gate
at every corner, follows the gate's temperature: 0.17 V at ff_hot to 0.31 V at ss_cold, where the
n centre tap runs at about 0.12 V (the margin plus the saturation voltage at code 7). Longer units
(l=2 at w=256, the same saturation voltage) would lower the output conductance that turns those
offsets into current, at four times the area (about 45 000 um^2 for 88 units): not tried.

**Costs and what stays open.**
- The I/Q coupling: at ss the saturated DAC at code 20 gives 35.2 deg per 1 % where the old DAC
  deep in triode at code 31 gave 26.3 and the trim step near the flip is 0.58 deg (row: at most
  0.5). The triode DAC behaved as a resistor to ground, the rail-limited regime whose coupling is
  the stronger (design note: In-phase mode in the current-limited core); the core's
  pushing then was 107 MHz/V. The DAC does not choose between the two; the core's owners do.
- Start-up: the gate low-pass settles in 7.7-9.3 us after vbn (to 1 % of the current), against the
  sequencer's BIAS_WAIT of 1 us after reset (rtl/sqc_seq.sv) and the datasheet's reset held 10 us
  after the supply (the bias starts in up to 9.3 us). Without the low-pass the DAC settles in
  0.55 us at ss but its own noise at 1 MHz is 588 pA/sqrt(Hz), ten times the old cell's; with
  ~4 kOhm, 2.1 us and 266 pA (development runs at ss, code 17). The sequencer's wait (or the
  stated reset time) has to cover the DAC's start, or the low-pass goes: pending.
- At ff the step's code 7 leaves 1.953 V of device stress (the old cell at its code 10: 1.962 V),
  over the 1.90 V target (stress judged at band 0 and the window's ends, the swing read at the
  mid band and mid-window). Where the threshold sits against stress at ff is sqc_pkdet's and the
  step's question (their owners).
- qvco_lib.AMP_CODE, ron.py's stand-in core currents (STANDIN) and the model's figures were
  measured on the old cell; they need their runs again on this one (their owners).
- A DAC that reports its own headroom (a comparator of out against the local diode's drain) would
  let the logic stop the step on headroom as well as on swing, at every crossing; not built.
