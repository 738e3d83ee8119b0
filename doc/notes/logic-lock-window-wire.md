# logic: the lock window was a wire outside simulation

**What failed.** Design review Y1: the lock detector's phase check did not exist in silicon.
The logic XORed the PFD's up and dn, delayed the XOR by a module that was a 100 ps delay under
simulation and `assign y = a` everywhere else, and clocked a flop by the delayed XOR to sample
the XOR itself. The flow false-paths that flop's data pin; in the routed netlist its D changes
after its clock at every corner, so no pulse counted as wide. LOCKED rested on the cumulative
count alone: with fb 0.3 % off (design review R6's case) it asserted after 128 cycles and the
trim started. The logic's benches never showed it, because they ran the simulation's delay.
Run by hand on the logic with the window taken away (the testbench's cell never toggling),
fb held 0.3 % and 0.05 % off from the start reached READY, locked at cycles 1040 and 918.

**Cause.** A width judged in picoseconds was left to standard cells and the flow, which keep
no delay whole, and the simulation stood in for the delay the silicon did not have.

**Fix.** The window moved into a transistor cell beside the PFD (sqc_pwdet: wtog toggles on
each up XOR dn pulse wider than its lock window, 50-150 ps over corners). The logic takes wtog
as an analog input through a synchroniser, like the comparators' levels; the two modules that
held the delay are gone, and so are the pfd clock and its false path in the constraints. wtog
has no reset, so its level after reset is arbitrary against the synchroniser's reset value:
the detector counts a change only once the synchroniser and its history both hold wtog as
sampled after the release (two edges, then a third), so an arbitrary level is never a wide
pulse. The lock bench drives wtog from a stand-in for the cell in the testbench and runs each
phase case at 50 and 150 ps; fb 0.3 and 0.05 % off from the start now end in LOCK_TIMEOUT
at both windows. With the history taken from the reset value instead (the former code), the
regs bench's case "wtog held at 1 from power-up" reads a wide event 4 cycles after release.

**On the way: the tap's counter at the slow corner.** With the pulse-width flop gone, the flow
(`python3 benches/flow.py`, once) placed the block otherwise and the band search's 10-bit tap
counter (u_bs.u_cnt, clocked by the divide-by-16 tap at 3.368 ns) missed setup by 0.0145 ns at
the slow corner through its carry chain (cnt[3] to cnt[9], seven gates; -0.021 ns already before
routing). Synthesis at a period of 3.118 ns (the tap's less its uncertainty and the repair's
margin) mapped the same 2209 cells and missed by the same 0.0145 ns, so it was not kept. Fix:
the counter's carry from its low nibble registered (rtl/sqc_freq_cnt.sv: c_lo set on the edge
that takes the nibble to 15, the upper six bits step on the edge that wraps it), the same word
on every edge; the flow then closed with 0.2435 ns of setup slack at the slow corner and 2.347 at
the fast, hold 0.130 ns, no DRC or antenna violation (the same command), and the band bench's
30 checks pass.
