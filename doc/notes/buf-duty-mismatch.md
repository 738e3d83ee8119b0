# sqc_buf: duty cycle across mismatch

**What failed.** The first cut (one DC-coupled chain: AC-coupled tank into a selectable
predriver pair of w=8, 450 Ohm loads at 1 mA, then a 2.5 mA output stage directly on the
predriver) met duty 50.00 % with ideal sources but spread 0.88 % rms over eight mismatch
samples at tt (bench buf, `duty_mm_sigma_pct`, SQC_CORNER=tt): 2.6 % at 3 sigma against the
1 % target. Splitting the duty by stage (the same seeds, predriver and output crossings)
showed the predriver alone at ~0.65 % rms.

**Cause.** The predriver is not a hard limiter at 4 GHz: its output is ~0.3 V of a 0.45 V
I·R, so it acts as a band-limited linear stage whose DC gain exceeds its gain at 4 GHz.
An offset (pair Vt, load mismatch) passes at the DC gain while the signal passes at the
4 GHz gain, so its time shift at the next crossing is larger than offset/slope at the input.
The second stage added its own offset on top.

**Fix.** Stage 2 is AC-coupled from the predriver (200 fF, 19.5 kOhm to its own bias
vb2 = 0.75 vdd): stage 1's DC offsets leave no shift at stage 2's crossing. The tank
coupling cap went from 72 to 128 fF (0.8 of the tank swing at the gates), the predriver
carries 1.5 mA into 330 Ohm (0.35 V at its outputs, faster), the loads are 6 um wide, and
stage 2 is w=30 at 2 mA into 375 Ohm. Result: 0.39 % rms (tt), 0.40 % (ss), 0.43 % (ff),
eight samples each, from 0.88 %.

**Still open.** 0.39 % rms is 1.2 % at 3 sigma, above the 1 % target (the specification's
row is 50 +- 2.5 % for oscillator and buffer together). Two fixes were tried and dropped: a
polarity swap by transmission gates (at the gates, ~1 kOhm at the 1.15 V bias cut the swing
to a quarter; at the tank side, input capacitance rose to 36 fF). The gate area that the
25 fF input budget allows, with the selectable pair doubling the gates, limits stage 1;
the predriver slope limits stage 2.
