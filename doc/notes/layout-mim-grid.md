# layout: two MIM unit sizes could not be drawn as the schematic had them

**What failed.** The first drawing (layout/sqc_qvco_core.tcl, before commit bcf69e3) extracted
bit 0's units as 3 x 3.44 um and bit 3's as 3 x 3.06 um against the schematic's 3 x 3.435 and
3 x 3.055 (Magic's extraction of the drawn core, build/layout/sqc_qvco_core.spice).

**Cause.** The kit's MIM generator draws a unit centred on its origin, so each side's half
must lie on the 5 nm grid: 3.435/2 and 3.055/2 do not, and Magic rounded them.

**Fix.** Sizes on the grid with the same area and perimeter, in schematic and layout alike:
bit 0 2.97 x 3.47 um (10.306 um^2 against 10.305), bit 3 2.90 x 3.16 um (9.164 against 9.165).
The bank's carry correction (design note: The main bank's carries) is kept to 0.01 um^2.
