# layout: tail drive on the drawn cells, and what the drawn tail bank costs it

**What failed.** The core configuration's row tail_drive_drawn (at least 8 GHz) was judged on
the schematic: its bench held the tail bank, the coils, the varactors, sqc_vref and sqc_bias as
schematics. With the bench on drawn cells alone (`python3 benches/ron.py --drive`: the core and
both tail banks, the coils as their pi model from an included file, ideal stand-ins for the rest)
and the tail bank drawn, the row misses at ss.

**Measured** (`SQC_CORNER=c python3 benches/ron.py --drive`, tt / ss / ff, GHz):

| bench and tail bank | tt | ss | ff |
|---|---|---|---|
| the schematic bench (commit d8281a4): tail bank schematic, with its 4 fF wire estimates | 10.2407 | 8.0922 | 12.6918 |
| drawn cells and stand-ins (commit dd42b4a), tail bank still the schematic | 10.2390 | 8.0916 | 12.6902 |
| drawn cells and stand-ins (commit 4347738), tail bank drawn and extracted | 9.9224 | 7.8695 | 12.2801 |
| the same, the extraction's capacitors between each MIM unit's own plates taken out | - | 8.1139 | - |
| second cut (merged h-core, commit e4dafe0): schematics with the core's measured wire estimates | 10.041 | 8.1028 | 12.732 |
| second cut redrawn (commit 6cf304d): core drawn, tail bank schematic without estimates | 9.9599 | 8.0169 | 12.6602 |
| second cut redrawn (commit 6cf304d): core and tail bank drawn and extracted | 9.6034 | 7.8169 | 12.1540 |

The second row shows the stand-ins carry the operating point: the figure moves by 0.02 % at most.
The third ran on a copy of that commit with the two wire estimates deleted from
spice/sqc_tail_bank.spice (they must go for LVS: design note "the tail bank's first LVS");
`signoff sim signoff/sqc_qvco_core.toml ron --corner ss` on that copy gives the same 7.8695 GHz on
the extracted netlists. The last row is a diagnosis only (the extracted netlist edited by hand).

**Cause.** C_tail_p at ss grows from 487.9 to 501.7 fF. The drawn wiring on a tail node is
2.56 fF (drawn_a_ff, against the schematic's 4 fF estimate); the rest is the extraction's
1.1 fF between each 2.47 um MIM unit's own two plates inside the kit's generator cell, 16 fF a
node over 15 units, which the top tail code puts across the tail through the closed switches
(design note: the tank nodes' extracted capacitance, by source).

On the second cut the stand-ins follow the core-current DAC (its current at the corner's
amplitude code, 2.249 / 2.769 / 1.743 mA) and carry the operating point as before: 10.041 against
the schematic bench's 10.0426 GHz at tt, 8.1028 against 8.1034 at ss, 12.732 against 12.7336 at
ff (`python3 benches/ron.py` and `--drive`, commit e4dafe0).

**Fix (open).** The row is the second cut's core's to meet (tail drive at least 8.5 GHz at ss,
design review T2), on the drawn tail bank with this extraction; whether the MIM generator cell's
plate-to-plate capacitance repeats what the kit's model holds is an open question for the kit.
