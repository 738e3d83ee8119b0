# layout: the tank nodes' extracted capacitance, by source (design review T4)

**What failed.** Design review T4: the drawn core adds 78-79 fF on each tank node against the
10 fF first estimate. The second cut's floor plan was to cut it to well under half, for example by
putting the bank's MIM columns under the tank buses.

**Measured.** `make layout` at commit 18981a3 (the first cut's schematic), Magic's extraction,
capacitance only: wire_ip_ff = 79.11, of which drawn_ip_ff = 23.94 lies in the top cell, the
wiring that layout/sqc_qvco_core.tcl draws; the other 55.2 fF lie inside the kit's generator
cells. signoff's own extraction (`signoff extract`, build/extracted) gives 78.43 fF on ip.
`python3 layout/wiring_caps.py --by-cell ip build/layout/sqc_qvco_core_hier.spice` splits it:

| where | fF on ip | to |
|---|---|---|
| MIM units (generator cells) | 22.81 | own floating plates 19.07 (1.2-1.3 fF a unit, 15 units), substrate 3.74 |
| p pair devices (generator cells) | 15.39 | cm3 9.27 (strips side by side), vdd 3.62, in 2.15 |
| trim MOS capacitors (generator cells) | 10.37 | substrate 8.97 (63 gate heads and poly ends), code lines 1.40 |
| n pair devices (generator cells) | 6.59 | cm1 3.75, substrate 1.98, in 0.87 |
| drawn by the script | 23.94 | vss 5.30, in 3.35, code lines 5.95 (the trim rows' gate bars beside each finger's contact), cm3 2.78, cm1 1.81, vdd 1.71, own floating plates 2.85 (the met4 bar and strips) |

Two trials on copies of the script (extractions only): without the met4 bar and its strips the
drawn part fell by 2.82 fF, exactly their coupling to the bank's own floating plates, vss
unchanged (5.30 -> 5.35 fF); with the code bundle moved 0.75 um farther from the ip trim row
(the rows 1.5 um apart) ip fell by 0.16 fF: the trim rows' coupling to their code lines grows
with the fingers (tb5 3.14, tb4 1.27, tb3 0.69 fF), at each finger's own contact, not along the
bundle.

**Cause.** Most of the figure is not wiring between the blocks. The MIM generator's cell alone
extracts 1.2-1.3 fF between a unit's own two plates (1.1 fF for the tail bank's 2.47 um unit),
which is of the size of Magic's met4-over-met3 overlap and fringe coefficients for the top
plate's met4 (84.0 aF/um^2, 70.5 aF/um), and whose edge part the kit's MIM model may already
hold (its w and l each grow by sw_cap_mim_dw = 0.15 um: 1.9 fF on a main unit). It follows the
top plate's contact metal, not the plate: one 3 x 3.22 um unit drawn alone by the kit's generator
and extracted alone in Magic gives 1.118 fF between its plates with the contacts over the whole
plate (ccov 100, as drawn here) and 0.708 fF with them over 40 % of it (ccov 40), the device the
same; metal over the top plate, on the top plate's own net, cannot couple through it to the
bottom plate, so most of it repeats the MIM's own capacitance (a question for the kit's Magic
rules, not for this drawing: fewer contacts would only hide it, at a cost in the plate's
series resistance). It is in
parallel with each unit, so it switches with the unit rather than loading the tank when the unit
is off; on the tail banks at the top code it is most of what the drawing added (design note:
tail drive on the drawn cells). The trim bank's fingers and the pairs' strips are the devices'
own geometry at the sizes the schematic sets.

**What follows.** The bank under the buses removes only the bar's 2.85 fF, which couples to the
bank's own plates and so is not fixed load: no floor plan of these devices gets the node under
about 55 fF, and the drawn part's fixed load (about 21 fF) lies mostly at the devices' own
contacts. The second cut's levers are the schematic's: the trim unit that S5 shrinks (each
0.42 x 0.15 um finger brings about 0.14 fF of gate head to substrate and 0.09 fF of drawn
coupling to its code line, fixed, beside its gate oxide's 0.5 fF, 0.42 x 0.15 um at about
8.5 fF/um^2), and the pairs' size. The first cut's floor plan is kept.

**The second cut, redrawn** (`make layout` at commit 6cf304d, the merged second-cut schematic:
the trim units on a tapped node behind C_s, 5.4 x 5.4 um). wire_ip_ff = 65.16 (drawn 16.83),
wire_in_ff = 65.64, against 79.11 and 78.15: the trim fingers and their gate bars moved off the
tank onto the trim nodes (xtip 26.70 fF of extracted capacitance: the fingers' cells 10.37, drawn
11.05, C_s's own cell 4.86), which the tank sees only through C_s. By cell, on ip: MIM units 26.35
(the bank's own plates 19.06, substrate 4.27, C_s's plate to its trim node 3.01), p pair 15.39,
n pair 6.59, drawn 16.83 (vss 3.14, cm3 2.79, in 2.70, cm1 1.81, vdd 1.71, the bank's own plates
2.85). A cut of 18 % on the tank node, from the schematic's tap, not the floor plan; the fixed
part of what the drawing adds is now about 12 fF.
