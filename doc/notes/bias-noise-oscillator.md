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

**Cost.** 7 I more from vdd: the cell takes 0.73-1.13 mW over the corners and crossings (0.91 at
tt), from 0.22-0.35; 10 pF of MIM (70 x 70 um); the start-up is 2-3 us longer (4.6-9.3 us after a
100 ns supply ramp, from 2.9-6.4), because the pfets' gate follows vbp through the RC once the
loop starts (a pull-down on the filtered gate during start-up, as Ms2 on vbp, did not shorten
it: the wait is the bandgap's, then the RC's). DC unchanged: unit current 42.7-59.1 uA, I*R_load
0.976-1.026 of tt on the CML loads (`SQC_CORNER=<c> python3 benches/bias.py`); sqc_vref's taps
0.982-1.013 of tt, within 13.5 mV at 1.71 V (`SQC_CORNER=<c> python3 benches/vref.py`), at tt, ss,
ff and the four crossings, commit 472ecb3 (the cell as at c365cf1).

**Result.** The model's jitter (ps) and its bias terms (fs), before (commit 62543de, the
second-cut core merged) and after (commit ed67b11; ss's bias terms equal at c365cf1), each by
`SQC_WORKERS=1 signoff sim signoff/sanquadclock.toml model --corner X`:

| corner | jitter before | jitter after | bias cell before / after | bandgap before / after | vbn at 1 MHz (nV/sqrt(Hz)) | pushing on vbn (MHz/V) |
|---|---|---|---|---|---|---|
| tt | see below | 0.868 | see below / 733 | see below / 206 | 13.4 | -1644 |
| ss | 1.629 | 0.758 | 1493 / 490 | 319 / 149 | 42.0 -> 14.2 | -943 / -937 |
| ff | 2.489 | 5.755 (see below) | 2410 / 836 | 495 / 233 | 35.2 -> 12.5 | -2191 / -2189 |

At ff the after-run's jitter is the oscillator's own term (5677 fs, 97 %; 55 fs before), not the
bias: its ISF from kicks holds one point of -3.9e14 rad/C at x = 0.501 (the others within
+-9.4e11), a kick landing on a tank crossing whose edge is read one period off
(model's isf_from_kicks, the kick spacing fixed by the nominal 4 GHz; the oscillator here runs
0.3 MHz lower than before at ff, -80 ppm). The oscillator's noise sources at the sixteen bias
points are lower than before, not higher. With the oscillator's term as before the ff figure
would be ~0.95 ps (the other terms' 2.7 % of 5.755^2, plus 55 fs): an estimate, not a run.

**The benches' stand-in.** sqc_env.unit_bias now gives the current sqc_bgr into sqc_bias gives at
the corner (an operating point in the bench's own run folder: 50.3 uA tt, 42.7 ss, 59.1 ff, the
crossings' 44.6-56.8 as benches/bias.py's transient), no longer a fixed 50 uA; qvco_lib's block,
iq.sp, buf.py, divider.py, iqdet.py and qsense.py carry it. At ss (commit 472ecb3, by hand):
`SQC_CORNER=ss python3 benches/iq.py` (nominal) err 0.083 deg, 199.6 CPU-s; `signoff sim
signoff/sanquadclock.toml quad --corner ss` near_quad_err 0.640 deg, amp_lo_err 0.539 deg,
tail_pts_err 82.6 deg (missed, as at 62543de: 82.6 deg), 207 CPU-s. `signoff sim ... iq --corner
ss` (10 samples): 7 give 0.06-1.01 deg, sample 3 -26.8 deg at trim code 0 (-24.9 deg at 62543de),
samples 8 and 9 give no figure: the chop phases' flips are 35 and 25 codes apart (13/48, 56/31),
so no search code lies within 8 of the final one (at 62543de with 50 uA: 20 codes apart and 0.29
deg at sample 8; 2.50 deg at sample 9, over the 2 deg row). The detector's offset between its
chop phases at ss is the open item; the stand-in only shows the current the top has there.

**Left open.** The ISF's one-period slip at ff is the model's to mend (a phase step wrapped
into -pi..pi, or a kick never within a step of a crossing); the jitter row at ff stands missed
until then. The start-up is now 4.6-9.3 us from a supply ramp; the lock sequencer's BIAS_WAIT is
1 us, so whatever releases the sequencer must wait for the bias (as it had to for 2.9-6.4 us).
