# layout: the second cut's redraw, its DRC errors

**What failed.** The first full-rule DRC of the redrawn core (tapped trim nodes, their bias
resistors and the code lines' decoupling MIMs added by the second cut's schematic, commit
94d0657) gave 36 errors, then 16, then 2, before `make layout` came clean (commit 39baf3e):
- capm.11 (MIM to unrelated met3 under 1.34 um), 76 places: a via stack's met3 pad joined to a
  MIM plate by a narrower met3 line, the pad 0.3 um above the plate (the pad and the line are
  not the plate's surround); then each decoupling cap's bottom-plate line and via pad in the
  1.3 um gap between the two rows of caps, within 1.34 um of the other row's capm;
- met3.3d and met3.1: the same pads, and met3 lines that met at their centres (0.14 um slivers);
- met1.2: a via pad 5 nm from the last trim finger's contact metal at the row's end;
- met3.2: vpl's via stack on the centre line 0.27 um from the vdd trunk's last via;
- met4.1: the decoupling caps' vss rail ending inside a cap's contact strip (a 0.23 um sliver).

**Causes and fixes.**
- A line into a MIM plate is drawn as wide as its via pad (0.5 um), so the pad, the line and
  the plate are one shape; every via2 stays 0.1 um or more from capm.
- No met3 between the rows of decoupling caps: each cap's bottom plate (vss) leaves on the cell's
  own met4 strip over its bottom-plate contacts, to a met4 rail in the gap, which drops to met1
  past the row's end, where a via pad is 1.34 um from both rows' capm (the last cap moved out
  0.5 um for it). The top plates take the codes on met4 from channels above and below the rows,
  1.34 um clear of capm.
- Lines that meet are drawn past each other's centre; the trim row's via sits 0.25 um outside the
  row's end column, overlapping it; vpl runs down at x = -1.0 um; the rail runs past the strip.
