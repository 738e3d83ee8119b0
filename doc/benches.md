# sanquadclock: the benches and how they measure

One section a bench: what it holds, how it measures, the figures it prints (BENCH.NAME in
the sign-off configuration). The decks are plain ngspice decks in benches/*.sp; each has a thin
Python driver of the same name that sets their parameters, runs searches and measures.

## osc

Holds sqc_qvco with its tank loads (25 fF a node: the buffer's and the sense flip-flop's inputs)
and the bias cell sqc_bias (vbn as the chip has it), deck benches/osc.sp; driver benches/osc.py.
Every run is a transient, trap, 5 ps step (50 a 4 GHz cycle), started by a kick of each tank's
coil current (Q a quarter period after I), frequency from the rising zero crossings of ip-in over
24 cycles after 6 ns.

- Control window: the pump's 2 %-match window (pfdcp.cp_window) at each current code 0..7 the
  loop may use, intersected (design review L7); window_c<k>_lo_v/hi_v and window_narrowest_code.
- Range and overlap (rows range_low, range_high, band_overlap): each band (tail code from the
  fixed map, trim 32) at six vc points (the window's ends, 0.1 V inside them, and 0.05 V either
  side of its middle); fmin_ghz, fmax_ghz, overlap_mhz (smallest overlap of adjacent bands), and
  per band f_b<k>_lo/hi_ghz, kvco_b<k>_lo/mid/hi_mhz_v, fine_b<k>_mhz, step_b<k>_mhz;
  fine_over_step_min (smallest fine range over the larger neighbouring step).
- Device stress (row device_stress, stress_v): bands 0 and 15 (largest and smallest swing) at the
  window's two ends, 12 ns; over the last 2 ns, every kit device inside sqc_qvco (MOS, MIM,
  res_high_po, found by flattening the cells the bench holds) and every pair of its terminals:
  the largest |v_a - v_b|. stress_b<k>_<lo|hi>_v per run; the worst device and pair on stderr.
- Core source (row core_source_saturated, cs_margin_v): in the same runs, the smallest drain
  voltage of the core current source over the 2 ns, less its saturation voltage at the operating
  point (cs_vdsat_v).
- Detail at band 8, mid-window: f_o, the p tail's frequency (2 f_o), the tank's common mode and
  differential peak swing, the qvco's own supply power p_qvco_mw (row core_power); bare
  resonances of the main and both tail tanks from an AC run at the operating point with the coils
  opened at RF (cm_diff_ff, ctn_diff_ff, ctp_diff_ff, fbare_*_ghz).
- Pushing (row supply_spur): bands 0, 8 and 15 at mid-window, the whole supply (qvco, bias cell,
  code levels) at VDD -+ 20 mV; pushing_b<k>_mhz_v and the largest, pushing_mhz_v. The spur is
  narrow-band FM from a stated 10 mV of ripple at 125 MHz on vdd (the datasheet states the
  assumption): beta = |df/dVDD| 10 mV / 125 MHz, supply_spur_dbc = 20 log10(beta/2).
- Drift after calibration (row drift_after_calibration, at ss): df/dT at band 4, mid-window, from
  runs at the corner's temperature -+ 40 C kept inside the specification's -40..125 C (at ss 85
  and 125 C, at ff -40 and 0 C): drift_mhz_per_c. The band search (vc forced to mid-window) picks
  the band whose mid-window frequency is nearest 4.0 GHz and leaves up to half that band's larger
  neighbouring step plus one count (4 GHz / 256) between the two; 40 C of drift adds
  40 |df/dT|. For every band the search can pick for 4.0 GHz (its mid-window frequency within
  that residue of 4.0 GHz), drift_margin_b<k>_mhz is the smaller fine range on either side of
  the mid-window frequency less that need (drift_need_mhz, the largest); drift_margin_mhz is the
  smallest (>= 0: the vc needed to hold 4.0 GHz stays inside the window).
- Rotation sense from the kicks (sense_b<k>_<lag|lead>_deg at 14-20 ns, bands 0, 8, 15), and the trim at
  codes 0, 32, 63 (band 8, mean of four 8-cycle windows at 12-24 ns): trim_step_deg,
  trim_range_lo/hi_deg.
- cpu_s: the bench's own and its ngspice runs' CPU time.

## quad

Quadrature as the only stable mode (row quadrature_from_inphase, near_quad_err_deg); deck
benches/osc.sp with the kick off, driver benches/quad.py. The start is balanced: the operating
point, then one seeded sequence of current steps (seed 6, 20 uA rms every 25 ps for 3 ns, some
20 mV on a tank against ~0.7 V in steady state) into both main tanks alike, so that I and Q
start in phase, plus an independent sequence of a tenth of that size on each tank. After 60 ns,
Q's phase behind I from three 8-cycle windows starting at 54, 55 and 56 ns (moving_b<k>_deg is
the change over them); err_b<k>_deg is the distance from 90 or 270 deg, at bands 0, 8, 12 and 15,
mid-window, tail code from the map, trim 32 (whose one-unit I/Q difference is in the figure).

Tail window: both tail coils' inductance times s (qvco_lib.scale_tail_coils; same Q), a detuning
of the tail tanks by 1/sqrt(s). Band 0 (highest 2 f_o) sets the low edge and band 15 the high
edge: s = 0.5 (resp. 2.0) first, then three geometric halvings of the interval from 1;
tail_window_lo_s/hi_s are the last s that still holds quadrature within 5 deg (tail_window_*_open:
the search range's end still holds), tail_window_centre_s their geometric mean: the design sits in
the window's middle when it is near 1.

## ron

Tail drive (row tail_drive, f_ghz): [2 pi Ron(Vgs = VDD) C_tail]^-1 of the n and p pairs.
Ron: deck benches/ron.sp, one device of core I in sqc_qvco_core with its nodes forced (gate at
VDD or 0, source on its rail, drain 50 mV from it), Ron = 50 mV / drain current. C_tail: deck
benches/osc.sp (kick off) with the coils opened at RF (1 H, same series resistance), at the
largest tail code of the map; an AC current drives one tail tank's nodes in anti-phase at 8 GHz,
C_tail = 2 Im(Y_d)/w (bank, pair junctions and overlaps, coil shunt C, wiring). Start-up gain:
the same deck with real coils, core I's differential admittance swept 2-7 GHz at the operating
point; at Im Y = 0, gain = g/(Re Y + g) with g the mean gm of the n and p pair devices, at bands
15 and 0 (startup_gain is the smaller).

## p1

Rotation sense (row rotation_sense, ok); deck benches/p1.sp, driver benches/p1_sense.py. The
oscillator with its real loads: both buffers with 50 fF serialiser loads, the divider's first
stage on the I predriver and its dummy on the Q predriver, the sense flip-flop on the tanks, and
sqc_bias. At band 8 and vc at the control window's low end, middle and high end (the osc bench's
window: every pump code, intersected), it is started by a kick in each sense; a stand-in of the
sequencer latches qflip = not sense at 12 ns (held in a capacitor behind a switch, as the
register holds it), and the sense is read again at 24 ns. Step 3.125 ps (80 a cycle). For each of
the six runs: sense_<vc>_<start> (1 from the start with Q lagging, 0 with Q leading),
reread_<vc>_<start> (1: the second read equals the first), order_<vc>_<start> (+1: I, Q, Ib, Qb
at the buffer outputs) and lag_deg_<vc>_<start> (Q's lag behind I from the fundamentals of I-Ib
and Q-Qb over the last 8 ns). ok = 1 only if every run reads right, re-reads the same, runs
I, Q, Ib, Qb and has |lag - 90 deg| <= 5 deg (design review L6); lag_err_max_deg is the worst.

## iq

## pfdcp

## lock

The whole loop after a reference phase step, in the specification's two-run form, with the
model's response to the same step. Deck benches/lock.sp (the whole transistor top, sqc_top),
benches/settle.sp (the settle form), benches/vc_port.sp (the oscillator alone) and
benches/lpf_z.sp (the filter); driver benches/lock.py (`--cycles`, `--step-ps`, `--plot`).

In every run the reference comes from a 125 MHz source of 50 Ohm with 200 ps edges, through
the pad's 0.5 pF (an assumption) and two of the kit's inverters (sky130_fd_sc_hd inv_2, inv_4)
on their own supply, so the reference edge at the PFD is a real one and the loop's power does
not include the source.

In one script, at the bench's corner:
1. the pump's currents over vc at code 4 (pfdcp.cp_currents) and its 2 %-match window;
2. the filter's admittance (10 kHz-100 MHz) fitted to R1, C1 and C2, and the vc its force holds;
3. the band search as the logic runs it, with vc forced there: a binary search on the
   oscillator's frequency against 4.0 GHz, then the nearer of the two last bands;
4. the band's tuning curve (oscillator alone, 0.1 V steps over the window);
5. the oscillator alone (with sqc_bias, as in the top) at that vc, vc stepped by 20 mV after
   70 ns (vc_port.sp): the charge over the step gives the capacitance the oscillator puts on
   vc (c_port_pf: the varactors' channels; design note: lock bench: the oscillator loads vc,
   and the first model left it out), and the frequency across it a K_VCO to compare;
6. open-loop runs of the whole top (pump off, no reference, vc from a start on the floating
   filter, 14 ns): the tuning curve is scaled by the top's load ratio at the vc where the run
   measured, solved for 4.0 GHz and checked (within 400 ppm, at most three runs: the
   oscillator still drifts by more while its bias settles); the run also gives the rotation
   sense, the first feedback edge and how far vc moves from its start while the oscillator's
   swing builds up (the closed run starts that much lower);
7. the divider's delay (divider.nominal_delay);
8. run 2, the settle form: the top's tuning curve as a behavioural oscillator (with c_port on
   vc), the divider as a delay, transistor PFD, pump and filter, from the lock vc, 24 reference
   cycles in lock, then the step, then 200 cycles;
9. run 1, the whole transistor top closed loop: vc and C1 from the lock point, qflip = not
   sense, the reference's first edge on the open-loop run's first feedback edge, the step at the
   second reference edge, then 40 reference cycles (`--cycles`);
10. the model (model/sqc_pll.py, phase_step_response) fed the blocks measured above: I_cp and
    the up and down currents over vc (1), R1, C1 and C2 plus c_port (2, 5), the top's tuning
    curve and its local slope at the lock vc (4, 6), the divider's delay (7) and the PFD's
    reset pulse in lock (8).

Step: 400 ps, the reference early (the plan asks for at least 0.4 ns). Offsets are fb - ref at
the PFD's pins, taken at every reference edge (nearest feedback edge, crossings at VDD/2).

Figures (each names its run: 1 the transistor run, 2 the settle-form run):
- step_ps: the step.
- f_err_ppm (rows lock_typical at tt, lock_frequency), pfd_err_ps (lock_phase): over the last
  16 reference cycles of the run that covers the settling: the transistor run where the settle
  form says the step settles within it, else the settle form (f_err_src, pfd_err_src). At
  400 ps the settling takes longer than the 40 transistor cycles that fit the budget, so they
  come from run 2.
- power_mw (row power, tt): the loop's supply over the transistor run's last 16 cycles
  (power_src = 1).
- step_err_pct (row step_agreement): the largest difference between the model's and the
  transistor run's responses at the 41 reference edges from the step on (the step's edge and
  40 cycles after it), each less its offset before the step, as a share of the step.
- tr_slips (feedback minus reference edges in run 1, 0 when no cycle is lost), tr_sign_ok
  (vc's mean over the 10 cycles after the step moves the way the step asks, tr_vc_move_mv, and
  the offset falls below half the step within the run), tr_f_err_ppm, tr_pfd_err_ps,
  tr_last_ps, tr_vc_exc_mv (vc's largest excursion from its value before the step): run 1's count and correction. tr_drift_mhz: how far the oscillator's
  frequency against the top's curve (at the vc it had, cycle by cycle) moved over run 1: its
  bias still settling after the start (design note: lock bench: the oscillator's bias settles
  for 300 ns), which the comparison with the model includes.
- set_settle_cycles (cycles after the step until the 16-cycle frequency error stays within
  100 ppm), set_vc_exc_mv, set_vc_ripple_mv (peak to peak over the last 16 cycles),
  set_static_ps (the settle form's offset in lock), form_err_pct (run 2 against run 1 as
  step_err_pct): run 2.
- The blocks: band, window, vc_lock_v, vc_start_v, f_open_ghz, load_ratio, kvco_mhz_v,
  k_step_mhz_v (from vc_port's step, for comparison), icp_ua, r1_kohm, c1_pf, c2_pf, c_port_pf,
  div_delay_ps, t_rst_ps, ref_delay_ps (source to PFD), tr_pre_ps (run 1 before the step), sense.
- tr_cpu_s (run 1 alone) and cpu_s (the whole bench).

## settle

Acquisition from the worst residue that the band search leaves. Deck benches/settle.sp (the
settle form: behavioural oscillator and divider, transistor sqc_pfd, sqc_cp at code 4 and
sqc_lpf, the reference through 50 Ohm and the kit's inverters as in the lock bench); driver
benches/settle.py (`--plot PNG`).

In one script, at the bench's corner: the pump's window; the vc that the filter's force holds
(lpf_z.sp); the band search with vc there (as in the lock bench); the band step (the larger
step to the picked band's neighbours at that vc); the band's tuning curve; the divider's delay;
the capacitance the oscillator puts on vc (vc_port.sp, as in the lock bench). The worst
residue is half the band step plus one count of the search (4.0 GHz / 256: 128 reference
cycles of the /16 tap). The behavioural oscillator's curve is shifted so that at the forced vc
it runs that residue above 4.0 GHz (run pos) or below it (run neg). Each run holds vc forced with the pump off for
0.3 us, then releases it for 4.5 us (a run not locked by then is run again for 8 us); the
oscillator's phase starts at half a feedback cycle. Its tuning curve covers 0.1 V to VDD - 0.1 V,
since the acquisition can take vc past the window.

Figures: lock_us (row settle_time): the worse of the two runs' lock times, from release to
the last reference edge whose feedback edge lay more than 100 ps away (the last 32 edges must
all be inside); lock_pos_us, lock_neg_us; f_err_ppm (the worse run's last 16 cycles);
residue_mhz, band_step_mhz, count_mhz, band, f_force_ghz, v_force_v, the window, div_delay_ps,
c_port_pf, vc_end_pos_v and vc_end_neg_v (where each run locked), cpu_s.

## model

## rtl
