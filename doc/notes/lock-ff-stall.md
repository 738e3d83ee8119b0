# lock: the lock bench stalled at ff with the lock-window cell and the bandgap's start-up

**What failed.** Two circuits of the issue "A checked start and a lock detector that works in
silicon" were built and checked on their own benches, then run together in a CI rehearsal on a
clean clone of 1746287 (2026-12-23):
- sqc_pwdet (c5aaa5e, with the logic's side in 54e75ff): the lock window as a transistor cell
  beside the PFD, its toggle wtog a new port of sqc_top. By hand (`signoff sim pwdet`): window
  93.8 / 107.8 / 78.5 ps at tt / ss / ff, no toggle at 0.7 windows, a toggle every cycle at 1.3,
  R6's 0.3 % and 0.05 % slips toggling within 5 and 28 cycles. The logic's benches passed
  (R6's cases at windows of 50 and 150 ps), and the flow closed once the tap counter's carry
  was registered.
- sqc_bgr's start-up (efb352b): vbg within 1 % of final 0.31-0.48 us after a 100 ns supply ramp at
  tt, ss, ff and the four crossings (2.66-4.66 us before), its operating point, noise and supply
  range unchanged (`SQC_CORNER=<c> python3 benches/bgr.py`, by hand).

In that rehearsal the lock bench at ff spent over 39 CPU-minutes in one open-loop run at band 7
(`open_b7_0`, the run that finds the lock point) and was still running, against a time-out of 70
minutes; the whole ff lock bench had taken 1,176 CPU-s in the rehearsal of eca82aa. The tt and ss
lock benches ended (1,486 and 1,476 CPU-s), and a by-hand lock run at tt with both circuits in
moved step_agreement from 20.51 to 23.5 % (a pending row already failing at tt).

**Cause, in part.** The stalled run's own deck and netlist, rerun by hand with ngspice alone
(2026-12-23): as it was, its operating point failed through gmin and source stepping ("source
stepping failed"), ngspice fell back to its transient operating point ("Transient op started")
and was still there when stopped at 300 s; with eca82aa's sqc_bgr in place of the new one, or with
the sqc_pwdet instance taken out, the operating point was found by source stepping and the whole
run ended in 41 s. So the two circuits together leave the top at ff without an operating point
that the solver's stepping reaches; which node holds it was not found.

**Fix.** Both reverted (4e913d0, aab402d, 872f7cf, 61d6010), so the head's circuits and benches
are those of eca82aa, whose CI rehearsal passed (SIGNOFF OPEN, 2434 s). Next: the operating point
of the ff lock deck with both circuits found (a defined start for the cell's ramp and flop, or
nodesets on the bandgap's start-up nodes, checked by the open-loop run at band 7 alone), then
both back by reverting the reverts; signoff/pending rows lock-window-delay and
plan-bias-wait hold the figures until then.
