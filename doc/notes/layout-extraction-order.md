# layout: the resistors vanished from the extraction when DRC ran first

**What failed.** With full-rule DRC run before `extract all` in the same Magic session
(layout/check_layout.tcl, first version), the resistor cell's .ext held the resistor's nodes
but no device, so the extracted netlist had no resistor at all. Extracting the same .mag in a
fresh session, with the same extract options or after `drc style drc(full)` alone, gave all 16.

**Cause.** Not found: the loss follows the full DRC check of the whole cell in the same
session; each option alone was tried and none reproduced it.

**Fix.** check_layout.tcl extracts first and checks DRC after; `make layout` fails when the
LVS netlist does not match, so a lost device cannot pass unseen.
