# lock: the lock window as a transistor cell (design review Y1)

**What was asked.** The lock detector judges the phase by the PFD's up XOR dn: a pulse wider
than the lock window means not locked (design review R6: in lock both outputs carry the reset
pulse, so the XOR is as wide as the phase error alone). The window must lie within 50-150 ps at
every corner, a pulse under it must never count and one over it always. Until now it existed in
simulation alone (design note: logic, the lock window was a wire outside simulation). Two ways
to build it were compared: A, a chain of the kit's standard cells kept whole by the flow; B, a
transistor cell beside the PFD. B is built (spice/sqc_pwdet.spice).

## Candidate A: the kit's cells, from their Liberty tables

The flow's corners are ss (100 C, 1.60 V) and ff (-40 C, 1.95 V). At 50 ps input slew and 5 fF
one buf_1 takes 171 ps at ss, 100 ps at tt (25 C, 1.80 V) and 69-72 ps at ff: 2.4-2.5 x. With
the slews and loads of the real path (xor2_1's output into the chain and the flop's D pin, the
chain into dfxtp_1's clock pin, 0.5 fF of wire a net; table look-ups, linear in both indices):

| chain (x to the flop's clock) | ss | tt | ff | ss / ff |
|---|---|---|---|---|
| buf_1 | 203 ps | 100 | 57 | 3.59 |
| inv_1, inv_1 | 197 | 98 | 56 | 3.50 |
| dlymetal6s2s_1 | 225 | 120 | 75 | 3.02 |
| buf_1, buf_1 | 352 | 178 | 108 | 3.25 |
| clkdlybuf4s15_1 | 386 | 199 | 124 | 3.10 |

The window is no chain's delay alone: the flop samples x somewhere inside its own aperture,
which its tables bound only (D falling: setup 276-286 ps and hold -107 to -121 ps at ss; 68-72 and
-39 to -42 ps at ff), so the window lies between delay - setup and delay + hold. For buf_1, buf_1
that is 75-240 ps at ss and 38-68 ps at ff; for clkdlybuf4s15_1 107-272 and 54-84 ps. No chain
keeps both corners inside 50-150 ps: with a 3 x span allowed and a 3.0-3.6 x spread of the chain
alone, nothing is left for the aperture, the XOR's own 258-307 ps at ss (which filters a 100 ps
pulse before the chain sees it) or placement.

## Candidate B: a starved ramp on the project's bias

r = up XNOR dn is a node: pull-up pairs hold it at vdd whenever up = dn (idle and the reset
pulse); while they differ a series pair of switches (the early output and the late one's
complement) joins it to six unit nfets on vbn (6 I_unit, ~300 uA at tt). When r falls through
the trip inverter's threshold a keeper snaps it down and the clock toggles a static flip-flop
(wtog). The late edge opens the pair and closes a pull-up pair, so no edge reaches the flop
unless up and dn differed for the whole ramp. The window is about C_r (vdd - V_trip) / (6 I_unit)
plus the difference of two matched gate paths:
- I_unit moves as 1/R (42.7 / 50.3 / 59.1 uA at ss / tt / ff: 1.38 x),
- C_r is mostly a thin-oxide gate (oxide 3.7 % thicker at ss, 3.6 % thinner at ff: it partly
  cancels R), where a
  MIM capacitor moves with the cap set, the same way as R (+-11.5 %),
- vdd - V_trip rises with vdd (1.71 V at ss, 1.89 V at ff).

Measured (`SQC_CORNER=<c> python3 benches/pwdet.py`; the same under `signoff sim ... pwdet`),
fb late / fb early:

| C_r | ss | tt | ff | ss / ff (widest / narrowest) |
|---|---|---|---|---|
| MOS gate, nfet_01v8 w=2 l=1 (built) | 107.8 / 111.3 ps | 93.8 / 98.4 | 78.5 / 85.0 | 1.42 |
| MIM, cap_mim_m3_1 2.9 x 2.9 um (tried) | 131.8 / 134.8 | - | 75.0 / 84.4 | 1.80 |

The built cell keeps 28.5 ps to 50 at ff and 38.7 ps to 150 at ss. Its spread is about the unit
current's: the oxide and supply terms are taken back by the trip's dynamics (r only dips past the
threshold at the window's edge; the trip needs overdrive times time, more at ss). 16 cycles at
0.7 and 1.3 windows give no toggle and no miss at any corner; R6's slips (fb 0.3 % and 0.05 %
off, from aligned edges) toggle at cycles 4-5 and 21-28, far under the logic's 128.

**Choice.** B: a spread of 1.42 x against 3.0-3.6 x for A's chains before the flop's aperture;
its window is set by the project's own bias and a gate oxide, not by the flow's placement, and it
needs no timing constraint in the logic (wtog is a level that the logic synchronises). Costs:
about 4 fF on each of the PFD's outputs (beside ~20 fF of pump gates and 3 fF of wire), six unit
gates on vbn (its kick through their drain overlap, ~6 fF over ~1 V into sqc_bias's ~4 pF, is
under 2 mV), no static current (2 nA at tt, 45 nA at ss of leakage), 41-49 uW with a toggle every
cycle and 23-27 uW in lock.

## On the way (failures, their causes and fixes)

1. **A gate XOR ahead of a ramp switch.** The first cell formed x = up XOR dn in static gates
   (an XNOR and an inverter, four stages of ~40 ps at tt) and started a ramp on x. With 25 fF
   capacitors standing in for the pump, the PFD's late output was a runt (1.2-1.3 V at tt, its
   reset cutting it short), the XOR missed it and x lasted as long as the early output's whole
   pulse: the window came out at 150-200 ps at tt. Cause: the stand-in load and the XOR's depth.
   Fix: the bench drives the real pump (its gates take less than 25 fF: full swing), and r itself
   is the XNOR, reached two matched stages (inverter, and inverter or transmission gate) after
   either edge.
2. **Switches in the sink's source.** The pair under the unit nfets lifted their source by
   30-60 mV at 200 uA, and the current fell by about 40 % at tt (estimated from the ramp's slope),
   by a switch resistance that moves with the corner. Fix: the switches in the sink's drain; the sink is an exact mirror, and its
   drain's capacitance (on rs, at 0 V between pulses) takes a fixed share of r's charge at the
   start.
3. **A slow trip, then a latch.** Alone, the trip inverter's output rose over ~100 ps while r only
   dipped to its threshold, and r had to fall about 0.4 V under it before a clock came. A keeper from r to
   ground on the trip's output latched r low at ss (the restoring pull-up lost, 72 uA of fight, no
   further toggle). Fix: the keeper sinks from rs, through the ramp's own switches, so the late
   edge cuts it off with the ramp.
4. **Time step.** A largest step of 40 ps moved the fb-early window by 4.6 ps at tt; 20 ps gives
   the 10 ps figures within 0.5 ps at 0.6 of the CPU. The bench takes 20 ps.

Not covered: device mismatch (the window is a ratio of like devices, but no sample was run), the
crossings, and the PFD's own benches (pfdcp) still run without the cell's 4 fF on up and dn.
