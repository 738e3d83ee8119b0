# qsense: the sense comparator's headroom at ss, -40 C

**What failed.** Fed the unit current that sqc_bias gives at the crossing ss_cold (ss, 1.71 V,
-40 C, res and cap high: 31.8 uA instead of 50), sqc_qsense's output stayed at 1 with Q
lagging and with Q leading (`SQC_CORNER=ss_cold SQC_IBIAS_UA=31.8 python3 benches/qsense.py`:
"sense does not settle"). With the benches' 50 uA it read both senses at every crossing.

**Cause.** The flip-flop itself flipped (its slave outputs sp/sn 1.48/1.70 V and back, 0.21 V
apart at that current). The static comparator behind it did not: its pfet_01v8 mirror diode
took 1.14 V at ss and -40 C, so its drains sat at 0.57 V while the nfet input pair's gates were
near 1.6 V and their common source at 0.56 V: the input pair in triode, with no gain left for a
0.21 V input (oa 0.57 V, ob 0.54-0.67 V, under the output inverter's threshold either way).
Wider input devices (w=1 -> 4) changed nothing.

**Fix.** The mirror load in pfet_01v8_lvt (w=1, l=0.35, the device's least length): its diode
drops less, the input pair's drains rise clear of its source and it steers again. After it
(benches/qsense.py): both senses read at tt, ss, ff and the four crossings with 50 uA, and at
ss_cold with 31.8 uA; settling 1.91 cycles at tt (2.43 before), 2.25 at ss (2.61), 1.69 at ff
(2.45); power unchanged (212, 179, 239 uW).
