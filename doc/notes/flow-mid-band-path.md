# flow: the mid band's decode on the tail-code path

**What failed.** The first flow run with the amplitude step (make flow on the tree of commit
44949cd) missed setup by 0.51 ns at the slow corner (ss, 100 C, 1.60 V): from the sequencer's
state register to the output tband[1], through the decode of AMP_CAL and SENSE, the band mux,
the tail map and the tail override's mux, against the half period the SDC leaves the analog
outputs.

**Cause.** The mid band that the amplitude step and the first sense pair run at was a mux on
the band output, selected by a decode of the state: two gate levels and a mux added to a path
that had 0.079 ns of slack before (the README's flow figures).

**Fix.** The band search's own band register takes the mid band (its first trial) while idle
and the sequencer's level band_mid is high; the band output's path is the one it was. The band
follows the step's first code at the same edge. The next run (make flow on the tree of commit
0b89795): setup slack 0.082 ns at the slow corner, hold 0.128 ns at the fast corner, no
violations.
