# layout: the tail bank's first LVS

**What failed.** The first drawing of sqc_tail_bank (layout/sqc_tail_bank.tcl) was DRC clean in
Magic's full rules, but netgen with the kit's setup reported 20 devices against 22, the
resistors unmatched, and the ports a, b and vss mixed up (`make layout`, before this note's fix).

**Causes.**
- The schematic writes ngspice's inline comments (`; unit MIM ...`) on its device lines. Netgen's
  SPICE reader takes no `;` comment: it read the words as more terminals, which broke the match
  of every commented line.
- The schematic still carries its estimated wire loads, Cw_a and Cw_b (ideal capacitors, 4 fF
  each). Netgen has nothing to match them to; signoff's lvs refuses them outright ("the
  schematic holds ideal elements, which can't be drawn: Cw_a, Cw_b"). A drawn block loses its
  wire estimates: the extraction brings the wiring.
- The bias resistors are written `sky130_fd_pr__res_high_po w=0.35`; Magic extracts the kit's
  fixed-width device `sky130_fd_pr__res_high_po_0p35` (the same model), which the kit's netgen
  setup keeps as a class of its own. signoff's lvs takes either.

**Fix.** `make layout` hands netgen the schematic with the `;` comments cut off and the
0.35 um res_high_po written by its fixed-width name (two sed edits; the netlist is otherwise the
schematic). The two wire estimates left spice/sqc_tail_bank.spice with the second cut's redraw
(commit 1f70757), as the core's did: a drawn cell's wiring comes from its extraction. Netgen then
reports "Circuits match uniquely", and signoff's lvs passes.
