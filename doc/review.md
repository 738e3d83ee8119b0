# sanquadclock: review table

Every finding of the plan's design review (R1-R8, P1, P2) and of its second review (cases 1
and 2), with the test or run that answers it, what that run gave, or the issue that will build
it. Figures name the script and corner that made them; "signoff run" is the sign-off run of
signoff/sanquadclock.toml named in the README's table of results.

| # | finding | test or run | result | status |
|---|---|---|---|---|
| R1 | loop gain spreads past 1.5-4.5 MHz | benches/pfdcp.py at tt, ss, ff (I_cp x R1 from the pump's reference over a replica of R1); benches/osc.py at each corner (local K_VCO at the window's ends and middle, per band) | I_cp R1 = 3.017 / 2.898 / 3.156 V (tt / ss / ff: within +-5 %); local K at the band holding 4.0 GHz 120/174/120 (tt, band 8), 141/190/148 (ss, band 5), 106/160/103 MHz/V (ff, band 11) at window low / mid / high | pump and varactor built; the model bench with local K (rows loop_bandwidth_*, phase_margin, step_agreement) is the next issue's, pending |
| R2 | control window narrower than the band plan; search leaves a band step | benches/pfdcp.py window sweep at each corner and code; benches/osc.py overlap and fine range over that window at each corner; settle bench (signoff run) | window at code 4: 0.251-1.479 (tt), 0.301-1.364 (ss), 0.233-1.581 V (ff); narrowest, ss code 0: 0.374-1.294 V. Overlap over the window 103.2 / 80.7 / 119.1 MHz; fine range / larger step >= 3.07 / 2.45 / 3.68. Drift: a development run at band 8, tt, gave -0.68 MHz/C (+-27 MHz over +-40 C); at ss that would need 192 MHz of fine range against 181 | window and overlap met; the drift run is not a bench row yet and may miss at ss: pending (review-R2-drift); last compare of the band search is the logic's |
| R3 | chopped 1-bit decisions leave a dead zone as wide as the offset | benches/iqdet.py: detector alone, ideal 4 GHz sources, both orders, both chop phases, flip per chop phase by bisection on the 0.25 deg grid of the +-10 deg sweep, at tt, ss, ff; three mismatch samples at tt (seeds 1-3); benches/iqdet.py --sweep: the whole stepped sweep (81 points) at tt | midpoint of the two chop phases' flips within 0.125 deg (the grid's resolution) of the null at every corner; mismatch samples: chop flips 89.375/90.875, 90.875/88.875, 91.625/88.375 deg, midpoints +0.125, -0.125, 0.000 deg (within one trim step); stepped sweep at tt (benches/iqdet.py --sweep, 81 points a phase): exactly one decision change in each order and chop phase, at 90.125 (Q lagging) and 89.875 deg (Q leading), the same flips as the bisection | met by the midpoint rule; the trim search that uses it is the logic's |
| R4 | the multiplier's port skew shifts the null | benches/iqdet.py at 88-92 deg, both orders, at tt, ss, ff | single-phase flips at 90.125 (Q lagging) and 89.875 deg (Q leading) at every corner: within +-0.125 deg of 90 (port-symmetric multiplier, matched swap switches) | met |
| R5 | a 250 MHz tap can't be counted in the 125 MHz domain | RTL bench with the tap at 250 MHz (1 +- 5 %) and random phase | - | the logic is the next issue's: pending (review-R5) |
| R6 | lock detection blind or flaky at its thresholds | RTL bench (fb off by 0.3, 1, 2 %, jittered edges); transistor PFD with static offsets 0, 50, 150 ps at ss and ff | PFD reset pulse 139 / 181 / 111 ps (benches/pfdcp.py, tt / ss / ff) | the logic is the next issue's: pending (review-R6) |
| R7 | the pairs' capacitance leaves no room for the tuning range | benches/ron.py at each corner; benches/ledger.py (doc/ledger.md, generated) | ron.f_ghz 11.8 (tt), 8.55 (ss), 13.2 (ff) against >= 8 (plan: >= 8.5 at ss); top band's tank margin against 4.1 GHz: 28.7 fF (tt), 26.7 fF = 9.2 % (ss), 32.3 fF (ff); pairs take 127 fF of a 222-391 fF tank at tt | met; the tail tanks' capacitance tracks the main tank's at tt only (14-17 fF low at ss, 25-29 fF high at ff): see quadrature_from_inphase |
| R8 | the sign-off run overruns its time budget | CPU time of each bench run (below) and the whole CI's time in each closing note | see the table below | recorded |
| P1 | the rotation sense is not fixed at start-up | benches/p1_sense.py (sign-off bench p1, row rotation_sense) at tt, ss, ff | sense reads 1 (Q lagging) and 0 (Q leading), the re-read after qflip equals the first read, and the outputs run I, Q, Ib, Qb from both starts at tt and ss (benches/p1_sense.py, by hand, and the signoff run); at ff the start with Q leading reads 0, but switching qflip pushes the marginal quadrature toward in-phase (phase -91 to -143 deg) and the re-read changes | met at tt and ss; fails at ff: pending (rotation_sense), the same cause as the in-phase mode at ff |
| P2 | the divider loads one core only | benches/p2_dummy.py at tt | untrimmed I/Q error at the buffer outputs -1.18 deg with the dummy, -2.87 deg without (shift 1.69 deg) | dummy built; the remaining -1.18 deg is the trim's |
| case 1 | the rotation sense has no defined tap point, so re-reading can reverse the order | sqc_qsense taps the tanks, before the Q polarity selector (spice/sqc_top.spice); qflip = not sense; benches/p1_sense.py reads the sense, sets qflip, reads again, in both start senses | as P1: the second read equals the first and the outputs run I, Q, Ib, Qb | held for the plan; fixed in the transistors; the check through the sequencer's repeated reads waits for the logic: pending (review-case1-logic) |
| case 2 | loop bandwidth judged at one lock point while K_VCO varies over the window | the model bench, at each corner, at the lowest and highest local K_VCO over the whole lock window, printing the bandwidth and phase margin nearest to or furthest beyond their limits | the osc bench gives the local K at the window's ends and middle for every band: at ff the lock band's ends are 35 % below its middle (106 and 103 against 160 MHz/V), beyond the plan's +-25 % | held for the plan; the model is the next issue's, with this rule in its pending rows |

## Open design faults found while building

- **In-phase mode at ff** (doc/notes/osc-inphase-ff.md): from a start near in-phase the
  oscillator stays with I and Q in phase at ff (benches/osc.py, ff: near_quad_err_deg 89.6);
  the kick starts reach quadrature in both senses at every corner. Row quadrature_from_inphase
  (project row, osc bench) shows it; pending.
- **Buffer duty across mismatch** (doc/notes/buf-duty-mismatch.md): 0.39-0.43 % rms over eight
  samples (benches/buf.py, tt, ss, ff): about 1.2 % at 3 sigma against the block's 1 % target;
  the specification's duty row (50 +- 2.5 %, oscillator and buffer) is judged by the iq bench,
  not built yet.
- **Trim step** (doc/notes/osc-trim-step.md): 0.354 / 0.477 / 0.300 deg a code (tt / ss / ff)
  against about 0.3; range +-9.2 deg at ff just covers the plan's +-9 deg.

## CPU time of the benches (design review R8)

| bench | what one run holds | time of one run | run |
|---|---|---|---|
| osc | 16 bands x 6 vc points, detail, bare resonances, 7 starts, trim points | 539-582 s wall with two ngspice processes in the CI run of b460b66 | benches/osc.py at tt, ss, ff |
| ron | operating points of the pairs | 2.5 s | benches/ron.py, tt |
| lock | band scan, tuning curve, 2-3 open-loop top runs of 30 ns, closed loop of 65 reference cycles (about 110,000 time points of the whole top) | 1739-1931 s of CPU a corner in the CI run of b460b66 (benches sharing the 8 cores); its closed-loop ngspice run took 23.0-23.5 minutes at each corner, inside the 25-minute budget with little margin (about 11 ms a time point alone, more when shared) | benches/lock.py |
| settle | band scan, tuning curve, divider run, 7 us of behavioural loop | 371-403 s of CPU (tt, ss, ff; CI run of b460b66) | benches/settle.py |
| p1 | two 30 ns runs of the loaded oscillator | 55 s wall, 108 s CPU (two processes), tt | benches/p1_sense.py |
| iqdet | 2 orders x 2 chop phases by bisection (plus 3 mismatch samples at tt) | 303-347 s (ss, ff); 757 s at tt with the mismatch samples | benches/iqdet.py |
| buf | 4 cases + 8 mismatch samples | 41-45 s | benches/buf.py |
| divider | 13 transients and one AC | 53-83 s | benches/divider.py |
| pfdcp | DC sweeps, R1, transient | 114-133 s | benches/pfdcp.py |

The whole CI run of b460b66 on a clean clone took 2141 s of wall time on 8 cores; each closing note gives its CI's time.
