# osc: the QVCO locked I and Q in phase with a large n-side choke

**What failed.** With both centre taps to the rails through chokes of 3.5 L_t (7 nH at
L_t = 2 nH), the oscillator settled with I and Q in phase (or in anti-phase): ip = qp,
in = qn, the n tails cm1 and cm2 swinging together (common mode, ~0.35 V pp each) and no
differential tail swing. It did so from a start near in-phase at every band tried
(0, 4, 8, 12, 15, tt, vc 0.85 V) and even from some quadrature starts. Quadrature (90.2 deg)
came only from some starts: the two modes were both stable.

**Cause.** The choke rule (>= 3 L_t, from the reference design) assumes the tail nodes carry
little capacitance, so that the choke makes the common-mode (CM) impedance of the tail high at
2 f_o and the two cores' 2 f_o currents, unable to close in CM, are forced anti-phase. Here the
p pairs need ~100 um for the tail-drive criterion, and the pairs' gate-source and junction
capacitance (~0.8 of C_m at the tail nodes) puts the CM resonance of choke and tail far
below 2 f_o: the CM path is capacitive and low (~70 ohm at 9 GHz), the 2 f_o currents close
through it, and nothing forces the tails apart.

**Fix.** The n-side centre tap goes to the current source through a small coil (0.6 nH at
L_t = 2 nH; 0.8 nH at L_t = 2.6 nH) that resonates with the n tails' CM capacitance near
2 f_o, so the CM impedance at 2 f_o is high. The p-side choke did not matter (1 nH on the p
side alone still locked in phase; 1 nH on the n side alone gave quadrature). With it, starts
near in-phase go to quadrature within ~5-10 ns at bands 0, 4, 8, 12 and 15 (tt), with the
tail bank either across the pair or in grounded halves (both tried at bands 0 and 15); the cell
keeps the grounded halves, whose CM capacitance moves with the code. This
departs from the ">= 3 L_t" rule on the n side; the p-side choke keeps it (3.5 L_t).

**Runs.** Development decks in build/run/osc_dev/tt (m_a, m_k1, m_kn, m_kp, m_s0..m_s15:
band, start and choke in the deck name); the check that stays is the osc bench's
`sense_near_deg` (start near in-phase, band 8, mid window): 89.5 deg at tt
(benches/osc.py, tt, window 0.5-1.2 V by hand).

**Later.** With L_t 2.2 nH (doc/notes/osc-tail-unit.md) the n centre tap is 0.66 nH (0.3 L_t).
The start near in-phase still ends in quadrature, but more slowly: Q at 353 deg at 30 ns and
270 deg at 55 ns at band 8, tt (build/run/dev_n2/tt); the osc bench reads it at 54 ns
(sense_b08_near_deg).

**Outcome (issue 6).** With the core current-limited (its source saturated) the n centre tap no
longer sits at RF ground through a triode source, and the small n coil alone stopped holding
quadrature; the source's drain is now bypassed (2 pF), the p centre tap goes to vdd through
1.0 nH, and the tail banks are differential, so the tails' common-mode load is the same at every
band. What holds quadrature is the p tail's tuning; the tail coils sit in the middle of a window
of tail detuning measured at every corner by the quad bench (design note: In-phase mode in the
current-limited core). The check that stays is the quad bench's quadrature_from_inphase row
(bands 0, 8, 12, 15, balanced start with seeded noise), no longer the osc bench's kicked start.
