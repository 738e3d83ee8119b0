# osc: native varactors moved the bands and cost quadrature at band 15

**What failed.** With the native nfet_03v3_nvt staggers added to sqc_varactor (80 um of natives,
5.4 nH main coils, development runs build/run/cvsweep and build/run/osc/ss), every band fell in
frequency: band 8 at ff by 5.4 % (4.088 to 3.868 GHz at vc 0.85), band 0 at ss by 6-12 %, and
the osc bench at ss stopped at band 15: Q at 69.9 deg from I at the window's bottom (74.4 at its
top), outside the bench's 20 deg; the all-lvt varactor gave 76.5-77.8 deg there.

**Cause.** The native's thick oxide gives a C ratio of ~2.8 against ~3.7 for the lvt (with its
coupling MIM), so its slope comes with more fixed C. The lower main frequency left the tail
tanks (identity tail map) relatively high, and the natives in inversion at the window's bottom
add channel loss, which weakens the coupling at band 15, ss, the slowest band.

**Fix.** Less native width (48 + 16 + 12 um) and the main coils from 5.4 to 5.0 nH, which puts
the bands back near their old frequencies (band 0 at ff 4.39-4.66 GHz, band 15 at ss
3.38-3.49 GHz). Band 15 at ss was still 73.8-77.5 deg; the tail coils scaled by 0.92 with the
main coil (n 3.1 to 2.85 nH, p 1.7 to 1.56 nH) gave 76.0-79.2 deg. Larger tails (x1.08, x1.15)
made it worse (67.4 and 65.4 deg), smaller ones better (x0.8: 77.5 deg), so the tails were not
taken further from the quad bench's measured window centre than the main coil's own scale.

**Then the balanced start.** The quad bench at ss with the tails at 0.92 left band 15 at 11.5 deg
from quadrature at 60 ns (the all-lvt varactor: 1.1 deg), so no tail window about s = 1. Band 15
from the balanced start at ss, tails scaled by a further s: 11.5 deg at 1.0, 0.71 at 0.9, 1.75
at 0.8; band 0 went in-phase at 0.8 (81.7 deg) and held at 0.9 at tt, ss and ff (0.6-0.65 deg;
band 15 at 0.9: 1.67 deg at tt, 1.01 at ff). The tails went to 0.83 of the old coils (n 2.57 nH,
p 1.40 nH). Quad bench at ss then: errors 0.59 / 1.28 / 2.20 / 0.71 deg at bands 0 / 8 / 12 /
15, but the tail window at ss is only s = 0.92-1.0 (0.77-2.0 with the all-lvt varactor): the
natives' loss at band 15 narrows it, and a tail coil off by more than ~+5 % in inductance loses
quadrature at band 15, ss. Open: less loss in the top staggers (shorter native channels are not
in the kit's bins; a smaller share of the slope from natives).
