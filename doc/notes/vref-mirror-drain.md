# vref: the taps fell 5-7 % at ss, -40 C on the bandgap's bias

**What failed.** sqc_vref as it was (one unit nfet on vbn, a pfet_01v8 mirror, a w=0.35 ladder)
on the new sqc_bias: taps 0.933 of tt at ss_cold, and 0.949 once the bias held x at vbg there
(`SQC_CORNER=ss_cold python3 benches/vref.py`, on the working state before commit 389315a), against
+-3 %. Its other corners and crossings were within 2.8 %.

**Cause.** Two parts. The unit nfet's drain sat at the pfet diode's foot (0.36 V at ss, -40 C,
1.71 V; 0.53 V at tt) while the bias's unit diode sits at vbn (0.84-0.87 V): at l=0.5 its output
conductance moved its current against the diode's by -6 % at ss_cold and -3 % at tt. And the
w=0.35 ladder against the w=0.69 replica: the fet corner's poly width (+-11 nm) moves a 0.35 um
resistor twice as much, 1.7 % at ss.

**Fix.** Two unit nfets in series on vbn (about 0.46 of the unit current, with the output
conductance of a device twice as long), an lvt pfet diode and mirror at w=96 l=4 (the diode's foot
near vbn; half the mirror's own drain error), and the ladder at w=0.69, the replica's width, with
its lengths resized for the taps at tt (1.209, 0.839, 0.669, 0.500 V). After it (commit 60bc986,
doc/crossings.md): every tap 0.982-1.013 of tt over tt, ss, ff and the crossings; at 1.71 V each
tap within 13.5 mV of its value at the corner's supply; 0.065-0.104 mW.
