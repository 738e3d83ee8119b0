# bias: the amplifier could not reach the unit pfet's gate at ss, -40 C

**What failed.** In the first sqc_bias on the bandgap (vbg over the replica Rr, the amplifier's
output on vbp itself) the replica node x sat at 1.100 V against vbg 1.216 V at ss_cold: the unit
current 42.3 uA and every I*R_load 0.89-0.92 of tt (`SQC_CORNER=ss_cold python3 benches/bias.py`,
on the working state before commit fb3ce6c). Then, with vbp from a diode, x still sat 24 mV
under vbg there (0.975 of tt on the divider's load; before commit 389315a).

**Cause.** The unit pfet needs 1.36 V of gate drive at ss, -40 C, so vbp must reach 0.35 V at a
1.71 V supply; an nfet pair's output cannot fall below about its input (vbg) less a threshold
(0.45 V there): the pair fell into triode and the loop lost its gain. In the second form the pair's
load was a pfet_01v8 diode, which took 1.26 V at 1 uA and -40 C: the vbg side of the pair kept
50 mV of drain room, and the two sides' unequal drains left the offset.

**Fix.** Two stages: the pair's output o1 drives M6 (a unit nfet), which sinks the unit pfet
diode Pd; vbp is that diode's gate, free to sit where the pfet needs it, and Pr and P4 mirror it.
The pair's loads are lvt pfets (0.5 V of drain room at ss, -40 C). After it (commit 60bc986,
doc/crossings.md): I*R_load 0.977-1.026 of tt on all five CML loads at tt, ss, ff and the four
crossings; unit current 42.7-59.1 uA (it moves as 1/R, the swing does not); 0.22-0.35 mW.
