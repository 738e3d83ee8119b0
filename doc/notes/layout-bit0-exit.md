# layout: bit 0's MIM units hung off the tank

**What failed.** After the first clean DRC, netgen found 51 nets in the layout against 47; the
four extra nets were the top plates of the one-unit bit-0 MIM cells, one a tank.

**Cause.** The kit's MIM generator brings each column's top plate out on a met4 strip past the
column's end only when the column holds two units or more; the met4 strip drawn from the
tank bar stopped at the cell's edge, which in a one-unit cell is the plate's own edge.

**Fix.** The strip runs 1.2 um into the column, onto the first unit's top plate, for every
column. The same slip is kept as the layout fault (tests/faults: bit-0 units open); signoff's
lvs catches it.
