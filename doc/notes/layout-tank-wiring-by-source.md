# layout: the tank nodes' extracted capacitance, by source (design review T4)

**What failed.** Design review T4: the drawn core adds 78-79 fF on each tank node against the
10 fF first estimate. The second cut's floor plan was to cut it to well under half, for example by
putting the bank's MIM columns under the tank buses.

**Measured.** `make layout` at commit 4347738 (the first cut's schematic), Magic's extraction,
capacitance only: wire_ip_ff = 79.11, of which drawn_ip_ff = 23.94 is in the top cell, the
wiring that layout/sqc_qvco_core.tcl draws; the other 55.2 fF lie inside the kit's generator cells
(layout/wiring_caps.py splits the two from the extraction by cell, CELL_hier.spice). signoff's own
extraction (`signoff extract`, build/extracted) gives 78.43 fF on ip. By source, on ip:

| source | fF | where |
|---|---|---|
| MIM units' own plates (ip to xi0a..xi3a) | 19.1 | in the generator cells: 1.2-1.3 fF a unit, 15 units |
| MIM units' top plates to substrate | 3.7 | in the generator cells |
| trim bank (63 MOS-capacitor fingers) | 18.4 | 10.4 in the cells (gate heads, gate to strips), 8.0 drawn (gate bars beside the code bars) |
| met4 bar and top-plate strips of the bank | 2.85 | drawn, all of it to the bank's own plates |
| the rest: pair devices' strips, gates, risers and buses to cm3, cm1, in, vdd, vss | 35.1 | 22.0 in the cells, 13.1 drawn |

The trim figure is the drop when the script is run with the trim rows left out (an extraction of
that copy, not a valid drawing: 79.11 -> 60.72 fF on ip, drawn 23.94 -> 15.93). With the met4 bar
and its strips left out, the drawn part fell by 2.82 fF, exactly its coupling to the bank's own
floating plates (xi3a..xi0a 2.85 fF), with no change to vss (5.30 -> 5.35 fF).

**Cause.** Most of the figure is not wiring between the blocks. The MIM generator's cell alone
extracts 1.2-1.3 fF between a unit's own two plates (1.1 fF for the tail bank's 2.47 um unit),
which is of the size of Magic's met4-over-met3 overlap and fringe coefficients for the top
plate's met4 (84.0 aF/um^2, 70.5 aF/um), and whose edge part the kit's MIM model may already
hold (its w and l each grow by sw_cap_mim_dw = 0.15 um: 1.9 fF on a main unit). It is in
parallel with each unit, so it switches with the unit rather than loading the tank when the unit
is off; on the tail banks at the top code it is most of what the drawing added (see below). The trim bank's fingers and the pairs' strips are the
devices' own geometry at the sizes the schematic sets.

**What follows.** The bank under the buses removes only the bar's 2.85 fF, which couples to the
bank's own plates and so is not fixed load: no floor plan of these devices gets the node under
about 55 fF. The second cut's levers are the schematic's: the trim unit that S5 shrinks (18 fF
today), and the pairs' size. The first cut's floor plan is kept, and the second cut's core is
measured on it (the same script, redrawn at the new sizes).
