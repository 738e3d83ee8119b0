# osc: pushing read 3 ns after the kick moved the supply spur by 1.5 dB

**What failed.** 46ec376 opened the window of every frequency read of the osc bench's own
(band table, pushing, drift) 3 ns after the kick instead of 6 ns, to cut 3 ns of start-up from
each run. The band table and the drift figure stayed well inside their tolerance at ss (fmin
+0.27 MHz, fmax +0.29 MHz, overlap -0.11 MHz, drift margin +0.14 MHz), but the supply spur moved
from -75.56 to -77.09 dBc (tolerance 0.5 dB): pushing at band 0 read -0.94 MHz/V against
-2.53 MHz/V, at band 15 3.49 against 4.17 MHz/V (`signoff sim signoff/sanquadclock.toml osc
--corner ss` at 46ec376, against e848496's sign-off run).

**Cause.** Pushing is the difference of two frequencies 40 mV of supply apart, 0.04-0.7 MHz at
ss, and the frequency still drifts after the kick by some 0.1-0.25 MHz a ns (the varactor gates
settling through their 200 kOhm bias resistors; the swing sets how far they move, and the
supply sets the swing). A read 3 ns earlier moves each of the two frequencies by 0.1-0.4 MHz and
their difference by tens of kHz: a few tens of percent of the figure at ss, where pushing is
smallest. The band table's figures are single frequencies or differences of several MHz and
see the same shifts as a few hundredths of a percent.

**Fix.** Pushing keeps the 6 ns start-up (osc.T_START, 1f0a45c); the band table and the drift
runs use 3 ns (osc.T_TABLE). A figure that is a small difference of two runs keeps the run's
timing as it was: the start-up drift does not cancel between two supplies.
