# Divider: the CML-to-CMOS stage limited the input frequency to 5.5 GHz

**What failed.** The divider bench at tt found the highest dividing input frequency at
5.5 GHz (divider bench, tt, first version), against 8 GHz for the two CML stages alone. A
probe at 6 GHz (build/run/div_scratch, probe.py) showed the CML-to-CMOS output swinging
only 1.0-1.74 V at 1.5 GHz: the TSPC chain then counted wrongly.

**Cause.** The self-biased and output inverters of sqc_cml2cmos had l=0.3 um (chosen to
halve the crowbar current): too slow for full swing at 1.5 GHz, and 418 ps of delay at 1 GHz.

**Fix.** Minimum length (l=0.15) for both inverters, same widths and P/N ratio (same
threshold, so the duty holds). The stage's delay fell to 180 ps at tt, its power rose from
0.06 to 0.09 mW, the divider's limit moved to 9 GHz at tt (divider bench, tt), and the
output duty is 50.6 % at tt.

A second change came out of the same runs: the coupling capacitor went from 100 fF to
52 fF so the self-bias point settles in ~3 ns rather than ~6 ns; with 100 fF the fb period
was still moving by 0.3 ps per cycle at the end of the 44 ns run (divider bench, ss).
