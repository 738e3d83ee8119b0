# layout: the first drawing's DRC errors

**What failed.** The first full-rule DRC of the drawn core (layout/check_layout.tcl) gave 694
errors: 352 met2 enclosures of via1, 241 MIM spacings to unrelated met3 (capm.11, 1.34 um),
224 n-diffusions over 15 um from a substrate tap (LU.2), 60 met1 minimum areas, 48 met1
spacings, 18 n-well and HVI spacings.

**Causes and fixes.**
- met2 bars ended at the centre of their last via1: the bars now run 0.18 um past it.
- MIM columns at 5.3 um pitch, all facing one way (the device helper ignored its mirror
  flag): each side's columns now face the core's centre (bottom-plate contacts inward) at
  6.05 um pitch, which puts every capm 1.34 um or more from the next column's plate.
- The MOS-capacitor rows, the bank switches and the inverters had no tap near: tap rows on
  vss rails between the trim rows, under and over the switch rows and under the trim
  inverters.
- The inverters' unused gate pads (0.067 um^2 alone) are grown to 0.084 um^2.
- The gate via stacks sat on the 0.23 um gate bar next to the diffusion strips: they now sit
  past the last finger, on the bar's extension.
- Adjacent inverter pfets' n-wells 0.3 um apart: one n-well under each inverter row.
After these, Magic's full rules and signoff's drc (the kit's KLayout deck and Magic) report none.
