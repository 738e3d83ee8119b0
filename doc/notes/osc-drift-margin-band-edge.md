# osc: the drift margin at ff turns on band 8's distance from the band search's reach

**What was seen.** With the band table read 12 cycles from 3 ns (2ebb4f8, b6e16c9) the drift
margin at ff read 26.71 MHz against 28.73 MHz in e848496's sign-off run (`signoff sim
signoff/sanquadclock.toml osc --corner ff` at b6e16c9): -2.01 MHz, past the 2 MHz the bench
states for it. The row drift_after_calibration is judged at ss alone, where it moved +0.24 MHz
(4.860 -> 5.103); at tt the printed figure moved +0.47 MHz.

**Cause.** Not the margin of any one band: the set of bands over which the minimum is taken. A
band counts when its mid-window frequency lies within half its larger neighbouring step plus one
count of 4.0 GHz (the bands the search can pick). At ff band 8's mid-window frequency was
44.16 MHz above 4.0 GHz in e848496's run against a reach of 43.17 MHz (step_b07 55.10 MHz /
2 + 15.63 MHz): out by 0.99 MHz, and the minimum came from band 10 (28.73 MHz). The 12-cycle
window from 3 ns reads band 8's middle 1.67 MHz lower (42.49 against 43.15 MHz): band 8 counts,
with the larger step beside it its need is 60.38 MHz, and its margin 26.71 MHz is the new
minimum. Read 24 cycles from 3 ns (46a7244) band 8 sat on the edge itself (43.16 against 43.16
MHz) and stayed out. Band 9 and band 10 moved +0.57 and +0.61 MHz.

**Fix.** None in the bench: the figure is a minimum over a set chosen by a threshold, and at ff
band 8 sits on that threshold within a MHz, so any change of a MHz in the tuning table (the
window, the solver) moves the figure by the difference between two bands' margins. The ff
figure keeps its 26.7 MHz of margin either way; the row (ss) is within its tolerance.
