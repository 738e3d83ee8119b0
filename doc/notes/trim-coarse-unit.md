# trim: the coarse segment's unit (plate resistors, plate wiring, on-plate bias)

Three failures met while sizing and drawing sqc_trim_coarse, the trim's coarse segment (a
differential 4-bit MIM bank on both main tanks: c units on core I's tank, 15 - c on core Q's).
Every figure is from `SQC_CORNER=<c> python3 benches/trim_coarse.py` (the cell alone, AC at
4 GHz, C_m = 360 fF) or the osc bench, at the commit named.

## 1. The plate resistors took the small unit's step (f6c49a0)

**What failed.** The first sizing: 1.2 x 1.2 um MIMs a side (bit 0 two of them in series, its
middle node held by a resistor), lvt switches 0.5 um a unit, every plate on res_high_po
0.35 x 200 um as in the main banks. At tt the I-Q step was 0.24 fF at the bit-0 codes and
3.95 fF at the carry 7 -> 8 against a mean of 1.11 fF: 0.22 to 3.57 times the nominal step.

**Cause.** The kit's res_high_po model puts half the resistor's poly capacitance on each end:
about 3.5 fF at 4 GHz on a 0.35 x 200 um resistor (a one-resistor AC deck at tt). On a plate
that loads a 3.8 fF MIM, that is most of the off state's C, and it does not scale with the bit:
bit 0's plate (and its series node, which carried a third such resistor) lost almost all of its
step. The main banks live with it because their units are 20 fF.

**Fix (371cdca).** res_xhigh_po 0.35 x 40 um on every plate (295 kOhm, 0.66 fF at 4 GHz in the
same deck), no series node, and a pad C_p = C_m from each plate to vss: the unit then steps
C_m/4, set by a ratio of MIMs (C_m and C_p the kit's smallest, 1 um square). At tt: mean step
0.336 % of C_m, steps 0.92-1.17 of it; 0.421 % at ss (0.96-1.27) and 0.252 % at ff (0.91-1.16).

## 2. The drawn plates' own wiring made the steps non-binary (dc915f0)

**What failed.** On the drawing's extraction with every C_m the same 1 um square, the steps at
tt were 0.64 to 2.17 times the nominal (0.75 fF at the bit-0 codes, 2.53 fF at the carry 7 -> 8):
the carry broke the rule of no step over two nominal steps.

**Cause.** Each plate's met3 line from its switch to its columns (about 31 um, past the bias
resistor), the resistor's contacts and the via pads are the plate's own, one set a plate
whatever the bit: bit 0's plate carries the same wiring as bit 3's, on an eighth of the MIM.

**Fix (ca8a293).** C_m longer where the wiring takes a larger share: 1 x 1.59, 1.165, 1.055 and
1 um for bits 0-3 (the pads stay 1 um square). On the extraction: steps 0.94-1.02 of the mean
(0.349 % of C_m) at tt, 0.80-1.34 (0.407 %) at ss, 0.90-1.04 (0.271 %) at ff. The spread across
corners comes from the MIM corners (the 1 um MIM's perimeter share is large), against which the
wiring does not scale.

## 3. Bit 0's on plate went below ground (osc bench at ss, 371cdca)

**What failed.** `SQC_CORNER=ss python3 benches/osc.py` (the core and tail bank extracted, the
coarse cell's schematic) read device stress 1.859 V on core Q's bit-0 switch (xq.xtc.xscq0,
plate to gate), its plate 0.151 V below its body (stress_fwd_v): the worst device of the
oscillator, where the CI of 54e8027 read 1.836 V at ss.

**Cause.** An on plate is no virtual ground: it sits on the switch's R_on (about 2.5 kOhm at bit
0) and the pad, against C_m's reactance to the tank, so it swings about a seventh of the tank's
swing about its bias. With the core's on-plate bias vpo = vdd/80 (24 mV) that swing went 0.15 V
below ground, against the switch's gate at vdd.

**Fix (dc915f0).** The cell's own vpo divider at vdd/10 (res_high_po 0.35 x 336.21 over
0.35 x 37.97 um, both as drawn and extracted). Checked on the drawn segment's extraction
(ca8a293's drawing; `SQC_CORNER=<c> python3 benches/osc.py --bands 0,8,15`, ss and ff): the
oscillator's worst device is the core's again, 1.774 V at ss and 1.918 V at ff (xq.xcore.x105,
qp to ground; the CI of 54e8027 read 1.836 and 1.933). Over the coarse segment's own 82 devices,
read by hand from the same runs' stress waveforms (the band 0 and 15 runs' stress_p0/p5.txt,
with qvco_lib.stress_worst and body_forward over the xq.xtc devices): at ss 1.759 V, bit 0's
switch of core Q again, its plate still 0.050 V below its body; at ff 1.895 V, a code
inverter's output over its input (cb2 at vdd plus 5 mV of the lines' ripple, vdd 1.89 V). Both
under the 1.90 V margin; the on plate's dip at ss would need a wider bit-0 switch (a smaller
R_on) to go.
