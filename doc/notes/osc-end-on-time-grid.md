# osc: a run's end on its own time grid stopped band 9 at ss with "timestep too small"

**What failed.** `signoff sim signoff/sanquadclock.toml osc --corner ss` at 2ebb4f8 (band table
read 12 cycles from 3 ns) failed: band 9's fifth point stopped with `TRAN: Timestep too small;
time = 6.54946e-09, timestep = 6.25e-24: trouble with node "q.xbgr.xq3...#base"`, and
sqc_env.ngspice fails a run with that line. The same deck by hand stopped the same way.

**Cause.** A point's end is computed in the deck from the point before's frequency and handed to
`tran` through a variable (`set t_end = "$&t_end_3"`), which ngspice writes with 6 significant
digits: 6.54946E-09, a value on a 10 fs lattice. The run's own time points sit 0.446 ps past
each multiple of 5 ps (the 5 ps step after the kick's breakpoints at 2, 62.5 and 64.5 ps), so
6.54946 ns is one of them, to within rounding: the last step to the end was 6e-24 s long, and
the bias cell's pnp base could not be solved over it. An end lands on the grid for up to one
computed end in 500; the band table has some 80 a corner, the loop benches' curves more (the
same osc_freqs): the ends before 46a7244 ran the same risk.

**Fix.** osc.off_grid: every end a band deck writes, in Python or in the deck, goes down to the
whole ps below it and 0.7 ps on (b6e16c9). 0.7 ps past a whole ps is not 0.446 ps past a
multiple of 5 ps, nor one of the points a step cut by 8 after a rejected point leaves (0.071,
0.196, 0.321, ... ps past a whole ps: the nearest 4 fs away, a step ngspice takes). The end
moves by less than a ps within the quarter period the run keeps after its last crossing, and
the steps before it do not move: band 9 at ss read the same six frequencies to every printed
digit.
