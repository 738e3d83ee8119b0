# layout: the bias resistors' contacts carried no metal

**What failed.** The first netgen run of `make layout` found one res_high_po_0p35 in the layout
against 16 in the schematic, and 51 nets against 47: netgen had merged all sixteen resistors in
series, their ends being joined to nothing else.

**Cause.** The kit's res_high_po_0p35 generator, drawn as a snake (nx 6) without a guard ring,
puts poly contacts at the two ends but no local interconnect or metal on them; the via stacks
drawn over the contacts landed on poly alone.

**Fix.** The script draws local interconnect, a contact and met1 on both ends of each snake
before its via stack (layout/sqc_qvco_core.tcl, bias resistors). LVS then matched.
