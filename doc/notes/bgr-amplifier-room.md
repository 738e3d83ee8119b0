# bgr: the amplifier's offset and its room at 1.71 V

**What failed.** Three steps of sqc_bgr's amplifier missed (each on the working state before
commit 0d4e38f; `SQC_CORNER=<c> python3 benches/bgr.py`, or its operating point by hand):
- A one-stage amplifier driving the sources' gate vg itself held a and b 6.3 mV apart at tt:
  vbg 1.165 V, and its temperature curve bent by the offset.
- With the mirror loads at w=2 l=16 (for their noise) vbg held within 0.5 % only down to a
  1.77 V supply at tt (vdd_min_v 1.77), line 235 mV/V.
- With them at w=4 l=8, and the pair at W/L 5, the same at ff_hot: vdd_min_v 1.67, line 173 mV/V.

**Cause.** One stage: its output sat at vg (0.35 V at tt) while the load diode sat at 0.80 V; the
0.45 V between the two loads' drains over a gain of about 70 is the offset, multiplied about
eleven times (1 + R2/R1) into vbg. Long loads: the diode's gate-source voltage (1.1 V at tt with
W/L 1/8; 0.95 V at 125 C with W/L 1/2) left the lvt pair, whose sources sit at Veb + ~0.5 V, under
0.3 V of drain room, and at W/L 5 the pair itself needed 0.3 V of overdrive at 125 C.

**Fix.** Two stages: the first stage's output o1 drives M6, which sinks the sources' diode Pd; M6
is twice the load at twice its current, so o1 rests at the load diode's level (no systematic
offset: a - b under 0.7 mV at every corner). The pair at W/L 20 (near weak inversion), the loads
at W/L 2 (w=4 l=4, m=2: their gm under half the pair's, 32 um2 for flicker). After it (commit
60bc986, doc/crossings.md): vbg 1.2152-1.2204 V at tt, ss, ff and the crossings (-0.43 % to 0
against tt), vdd_min_v 1.50-1.60 V, power 0.089-0.197 mW; spot noise 0.79-0.83 uV/rtHz at 10 kHz,
59-109 nV/rtHz at 1 MHz behind the 400 kHz output filter (before the filter and the load change,
2.46 uV/rtHz at 10 kHz and 0.47 uV/rtHz at 1 MHz at tt, the mirror loads its largest source).
