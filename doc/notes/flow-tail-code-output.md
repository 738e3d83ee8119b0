# flow: the tail code's output path once the map is not the identity

**Symptom.** The CI rehearsal on a clean clone of 477834c read flow_setup -0.331 ns (the flow's
slow corner, ss 100 C 1.60 V; 0.082 ns in the rehearsal of 0a7d28d): the path from the band
override's enable flop through the band's mux, the tail map and the map-bypass mux to the output
port tband[2], against the port's half-period output delay.

**Cause.** Band 15 now takes tail code 14 (design note: tail drive at ss and the top tail code), so
the tail map is logic rather than wires, and the output's combinational path grew by a mux level.

**Fix.** tband leaves sqc_logic through a flop on clk_ref (reset to the map of band 0, as
before): one reference cycle (8 ns) of latency after the band, against the tail tank's own
settling. The registers bench's map-bypass case reads the output two cycles after its write
instead of one. `python3 benches/rtl.py`: 6 benches, 0 failures; `signoff sim
signoff/sanquadclock.toml flow` (by hand, the tree of this fix): setup 0.054 ns, hold 0.075 ns,
no violations.
