# sanquadclock: the benches and how they measure

One section a bench: what it holds, how it measures, the figures it prints (BENCH.NAME in
the sign-off configuration). The decks are plain ngspice decks in benches/*.sp; each has a thin
Python driver of the same name that sets their parameters, runs searches and measures.

## osc

## ron

## p1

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
0.3 us, then releases it for 3.5 us (a run not locked by then is run again for 8 us); the
oscillator's phase starts at half a feedback cycle. Its tuning curve covers 0.1 V to VDD - 0.1 V,
since the acquisition can take vc past the window.

Figures: lock_us (row settle_time): the worse of the two runs' lock times, from release to
the last reference edge whose feedback edge lay more than 100 ps away (the last 32 edges must
all be inside); lock_pos_us, lock_neg_us; f_err_ppm (the worse run's last 16 cycles);
residue_mhz, band_step_mhz, count_mhz, band, f_force_ghz, v_force_v, the window, div_delay_ps,
c_port_pf, vc_end_pos_v and vc_end_neg_v (where each run locked), cpu_s.

## model

## rtl
