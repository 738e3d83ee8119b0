# Divider: the CML-to-CMOS stage limited the input frequency to 5.5 GHz

**What failed.** The divider bench at tt found the highest dividing input frequency at
5.5 GHz (divider bench, tt, first version), against 8 GHz for the two CML stages alone
(scratch sweep, tt). A probe at 6 GHz (build/run/div_scratch, probe.py, tt) showed the
CML-to-CMOS output swinging only 1.0 to 1.74 V at 1.5 GHz, and the TSPC chain miscounted.

**Cause.** The self-biased and output inverters of sqc_cml2cmos had l=0.3 um (chosen to
halve the crowbar current): too slow for a full swing at 1.5 GHz, and 418 ps of delay at
1 GHz.

**Fix.** Minimum length (l=0.15) for both inverters, same widths and P/N ratio (the same
switching threshold, so the duty holds). The stage's delay is now 171 ps at tt, its power
0.09 mW (from 0.06 mW), the output duty 50.6 % at tt, and the divider divides to 11 GHz
input at tt (divider bench, tt).

The same runs changed the coupling capacitor from 100 fF to 52 fF, so the self-bias point
settles in ~3 ns instead of ~6 ns: with 100 fF the fb period was still moving by 0.3 ps a
cycle at the end of the 44 ns run (divider bench, ss).
