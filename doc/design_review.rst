sanquadclock: design review table
=================================

Every finding of the plan's design review (R1-R8, P1, P2), of its second review (cases 1 and
2) and of the review of the first transistor loop (L1-L8), with the test or run that answers
it, what that run gave and where it stands. Each figure names the run that made it: a bench
script at a corner on a named commit of the oscillator core, or the sign-off run named in the
README's table of results. The oscillator core changed in this issue (the current-limited core
of commit 0d8cbac, then the varactor of the vcap branch); a figure on an earlier core says so.
What stays open is in signoff/pending.

The issue "The drawn oscillator core" drew sqc_qvco_core (layout/sqc_qvco_core.tcl) and put its
capacitance-only extraction into every bench that holds it. The design review, as read on
2026-12-21, has no section written after the landing of "Logic, model and corners", so that
issue adds no finding; it reran every row above that its benches hold on the extraction, in the
CI run named in the README, and the rows below give both figures where they changed. Rows D1
and X1 are what the drawing and the crossings of the specification's ranges found.

The issue "The logic's OpenROAD flow, C bring-up, circuit faults, datasheet and release" builds
the rest of the specification. The design review, as read on 2026-12-21 at its start and again
before its CI run, has no section written after the landing of "The drawn oscillator core", so
it adds no finding to mend. Rows G1 (the flow), B1 (the bring-up), F1 (the planted circuit
faults) and M1 (a bench fault found on the way: the kit's mismatch of devices written with m)
are its own.

The issue "The oscillator's second cut" answers the design review's sections "Review of the
second cut's plan" (S1-S5) and "Review of the first cut as built" (T1-T5), as read on 2026-12-21
at its start. S3 (the 2.0 GHz rate) and S4 (the step agreement's cost) name the issues that will
answer them; T5 goes with the step-agreement issue. The issue "The step agreement met at every
corner, and the whole sign-off run within 45 minutes" answers S4 and T5 (the design review as
read on 2026-12-22 at its start has no section after "Review of the first cut as built"). The oscillator's figures below are by hand on
the second cut's schematic (benches/osc.py, quad.py, ron.py at the commits named; the study at
69659b3, design note: the oscillator's second cut, a study of two regimes) unless a sign-off run
is named; the README's table gives the CI run of the head.

The issue "The I/Q error within 2 deg at every corner" answers U1, U7, U8, V1, V2 and V4 of the
section "Review of the second cut as built" and W1-W4 of "Review of the CPU cut as built", as read
on 2026-12-23 at its start; Y1 is listed in signoff/pending for the next issue.

The issue "A checked start and a lock detector that works in silicon" answers U3 and V3 of the
section "Review of the second cut as built" and Y1 of "Review of the CPU cut as built", as read on
2026-12-23 at its start. Its first circuits (the lock-window cell and the bandgap's start-up) were
built and then reverted when the lock bench's operating point failed at ff with both in (design
note: the lock bench stalled at ff with the lock-window cell and the bandgap's start-up); the rows
Y1, U3 and V3 below give what was run.

.. list-table:: Findings, tests and results
   :header-rows: 1
   :widths: 6 18 28 34 14

   * - #
     - finding
     - test or run
     - result
     - status
   * - R1
     - loop gain spreads past 1.5-4.5 MHz
     - benches/pfdcp.py (I_cp R1 from the pump's reference over a replica of R1); the model
       bench (benches/model.py) at tt, ss, ff with the local K_VCO at each segment of the
       window, bandwidth and margin at the lowest and the highest
     - I_cp R1 held within the supply's +-5 % (pfdcp, previous issue: 3.017 / 2.898 /
       3.156 V). On core 0d8cbac the local K_VCO fell from about 260 MHz/V at the window's
       bottom to 21 / 90 / 3.2 MHz/V at its top (tt / ss / ff; model bench), so the bandwidth
       at the lowest K was 0.46 / 1.27 / 0.19 MHz and the margin 36 / 55 / 13 deg; the
       varactor was re-staggered (native 3.3 V devices for the window's top; design note:
       K_VCO spread over the window). In the CI rehearsal of cbd1021: bandwidth 2.28-2.61 (tt),
       2.05-2.38 (ss), 1.93-2.80 MHz (ff) between the lowest and highest local K, margin
       >= 52.7 / 51.7 / 53.6 deg, with the oscillator's vc port in C2
     - met
   * - R2
     - control window narrower than the band plan; search leaves a band step
     - benches/osc.py: range and overlap over the pump's window at the narrowest current code
       (codes 0-7 intersected, L7); row drift_after_calibration at ss; settle bench from the
       worst residue (L5); the band search's last compare in rtl/sqc_band_search.sv (rtl bench)
     - window 0.28-1.44 (tt), 0.37-1.29 (ss), 0.26-1.54 V (ff) (osc, core 0d8cbac); overlap
       107.6 / 91.7 / 94.2 MHz; drift margin -63.4 / -33.2 / -89.2 MHz (judged at ss: missed;
       df/dT -1.56 / -1.30 / -1.71 MHz/C); the nearest-band compare picks band 8 / 5 / 11 in
       the rtl bench's plant
     - window and overlap met (CI rehearsal of cbd1021: overlap 122.5 / 71.6 / 149.9 MHz); drift
       margin at ss -10.5 MHz there: pending (drift_after_calibration)
   * - R3
     - chopped 1-bit decisions leave a dead zone as wide as the offset
     - benches/iqdet.py (detector alone, ideal sources, previous issue); the trim in
       rtl/sqc_trim.sv (flip code in each chop phase, then their midpoint) in the rtl bench's
       trim cases; the iq bench runs the same search on the transistor detector
     - previous issue: the midpoint within 0.125 deg of the null at every corner. rtl bench
       (trim): error after trim within one step at every corner and with detector offsets of
       +-1 and +-2 deg (worst +0.25 deg); the planted fault that takes one chop phase's code
       fails 7 trim cases
     - met
   * - R4
     - the multiplier's port skew shifts the null
     - benches/iqdet.py at 88-92 deg, both orders, at tt, ss, ff (previous issue)
     - single-phase flips at 90.125 and 89.875 deg at every corner
     - met (detector unchanged)
   * - R5
     - a 250 MHz tap can't be counted in the 125 MHz domain
     - rtl bench (band): the tap at 250 MHz x (1 + delta), delta = -5, -2.5, 0, +2.5, +5 % and
       three random values, random phase, 5 ps jitter, fixed seed; counter clocked by the tap,
       window through a two-flop synchroniser, count back by handshake
     - every count within 256 (1 + delta) +- 1 (e.g. 243 against 243.2, 268-269 against 268.8)
     - met (the flow's slack for those clocks comes with the flow)
   * - R6
     - lock and loss-of-lock detection blind or flaky at its thresholds
     - rtl bench (lock): fb off by +-0.3, +-1, +-2 % with jittered edges; aligned edges with 10 ps
       rms jitter; pfdcp bench: the transistor PFD's up XOR dn at static offsets 0, 50, 150 ps
       at every corner
     - rtl: aligned jittered edges never flagged over 1500-3000 cycles; 0.3 / 1 / 2 % flagged
       after 503 / 153 / 78 cycles (limits 682 / 216 / 116). pfdcp (core 0d8cbac): up XOR dn
       4.3 / 57.8 / 158.5 ps (tt), 4.1 / 59.3 / 161.8 ps (ss), 3.5 / 56.3 / 156.9 ps (ff)
       against the detector's 100 ps delay: 0 and 50 ps read locked, 150 ps not
     - met
   * - R7
     - the pairs' capacitance leaves no room for the tuning range
     - benches/ron.py at each corner; benches/ledger.py (doc/ledger.md, generated)
     - ron.f_ghz 10.72 / 8.49 / 13.22 GHz (core 0d8cbac, ron bench); top band 4.524 / 4.412 /
       4.604 GHz against 4.1
     - met
   * - R8
     - the sign-off run overruns its time budget
     - CPU time of each bench (cpu_s printed by each) and the whole CI's time
     - iq 137-217 CPU-s a sample (cap 240); lock 19-25 CPU-minutes a corner, its transistor run
       850-1101 s (longest single ngspice run 18.4 minutes); osc + quad 14.7-19.2 CPU-minutes a
       corner; model 104-189 s; pfdcp 113-134 s; rtl 41-67 s. The CI run's wall time is in
       the README and the closing note
     - lock over its 20 CPU-minute share: pending (lock-cpu)
   * - P1
     - the rotation sense is not fixed at start-up
     - benches/p1_sense.py (row rotation_sense): both start senses at the window's low end,
       middle and high end; sense read, qflip = not sense, order and abs(lag - 90) after the re-read
     - core 0d8cbac: senses, re-reads and order right at every corner; worst abs(lag - 90) 8.93
       (tt), 16.2 (ss), 4.84 deg (ff), from the start with Q leading at the window's high end:
       the tanks' own untrimmed error (the current-limited core's weak coupling)
     - pending (rotation_sense)
   * - P2
     - the divider loads one core only
     - benches/p2_dummy.py at tt
     - core 0d8cbac: untrimmed error -3.17 deg with the dummy, -4.97 deg without (the dummy
       takes out 1.80 deg)
     - dummy built
   * - case 1
     - re-reading the sense can reverse the output order
     - sqc_qsense taps the tanks before the polarity selector; p1 bench; rtl bench (seq): the
       sequencer's seven read pairs (start, each band change, after trim) from both start
       states, a rotation that reverses at each band change, a sense that disagrees
     - rtl: every pair agrees, qflip = not sense after each, a re-read never changes qflip,
       outputs I, Q, Ib, Qb at ready; a disagreeing read gives SENSE
     - met in the logic; the transistor half as P1
   * - case 2
     - loop bandwidth judged at one lock point while K_VCO varies over the window
     - model bench: bandwidth and margin at the lowest and the highest local K_VCO over the
       window, both printed under the rows' names
     - built as stated; figures under R1 and in the README
     - built
   * - L1
     - quadrature weakly held at every corner
     - quad bench (row quadrature_from_inphase): bands 0, 8, 12, 15 from a balanced start with
       seeded noise (no kick), at each corner, and the measured window of tail detuning in
       which quadrature holds; the Q buffer's polarity switch against a run without one
       (benches/buf.py, benches/iq.py, doc/img/qflip_step_tt.png)
     - core 0d8cbac: 1.58 / 2.64 / 0.94 deg worst from quadrature (tt / ss / ff, quad bench);
       tail window (coil scale) 0.71-1.30, 0.77-2.0, 0.71-1.68: the design at 1.00. Polarity
       switch: steady tank-side admittance equal in both states (22.52 fF, 30.11 uS at tt);
       at the switch the tanks move 0.51 deg, 0.14 deg after 16 ns (the old selector: 7.2 deg)
     - quadrature_from_inphase met (CI rehearsal of cbd1021: 1.66 / 2.20 / 1.01 deg; CI rehearsal of f3be2de (drawn core extracted):
       1.43 / 1.01 / 1.09 deg, tail window at ss 0.84-1.09 about the design with the tail coils
       placed for the extraction); weak coupling left (trim step, P1 at ss, iq_error at ss:
       4.94 deg, 5.02 deg on the extraction)
   * - L2
     - voltage-limited core; devices up to 2.7 V
     - osc bench: worst terminal-pair voltage over a cycle of every device on the tanks and
       tails (row device_stress), the core source's saturation margin (row
       core_source_saturated)
     - core 0d8cbac: 1.856 / 1.926 / 1.942 V (limit 1.95); source margin 0.181 / 0.074 /
       0.279 V; differential peak 1.35 / 1.21 / 1.48 V at band 8; core 3.3-3.5 mW. CI rehearsal of f3be2de (drawn core extracted):
       1.826 / 1.737 / 1.924 V; source margin 0.278 / 0.159 / 0.385 V
     - met
   * - L3
     - supply pushing as large as K_VCO
     - osc bench: df/dVDD; row supply_spur from 10 mV of 125 MHz ripple on vdd (an assumption
       the datasheet states), narrow-band FM
     - core 0d8cbac: -141 / -150 / -133 MHz/V; spur -45.0 / -44.4 / -45.5 dBc (varactor and
       plate biases from sqc_vref, a bias current in res_high_po)
     - met
   * - L4
     - the lock run starts aligned, so it cannot show a correction
     - lock bench: a 400 ps reference phase step at the lock point; 40 transistor cycles after
       it; the settle form (behavioural oscillator and divider, transistor PFD, pump, filter)
       for the settling (the specification's two-run form); step_err_pct against the model
     - lock rows from the settle form (f_err 0.18 / 0.48 / 0.13 ppm, pfd_err 0.6 / 8.5 /
       33.6 ps); correction of the right sign and no slip on transistors; step_err_pct 48.3
       (tt) / 15.8 (ss) / 43.6 % (ff, earlier core b1058d0): the oscillator's slow bias nodes
       drift 8-20 MHz during the 40 cycles after its start
     - CI rehearsal of cbd1021: f_err 0.45 / 0.91 ppm and pfd_err 17.7 / 31.2 ps at tt / ss,
       step_err_pct 43.8 / 21.5 %; at ff the lock point search stopped (the disabled pump's
       dummy node kicked vc; design note: the lock point search stopped at ff). CI rehearsal of f3be2de (drawn core extracted): f_err
       0.13 / 0.65 / 0.86 ppm, pfd_err 21.0 / 31.5 / 6.1 ps, step_err_pct 43.6 / 19.9 / 50.4 %:
       lock rows met at every corner, step_agreement pending at tt and ff
   * - L5
     - settling from an easy start
     - settle bench from the worst residue a band search leaves, both signs
     - core 0d8cbac: 3.30 (tt), 0.88 us (ss); no lock at ff from 39.2 MHz below 4.0 GHz (the
       band's curve flattened above 1.1 V)
     - CI rehearsal of cbd1021 (native varactor staggers): 0.82 / 0.98 / 0.65 us: met.
       CI rehearsal of f3be2de (drawn core extracted): 0.83 / 0.97 us at tt / ss; the run at ff passed its time-out, and by hand on the head (signoff sim settle --corner ff) gave 0.68 us
   * - L6
     - the sense check reads only the sign of the lag
     - p1 bench: abs(lag - 90) <= 5 deg after the re-read, at the window's ends and middle
     - as P1
     - pending (rotation_sense)
   * - L7
     - range rows over one current code
     - osc bench: the window intersected over pump codes 0-7
     - as R2
     - met
   * - L8
     - the same figure differs between README and review table
     - the README's table comes from one CI run, named there; this table names each run
     - done in this issue's documents
     - met
   * - D1
     - the drawn core's wiring against the schematic's estimates (issue "The drawn oscillator
       core")
     - make layout: Magic's full DRC, netgen LVS, capacitance-only extraction and the wiring on
       each port net (layout/wiring_caps.py); signoff/sqc_qvco_core.toml (drc, lvs, pex, the
       layout fault); every bench that holds the core on its extraction
     - DRC 0 errors, LVS match; 78-79 fF on each tank node (estimate 10 fF), 13.2 fF on cm1/cm2
       and 27.8 fF on cm3/cm4 (estimate 6 fF) (make layout, CI run named in the README). On
       the 5.0 nH coils the extraction put band 0 at 4.000 GHz at ss (range_high at least 4.1)
       and no band on 4.0 GHz mid-window; main coils 4.4 nH, tail coils 2.208 / 1.155 nH
       (design note: the extracted core's bands); the planted slip (bit-0 units off the tank)
       caught by LVS
     - met on the extraction where the README's table says so; tail_drive_drawn pending (its
       bench holds undrawn leaves)
   * - X1
     - the blocks at the crossings of the specification's ranges
     - benches/crossings.py (make crossings, by hand): each block's shortest bench at ss -40 C,
       ff 125 C 1.71 V, ff with res and cap high, ss with res and cap low (doc/crossings.md,
       generated, each run named there)
     - mended: sqc_bias start-up at ss -40 C, the PFD reset deck's start, sqc_div2_cml latch
       loads, sqc_qsense comparator load. Open: sqc_bias's unit current spreads 31.8-81.7 uA
       over the crossings (49.7-51.1 at tt, ss, ff); with it the core loses quadrature at band 0
       (ff 125 C, ss res low), stress 1.954 V at ff res high, the divider's margin cases and the
       buffers' power miss (design notes: the unit current spreads over the crossings;
       quadrature lost at the crossings)
     - pending (cross-bias, cross-osc, cross-div, cross-buf)
   * - G1
     - the logic through the kit's stock OpenROAD flow (sky130hd) at its slow and fast corners
     - flow/run.sh (ORFS, CORNERS slow fast, 5 % derate; clocks ref 8 ns, d16 3.368 ns and fb
       6.736 ns from the top band at ff with margin; crossings bounded by the faster clock's
       period) and the flow bench (benches/flow.py), in the sign-off run
     - first run: the lock detector's compare path missed 125 MHz at the slow corner by
       4.47 ns, then the APB read path by 0.41 ns (design notes: flow, the lock detector's
       compare path; the APB read path across two port budgets; the tap's counter on the
       adder cells); after the fixes setup slack 0.079 ns (slow), hold slack 0.136 ns (fast),
       0 violations, 1793 cells (signoff sim flow on eb287d7, and again on the head after the
       CI rehearsal of 84990b3, in which the flow met its 15-minute time-out under the run's full
       load; now 40 minutes)
     - met
   * - B1
     - bring-up in C with distinct failure codes, called from the model
     - make fw-test (67 checks on a fake register file) and make bringup at tt, ss, ff (the C
       code through ctypes on the logic, Icarus, around the behavioural plant): a normal start
       and a trim out of range
     - SQC_OK at every corner (ready at 10.3-11.3 us), SQC_ERR_TRIM_RANGE in the trim case at
       every corner (make bringup on 131dda6; make test runs it at tt)
     - met
   * - F1
     - planted circuit slips must be caught by the sign-off run (a model row and a transistor row)
     - two [[fault]] entries: tests/faults/lpf_c1_one_unit.patch (C1 drawn as one MIM unit, row
       phase_margin, model bench) and tests/faults/tail_bank_msb_double.patch (the tail bank's
       bit 3 with twice its units, row tail_drive, ron bench)
     - by hand on copies: phase margin 27.1 / 29.4 / 22.7 deg (tt / ss / ff) with C1 one unit;
       tail drive 6.51 GHz at ss with the doubled MSB (signoff sim on copies of 1faadb3; the
       tail fault again on the merged head: 6.506 GHz). The pump's replica of R1 at half length
       (the issue's example) makes the model bench stop before any loop figure, so no catch.
       CI rehearsal of 84990b3: faults 3 of 3 caught (with the logic's trim fault)
     - met
   * - M1
     - a device written with m draws one unit's mismatch for all m units (found in this issue)
     - the kit's subcircuits scale the mismatch sigma by 1/sqrt(w l mult); the schematics' m=N
       devices and the extraction's merged fingers carried no mult (design note: mismatch of
       devices written with m)
     - mult set beside m in 59 schematic lines and on every merged line; iq at ss (signoff sim,
       10 samples, two reference cycles a trim step at ss): nine samples 0.20-0.75 deg after
       trim, sample 3 (main coils 1.38 % apart) 17.3 deg, its I/Q phase slipping (design note:
       the trim's step and reach)
     - mended; iq_error at ss pending
   * - S1
     - a lower core supply does not protect terminals tied to VDD or the substrate
     - the study's stress runs (rail-limited core on vddc 1.30-1.71 V at ff, 125 C) and the osc
       bench's stress rows at tt, ss, ff and the four crossings, now with each pair's
       body-to-source forward bias (osc.stress_fwd_v); the second cut biases the trim units from
       tapped nodes at vpl and the tail bank's plates from vg3 (sqc_tail_bank's port vpb)
     - candidate (a) at ff, 125 C: 1.922 V at vddc 1.45, 2.135 V at 1.70 (body forward bias
       0.25-0.33 V); the built core (b): 1.894 / 1.768 / 1.904 V (tt / ss / ff; osc at 53af368
       and 48109e4), 1.750-1.898 V at the crossings; forward bias 0.07-0.15 V (0.29 V at
       ff_hot in the study), printed only: the kit states no rating to judge it against. The
       1.90 V margin missed at ff by the main bank's bit-0 switch (gate at vdd, its plate a few
       mV below ground); the on plates now sit at vpo = vdd/80 (design note: the main bank's on
       plates below ground at ff), and with the amplitude step on transistors (the detector at
       1.50 V, the reworked DAC, the moved tails) the stress reads 1.865 / 1.836 / 1.933 V
       (signoff sim osc at 1574d15): at ff the tank's top rides at the 1.89 V supply plus the p
       tail's swing, the n pairs' drain to body over 1.90 V from the lowest codes (design note:
       the amplitude step on transistors)
     - 1.95 V met; 1.90 V margin met at tt and ss, pending at ff (device_stress_margin)
   * - S2
     - no regulated core supply level meets start-up, stress and dropout together
     - the study (benches/qvco_study.py at 69659b3): start-up gain at ss, -40 C against vddc;
       stress at ff, 125 C against vddc; a pfet_01v8 pass device's drop at 1.71 V and 8 mA
     - start-up gain 2 needs vddc >= 1.68 V (2.39 / 1.63 at 1.65 V, bands 0 / 15); stress
       allows <= 1.53 V for 1.95 V (1.43 V for 1.90 V); a 1000 um pass device drops 37-39 mV
       only in deep triode (no loop gain), a saturated one about 0.2 V: no level. Candidate (b),
       the core on VDD with an amplitude code, is built (sqc_idac, sqc_pkdet, the logic's
       AMP_CAL step, SQC_ERR_AMP_RANGE in the bring-up)
     - answered: (b) built
   * - S3
     - the Q predriver's dummy divide-by-2 cannot carry 2 GHz quadrature
     - the issue "A second output rate: 2.0 GHz I, Q, Ib and Qb" (a dedicated divide-by-2
       sized for matching, its rows over 10 samples and the switch transient)
     - not run here
     - open (that issue)
   * - S4
     - superposition of two closed transistor runs does not fit the CI
     - the issue "The step agreement met at every corner, and the whole sign-off run within 45
       minutes": one closed run a corner, and beside it the drift run (the same deck and start,
       pump off, vc held); the model meets the step from the same start, fed the drift run's
       frequency offset and vc port current, on the running oscillator's gain (design note: the
       step agreement: the running oscillator and its drift, with both means' costs); row
       step_agreement at tt, ss and ff; a held-out step of -250 ps (the reference late) at tt by
       hand (SQC_CORNER=tt python3 benches/lock.py --step-ps -250 on 0747970)
     - by hand on ddf6a3b (signoff sim lock): 11.34 / 15.60 / 7.07 % (tt / ss / ff; the old
       settled form 15.81 / 20.60 / 38.61 on the same runs), the drift run adding about 320 CPU-s
       a corner beside the closed run; held-out -250 ps at tt: 15.98 % (the settled form on the
       curve's slope 13.93 %, no cycle slip, sign right); the CI run's figures are in the README
     - answered
   * - S5
     - the coupling target and the trim unit disagree
     - the trim unit sized from the measured coupling: the trim's MOS units now sit on tapped
       nodes behind a series MIM, so a code passes about 0.4 of a unit's C step; the osc bench's
       trim step near the flip (row trim_step_flip) at tt, ss, ff and the crossings
     - 0.44 / 1.09 / 0.48 deg a code (tt / ss / ff), 0.42-0.82 at the crossings (osc at
       53af368 and 48109e4), against 0.5: the coupling stayed at 15-35 deg per 1 % of tank C
       (not the 3 deg of the plan), and with 6 bits a smaller step no longer reaches 3 sigma of
       coil mismatch (1.3 % of C_m). With the tails moved and the n centre tap at 0.33 nH the
       coupling is 6.9 / 10.8 / 5.2 deg per 1 % and the step 0.13 / 0.19 / 0.09 deg (signoff sim
       osc at 1574d15): the step is met, and the reach (a fixed share of C_m, set by the tap) falls
       short of 3 sigma in degrees (design note: the tail window at the amplitude step's codes)
     - trim_step_flip met by hand at tt, ss and ff; the reach open (iq_error)
   * - T1
     - the lock rows read the behavioural settle form; nothing judged the transistor half
     - the locked rows lock_transistor_count (lock.tr_slips, max 0) and lock_transistor_sign
       (lock.tr_sign_ok, min 1) at every corner, copied from the locked limits; the lock bench
       already printed both from its closed transistor run
     - tr_slips 0 and tr_sign_ok 1 at tt, ss and ff over the 40 transistor cycles after the
       400 ps step (CI rehearsal on a clean clone of 6971731: the closed run ends 115, 35 and
       197 ps from its settled offset, 489, 307 and 814 ppm over its last 16 cycles, which the
       settle form's rows carry); the README's table gives the CI run of the head
     - met
   * - T2
     - margins of a few percent on binding rows (tail drive 8.09 GHz at ss, stress 1.924 V)
     - ron bench (tail_drive) and osc bench (device_stress, device_stress_margin at 1.90 V, a
       project row) on the second cut
     - tail drive 10.0 / 8.34 / 12.7 GHz (tt / ss / ff) on the schematic with the first
       drawing's wiring (ron at 53af368); on the drawn core and the drawn tail bank 9.60 / 7.82 /
       12.15 GHz (ron --drive at 6cf304d): the drawn bank's MIM units add 1.1-1.3 fF between
       their own plates each (design note: layout, tail drive on drawn cells); with the p pairs
       widened to 104 um 9.84 / 8.19 / 12.20 GHz (signoff sim ron at 7a50cc1): 8.5 would need
       about 111 um, where band 15 at ss loses quadrature (7.9 deg at 110 um; design note: the p
       switching pairs' width); stress 1.894 / 1.751 / 1.929 V (osc at 53af368 and 7a50cc1),
       1.865 / 1.836 / 1.933 V at the amplitude step's codes on transistors (signoff sim osc at
       1574d15); at those codes the tail drive at ss fell to 7.98 GHz (CI rehearsal of b4adf06),
       8.09 GHz with band 15 on tail code 14 (ron at 477834c; design note: tail drive at ss and
       the top tail code)
     - 8 GHz and 1.95 V met; the plan's 8.5 GHz not restored, 1.90 V restored at tt and ss, not
       at ff (device_stress_margin)
   * - T3
     - the divider's and buffers' jitter were scaled from the PFD's inverter
     - the model bench: each divider stage and each buffer stage held at its switching point by
       its own transient, .noise there, over its own slew (benches/model_div_noise.sp,
       model_buf_noise.sp); a unit test that the divider's share follows its own figure
     - divider edge jitter 945 fs (tt) and 1737 fs (ss), shares 261 and 484 fs of the jitter,
       no longer the PFD's 62.5 / 94.7; buffers 3.4 / 4.4 fs (signoff sim model at 426d4c8,
       design note: the divider's own noise)
     - mended
   * - T4
     - the drawn core adds 78-79 fF on each tank node (estimate 10 fF)
     - the core redrawn (layout/sqc_qvco_core.tcl) for the second cut; make layout's
       wiring_caps.py, with the split by cell (--by-cell)
     - ip 79.1 fF (first cut, 18981a3) to 65.2 fF (6cf304d); of that 26.4 fF is inside the
       bank's MIM cells, 22 fF the pairs' own cells, 16.8 fF the script's wiring: the units under
       the tank bus would save at most 2.9 fF (design note: layout, tank wiring by source)
     - reduced, not halved
   * - T5
     - the iq bench waited two reference cycles a trim step at ss and one at tt and ff
     - the tanks' phase after a code change at tt, ss and ff (sample 6 with three cycles a step,
       iq at e1a8dd2); one wait at every corner; the two chop phases' searches as two runs of the
       sample side by side, the final code in a third (design note: the iq bench's CPU and wall
       time), and the KLU solver
     - one cycle left 10-15 / 9-29 / 12-18 % of a search jump to come at the decision (tt / ss /
       ff), two cycles 2-7 %: two cycles a step at every corner. Samples 1-10 (signoff sim iq
       --samples 10 at a0e8bdc): the final codes moved in 5 samples at tt and 6 at ff, none at
       ss; the nine samples other than 3 within 0.47 / 0.49 / 0.69 deg (0.71 / 1.20 / 0.73
       before); 117-132 CPU-s a sample (81-90 at tt and ff, 140-149 at ss before), 3,695 CPU-s
       over the 30 samples (3,147 before), 67-71 s of wall time a sample by hand
     - mended
   * - U9
     - a late reference step past the 0.6 ns margin (-600 ps at ss) stopped with "transistor run:
       41 reference edges, 42 expected": the run's stop time added max(step, 0)
     - the stop time padded by the step's size (lock.tr_stop_time), unit test
       benches/tests/test_lock_stop.py (late steps to -1.5 ns, early to +0.9 ns)
     - by hand `SQC_CORNER=ss python3 benches/lock.py --step-ps -600` on 38ae894: 40 cycles, no slip,
       sign right, step_err_pct 14.66 %, 1,043 CPU-s
     - mended
   * - W1
     - benches shared results: osc.osc_curve read tuning points that another bench of the run
       had made (benches/point_cache.py)
     - point_cache.py and its tests removed; each bench runs its own points (a memo inside one
       bench's process stays); settle, pfdcp and model rerun at tt beside the baseline
       (`signoff sim signoff/sanquadclock.toml settle pfdcp model --corner tt` at 5cb18c3)
     - pfdcp: its 39 printed figures equal to the last digit to the CI of 2cdb680's, 143.2
       CPU-s against 123.3 (it had read 3 points from the model job); model: jitter 0.8741 ps,
       bandwidth 1.638-1.941 MHz, margin 54.97-55.01 deg, lock time 9.112 us; settle 0.84 us,
       412.9 CPU-s (it had read 14 points from the lock job): the rows as in 54e8027's CI; no
       complete sign-off run of the head in this issue
     - mended
   * - W2
     - no planted fault moved a row of the model: the filter slip failed filter_margin_bound,
       a pfdcp row
     - the filter slip (tests/faults/lpf_c1_one_unit.patch) declares spec:phase_margin again; a
       patched copy of 5cb18c3, `SQC_CORNER=c python3 benches/model.py` at tt, ss, ff
     - phase_margin 24.77-26.26 / 28.67-29.74 / 20.86-22.61 deg against 50 (tt / ss / ff);
       filter_margin_bound stays a project row; in the CI rehearsal on a clean clone of 8d4cdd9 (2026-12-23) the fault's rerun failed phase_margin
       at 25.11-26.65 / 28.16-29.12 / 20.88-22.67 deg and the fault was caught (faults 3 of 3)
     - mended
   * - W3
     - eight held-out draws: five ended with a chop flip at a trim end (the logic would stop in
       TRIM_RANGE), three of them read as met
     - the segmented trim (U1, V1), the bench reading both fine ends in each chop phase at every
       corner (U7) and the row trim_in_range over the 10 samples at tt, ss and ff
     - the CI rehearsal on a clean clone of 8d4cdd9 (2026-12-23): none of the 30 samples in TRIM_RANGE, iq_error 0.002-0.61 deg; no held-out draws
       were run in this issue
     - open: the held-out rate at the next review
   * - W4
     - the tuning, settle and qflip plots were the first cut's; the phase-noise plot's title named
       another commit's figure
     - doc/img/tuning_tt.png redrawn by its command with the trim's coarse segment in
       (`python3 benches/plot_tuning.py` at tt on 4cd5df8), its title naming command, corner,
       core netlist, commit and date (sqc_env.plot_title)
     - tuning redrawn; the phase-noise plot follows the bias filter (issue "A centred loop that
       holds at the crossings"); settle and qflip not redrawn
     - tuning mended; phase noise open
   * - U1, V1
     - the trim reached +-2.9-5.9 deg (+-0.55-0.6 % of C_m) against a 3-sigma tank difference of
       1.74 % of C_m; sample 3's outer flip lay past the reach
     - the segmented trim: the 6-bit tapped bank in the core as the fine segment, a 4-bit MIM
       bank across both tanks as the coarse (sqc_trim_coarse, drawn, DRC and LVS clean,
       extracted in every bench); compared with a linearised 8-bit tapped bank (design note:
       the coarse segment against a linearised tapped bank); rows trim_reach and trim_monotonic
       (osc bench, each tank's large-signal C over 81 codes)
     - trim_reach 2.794 / 2.938 / 2.400 % of C_m, trim_monotonic 1.033 / 1.357 / 1.038, I+Q
       within 0.02 band step (osc at 4cd5df8 and 1110bae, tt / ss / ff); the tapped bank adds
       62 fF a tank and puts range_high at 4.05 / 3.92 GHz (tt / ss); with the coarse segment
       range_high 4.275 / 4.140 / 4.401 GHz (osc by hand); sample 3 at ss (untrimmed 32.1 deg)
       ends at {3, 30}, 0.009 deg (SQC_CORNER=ss python3 benches/iq.py --seed 3 at 6a0cec9);
       in the stopped CI rehearsal of 63af89d tt 2, 3, 6, 7 within 0.02-0.48 deg, ss 1-6 within
       0.02-0.61 deg, tt 1 and 9 no figure (a run stopped at its start), ff not reached; in
       the CI rehearsal on a clean clone of 8d4cdd9 (2026-12-23) iq_error 0.48 / 0.61 / 0.39 deg at worst over the 10 samples (tt / ss / ff),
       sample 3 0.023 / 0.035 / 0.034 deg, with the deck's rshunt (design note: iq samples stop
       at the start of the final code's run)
     - mended (iq_error met and off the pending list)
   * - U7
     - the iq bench read the trim's ends at ss alone: a chop phase with no flip in range read as a
       flip at code 63
     - both fine ends read in each chop phase at every corner, as rtl/sqc_trim.sv reads them; a
       sample ending in TRIM_RANGE prints trim_range 1 and no err_deg (iq_error has no value for
       it); project row trim_in_range (max 0 over the 10 samples at tt, ss and ff)
     - by hand on the first coarse cell and 2cdb680's detector (380279d): tt 2, tt 3, ss 3, ff 2
       ended in TRIM_RANGE (their flips 24-29 codes apart past the fine range at H = 2), tt 10,
       ss 2, ss 10, ff 10 calibrated (0.05-0.76 deg); sample 10, read as met before, had both
       flips at the trim's ends; with H = 0 and the detector's cut, no sample of the stopped CI
       rehearsal of 63af89d in TRIM_RANGE (12 ran)
     - mended: trim_in_range 0 at tt, ss and ff in the CI rehearsal on a clean clone of 8d4cdd9 (2026-12-23)
   * - U8
     - the detector's offset after the multiplier spread the chop flips 23-40 codes apart
     - benches/iqdet.py's mismatch mode (--mm N: each seeded sample's chop flips and offset);
       sqc_iqdet resized (quads 2 x 0.3 um on the inputs, loads 2 x 46 um, a static preamp of
       gain 4.4); design note: the I/Q detector's offset after the multiplier
     - the quads give the offset (3.38 deg sigma of 3.29 with every device on, tt); the built
       cell 2.50 / 4.79 / 2.76 deg sigma (tt / ss / ff, 10 / 3 / 5 samples at dbf6527), 3.25 deg
       at tt before: 1.4 x, against +-1 deg at 3 sigma; over the 30 samples of the CI rehearsal
       of 8d4cdd9 the chop flips lie 0-23 codes apart (23-40 before), half the spread at most
       1.01 / 1.57 / 0.73 deg (tt / ss / ff)
     - open (signoff/pending, plan-iqdet-offset)
   * - V2
     - a coarse step of 0.8 of the fine span ends about half the samples in TRIM_RANGE at ff
     - coarse step 0.322 / 0.353 / 0.268 % of C_m (osc trim rows), 0.547 % at ss's carry 7 -> 8,
       under 0.8 x (fine span - spread); the coarse code chosen once from both chop phases
       (rtl/sqc_trim.sv), the trials at fine code 32 + H with H = 0, v_ref from the design's sign
       (the ends slip at ss: design notes, the two cores slip at the trim's ends at ss, the
       coarse reference from the design); rtl bench cases: a flip on a coarse boundary, far-apart
       flips, past the reach at both ends, a reset in each part of the search, slipping ends
     - `make rtl` at 6a0cec9: trim bench 218 checks, no failure; the plant (93 tank differences,
       +-1 deg offset) ends none in TRIM_RANGE at H = 0 or 2 (design note: the coarse trials'
       dead zone); the planted fault caught (60 misses on 56d2940)
     - mended
   * - V4
     - a coarse search in every chop run would add 8,000-9,000 CPU-s
     - the coarse search runs once a sample, before the two chop phases' fine searches, in the
       search run
     - by hand (eight samples at 380279d) the iq bench's simulated time grew 2.3 x; in the stopped
       CI rehearsal of 63af89d a sample took 644-896 CPU-s (117-132 before), and the coarse
       segment's extraction about doubled each oscillator transient's CPU; side by side on one
       machine tt sample 2 took 2.97 x 2cdb680's CPU (2.27 x the simulated time, 1.32 x a Newton
       iteration); the CI rehearsal on a clean clone of 8d4cdd9 (2026-12-23): iq 22,403 of 46,605 CPU-s, CI wall 6519 s
     - open (signoff/pending, cpu-budget)
   * - Y1
     - the lock detector's phase check exists in simulation alone (rtl/sqc_dly.sv a wire in the
       netlist, the check's data pin false-pathed): with fb 0.3 % off LOCKED asserts after 128
       cycles
     - built and reverted: sqc_pwdet, a transistor cell beside the PFD (c5aaa5e, the logic's side
       in 54e75ff; reverted by aab402d and 872f7cf), chosen over a chain of the kit's cells (buf_1
       171 ps at ss_100C_1v60 against 69-72 ps at ff_n40C_1v95 from the Liberty tables); its
       bench pwdet at tt, ss and ff by hand (signoff sim pwdet), the rtl bench's R6 cases at
       windows of 50 and 150 ps
     - window 93.8 / 107.8 / 78.5 ps (tt / ss / ff), no toggle at 0.7 windows, one every cycle at
       1.3, R6's 0.3 % and 0.05 % slips toggling within 5 and 28 cycles; the rtl bench passed;
       reverted when the lock bench at ff found no operating point with it and the bandgap's new
       start-up in (either alone: the run ends in 41 s)
     - open (signoff/pending, lock-window-delay)
   * - U3
     - the bias and the DAC need up to about 20 us after the supply; the sequencer waits 1 us
     - in part, built and reverted: sqc_bgr's start-up (efb352b, reverted by 4e913d0);
       `SQC_CORNER=<c> python3 benches/bgr.py` at tt, ss, ff and the four crossings, by hand
     - vbg within 1 % of final 0.31-0.48 us after a 100 ns ramp (2.66-4.66 us before), vbg,
       noise and supply range unchanged; the bias cell then 3.35 / 5.48 / 8.55 us (ff / tt / ss)
     - open (signoff/pending, plan-bias-wait)
   * - V3
     - vbn rises on the bias cell's own start before the bandgap exists, so vbn against a share
       of vbg reads good with no reference
     - not built: bias-good from a bandgap-valid signal independent of vbg and a unit-current
       check
     - none yet
     - open (signoff/pending, plan-bias-wait)
   * - Z1
     - lock_time counts from reset; amplitude step's codes and reset code
     - issue 34's runs on the whole top
     - from the supply 20 us more; step ends 1-4 codes low; code 16 over 1.95 V
     - open (signoff/pending)
