# logic: loss of lock on every cycle once locked

**What failed.** The first run of the sequencer bench (`python3 benches/rtl.py seq`, plant at
tt, ss and ff) never reached READY: each time the lock detector declared lock, the next
reference cycle raised loss of lock and the sequencer went back to BAND_SEARCH
(RESET, BIAS_WAIT, SENSE, BAND_SEARCH, LOOP_ACQ, LOCKED, BAND_SEARCH, ... for 20 us), with the
cumulative count difference at 0 and the plant's fb within 5 ppm of the reference.

**Cause.** sqc_lock_det compared d - base with +TRIP and -TRIP as unsigned 8-bit words: -2
became 254, so "d - base <= -TRIP" held for a difference of 0 (0 <= 254) on the first locked
cycle.

**Fix.** The detector takes the magnitude of the two's-complement difference and trips when it
reaches TRIP (`mag >= TRIP`), with no signed comparison left to size. The same bench then
reaches READY at all three corners, and the lock bench's cases hold: no flag over 3000 cycles
in lock with 10 ps rms jitter, a flag within 2 / eps cycles with fb 0.3, 1 and 2 % off.
