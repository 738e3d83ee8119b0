# bias: start-up stalled at ss, -40 C

**What failed.** sqc_bias did not start at the crossing ss_cold (ss, 1.71 V, -40 C, res and
cap high): after 2 us the unit nfet carried 0.43 uA instead of about 32 uA
(`SQC_CORNER=ss_cold python3 benches/bias.py`: "bias did not start"). It started at tt, ss
and ff.

**Cause.** The start-up device Ms2 (gate s) injected current from vbp into vbn. With s held
high by Ms1 it shorted vbp to vbn (both at 0.62 V), so the only path left from vdd to ground
was the pfet diode M3 and the nfet diode M1 in series. At ss and -40 C the two thresholds
together (about 1.1 V and 0.6 V) take the whole 1.71 V supply: the stack carried 0.4 uA, too
little to turn on M2 (gate vbn at 0.62 V) and start the loop, and too little for Ms3 (also gated
by vbn) to pull s low and end the start-up. A stable state with the start-up still on.

**Fix.** Ms2's drain goes to vdd: it pushes current into the nfet diode alone, vbn rises past
M2's threshold and the loop takes over; Ms3 (half of M1's width, so half its current) then beats
Ms1 (about 2 uA) as soon as M1 carries a few uA, and Ms2 turns off. The operating point is
unchanged (tt: 49.74 uA, vbn 0.8406 V before and after). After the fix
(`SQC_CORNER=<c> python3 benches/bias.py`): unit current 49.7 (tt), 51.1 (ss), 49.9 (ff),
31.8 (ss_cold), 77.2 (ff_hot), 32.6 (ff_rchigh) and 81.7 uA (ss_rclow); starts within
215-313 ns at every one.
