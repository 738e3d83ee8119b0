# osc: KLU's plain Newton first try at the operating point overflows a poly resistor

**What failed.** With `.options klu` in benches/osc.sp (e8d3995) the sign-off form of the osc
bench failed at ss (`signoff sim signoff/sanquadclock.toml osc --corner ss` at d3aff1f): the
band decks of bands 7, 9 and 11 printed `Error: -1.16098e+156, 2 out of range for ^`, one line
a tuning point, and sqc_env.ngspice fails a run with an error line. The ron bench at ss failed
the same way in its C_tail and start-up gain decks (osc.sp, operating point and AC). Band 8 at
tt and ss, run by hand before, had read the same figures as Sparse to every printed digit.

**Cause.** The operating point of osc.sp does not converge by plain Newton from zero at any
corner but ff band 0: ngspice tries it first (up to itl1 = 100 iterations), then dynamic gmin
stepping, which fails too, then true gmin stepping, which converges. With Sparse the failed
first try stays finite; with KLU one of its iterates reaches -1e156 V across a poly resistor
(sky130's res_high_po body is a behavioural resistor with (v(t1,t2))**2 in its value), and the
evaluation of that square overflows and prints the error. Only the operating point did it: band
7's deck alone with `op` printed the line with KLU, and printed nothing with `noopiter`.

**Fix.** `.options noopiter` beside `.options klu` in osc.sp: the operating point goes straight
to gmin stepping, the path that converged before, without the first try that failed anyway
(about 100 of its 1,670 iterations at tt). ron at ss then read every figure as the baseline
(f_ghz 8.09318, startup_gain 3.17854). A KLU check by hand on one deck is not enough for a deck
that many benches, bands and corners share: the sign-off form at every corner is.
