# The bias line's noise in the oscillator: vbn cut at its source, not behind sqc_vref

**What failed.** On the constant-swing bias (sqc_bgr into sqc_bias) the model's jitter row missed
1.5 ps at ss: 1.361 ps at tt, 1.780 ps at ss (design note: model bench, the bias reference's noise
takes the jitter figure through sqc_vref). 85-88 % of the variance was the bias cell's own noise
on vbn, 38 (tt) to 42 (ss) nV/sqrt(Hz) at 1 MHz, reaching the tank through sqc_vref's varactor
taps (I x R, so -0.9 to -1.1 GHz/V on vbn).

**Cause.** A `.noise` of sqc_bias at vbn, by device (tt, vbg from a noiseless source at the
bandgap's point): at 1 MHz the diode M1's own noise is 36.0 of the 38.4 nV/sqrt(Hz), 35.0 of it
flicker (one unit nfet, w=4 l=0.5, 2 um2); P4 7.2, Pr 7.0, the amplifier's pair 5.3 each, M6 2.7,
the loads 2.2 each. M1's noise current sees only its own 1/gm at vbn, so no filter after vbn can
take it out without the tails' and sqc_vref's gates losing their low-impedance drive.

**Why not an RC in sqc_vref (the first idea).** It would cut the taps' noise, but the model
(benches/model.py) carries this source as `.noise` at vbn times the DC pushing on vbn, both
measured at sqc_bias's port: a filter inside sqc_vref moves neither, so the jitter row would not
see it. An RC on the vbn port itself breaks the pushing run instead: model_push.sp injects -+5 %
of the unit current (2.5 uA) into vbn, which through a few hundred kOhm would move the port by
-+0.25 V and every tail with it. The model's code is not this branch's to change.

**Fix (sqc_bias, ports and DC kept).**
- The output branch is eight unit pfets into eight unit nfets (8 I): vbn is the same gate voltage
  (a unit at I), with 1/sqrt(8) of one diode's noise. vbn's operating point is the same to the
  printed digit (0.84191 V tt, 0.82115 V ss).
- The eight pfets' gate is vbp through 50 kOhm (res_xhigh_po) with 10 pF of MIM to vdd (~320
  kHz): the loop's noise (amplifier, Pr, Pd, M6, Rr) and the bandgap's reach vbn only below it.
  The resistor's own noise is filtered by the same RC (~4 nV/sqrt(Hz) at 2 MHz, under M1's 10).
- vbn's density at 1 MHz: 38.4 -> 13.4 nV/sqrt(Hz) at tt, 42.0 -> 14.2 at ss; at 10 MHz 19.5 ->
  6.0 (tt). (`.noise` of the cell as above, commit c365cf1.)

**Cost.** 7 I more from vdd (0.55 -> 1.1 mW over the corners for the cell, from 0.22-0.35);
10 pF of MIM (70 x 70 um); the start-up is ~2-3 us longer, because the pfets' gate follows vbp
through the RC once the loop starts (a pull-down on the filtered gate during start-up, as Ms2 on
vbp, did not shorten it: the wait is the bandgap's, then the RC's). Figures in the table below.

**Left open.** The lock sequencer's BIAS_WAIT (1 us) was already shorter than the bias cell's
start-up (2.9-6.4 us from a supply ramp); the start-up is now longer still.
