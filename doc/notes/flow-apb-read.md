# flow: the APB read path across two port budgets

**What failed.** With the lock detector mended, the flow's second run (2026-12-21) still missed
setup by 0.41 ns after the clock tree and 0.30 ns after routing at the slow corner: paddr[5]
through the read decode to prdata[4], an input-to-output path with no register.

**Cause.** sqc_regs answers a read combinationally from paddr (no wait states). The SDC gives
the APB master 30 % of the reference period before each input and 30 % after each output, which
left 3.0 ns for the decode and the read mux; they took 3.4 ns at ss, 1.60 V.

**Fix.** No change to the port budgets: a two-period multicycle path from psel, pwrite and
paddr to prdata and pslverr, with the hold check at the launching edge. The APB master drives
those inputs in the setup phase and holds them through the access phase, at whose end it
samples prdata and pslverr (AMBA APB Protocol Specification, Transfers, read transfer with no
wait states; pready is always 1 here). penable, which changes at the access phase, keeps its
single period into pslverr. The next run met setup at both corners.
