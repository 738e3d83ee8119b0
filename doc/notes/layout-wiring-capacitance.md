# layout: wiring capacitance of the drawn core

**What failed.** The schematic carried estimated wire loads of 10 fF on each tank node and 6 fF
on each tail node. The first drawing's extraction (`signoff extract`, commit bcf69e3) gave
91.8 fF on ip and 42.5 fF on cm3 (every capacitor touching the net, to ground and to other
nets; layout/wiring_caps.py). The p tail node holds about 465 fF at the top tail code, so 36 fF
more costs about 8 % of tail_drive (8.50 GHz at ss against 8 min); the tank's budget at ss
(doc/ledger.md) had 6.4 fF of differential margin at band 0.

**Cause.** Most of it is inside the kit's device cells, not in the wires between them
(Magic's extraction of the drawn core cell by cell, ip, after the fix below): each MIM unit's
top plate couples 1.2 fF to its own bottom plate and 0.25 fF to substrate (19 fF on ip over
15 units); the 63 MOS-capacitor fingers' gate heads 9 fF to substrate; the p pair's drain and
source strips side by side (local interconnect, and met1 where it is drawn) 9.3 fF to cm3
(17 fF before the fix) and its gates' poly beside the strips about 3.6 fF to vdd; the n pair
6 fF. The wiring drawn by the script adds about 25 fF, a third of it the trim row's gate bars
beside the code bars.

**Fix (partial).** The pairs and the bank switches carry contact metal on the middle 20 % (p)
or 30 % (n, switches) of each strip, local interconnect beyond; the met2 bars on them are
0.26 um; every gate bar is 0.14 um on the outer half of the gate contacts, 0.25 um from the
strips' ends; the tank buses are met5 of the minimum 1.6 um, from the n pair's via up. With
these, ip 91.8 -> 78.4 fF, cm3 42.5 -> 27.2 fF, cm1 18.1 -> 13.2 fF (`signoff extract`, with
the tail coils' 2 x 2 um met5 pads), and the bit-3 switch's plate-to-plate coupling 7.4 -> 4.4
fF. Only capacitance is extracted; the local interconnect adds about 2 % to a finger's Ron
(some 130 Ohm of strip end, carrying part of the current, against 800 Ohm a p finger). Below
20 % the two via rows no longer fit; with no contact metal at all the strips would still
couple 6 fF a p device. What is left is the kit's cells: the rows on the extraction (range,
tail drive, bank carries) are to be met by the core or the band plan, with these figures.
