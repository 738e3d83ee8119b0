// ==========================================================================
// sqc_logic.sv: calibration logic of sanquadclock, top
// ==========================================================================
`timescale 1ns / 1ps

// Clocks: clk_ref (the 125 MHz reference; also APB's pclk), d16 (the divide-by-16 tap, band
// search counter), fb (the feedback divider's output, lock detector's counter). Every crossing
// is a two-flop synchroniser on a level, a Gray word, or a handshaken word. The analog inputs
// (sense, dec, near_lo, near_hi, pk) are levels, synchronised where they are read.
// The controls go to sqc_top's ports of the same names (force is force_vc here; the pump
// current code icp is ic2..ic0 there; det_en powers the detector; amp_code sets the
// core-current DAC and pk is the peak detector's decision, 1 when the tanks' swing is above
// its target).
module sqc_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        d16,
    input  logic        fb,
    input  logic        up,
    input  logic        dn,
    input  logic        sense,
    input  logic        dec,
    input  logic        near_lo,
    input  logic        near_hi,
    input  logic        pk,
    // APB (pclk = clk_ref, presetn = rst_n)
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 7:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // to the analog top
    output logic [ 3:0] band,
    output logic [ 3:0] tband,
    output logic [ 9:0] trim,      // {coarse c3..c0, fine t5..t0}: sqc_qvco's c3..c0 t5..t0
    output logic        qflip,
    output logic        force_vc,
    output logic        cp_en,
    output logic [ 2:0] icp,
    output logic        chop,
    output logic        det_en,
    output logic [ 4:0] amp_code,
    output logic        ready
);

  logic arst_n;  // reset released on clk_ref
  logic ovr_band_en, ovr_tail_en, ovr_trim_en, ovr_qflip_en, det_off, restart;
  logic [3:0] ovr_band, ovr_tail, bs_band, state;
  logic [9:0] ovr_trim, cal_trim;
  logic [5:0] flip_q, flip_qb;
  logic [3:0] coarse;
  logic ovr_qflip;
  logic sense_req, sr_seq, sr_bs, sense_done, sense_ok, sense_val, qflip_cal;
  logic bs_start, bs_abort, bs_done, bs_err_band, bs_err_sense, bs_cnt_done;
  logic [9:0] count;
  logic arm, locked, lol, near, lol_ev, warn_ev;
  logic [1:0] near_s;
  logic [7:0] drift;
  logic trim_start, trim_abort, trim_done, trim_err;
  logic [2:0] fail;
  logic amp_ovr_en, amp_start, amp_abort, band_mid, amp_done, amp_err, amp_low;
  logic [4:0] amp_ovr_code, amp_wait, cal_amp;
  logic unused;

  sqc_rst_sync u_rst (
      .clk(clk_ref),
      .rst_n(rst_n),
      .rst_n_o(arst_n)
  );

  sqc_regs u_regs (
      .clk(clk_ref),
      .rst_n(arst_n),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .pslverr(pslverr),
      .ovr_band_en(ovr_band_en),
      .ovr_tail_en(ovr_tail_en),
      .ovr_trim_en(ovr_trim_en),
      .ovr_qflip_en(ovr_qflip_en),
      .det_off(det_off),
      .amp_ovr_en(amp_ovr_en),
      .restart(restart),
      .ovr_band(ovr_band),
      .ovr_tail(ovr_tail),
      .ovr_trim(ovr_trim),
      .ovr_qflip(ovr_qflip),
      .icp(icp),
      .amp_ovr_code(amp_ovr_code),
      .amp_wait(amp_wait),
      .ready(ready),
      .lol_ev(lol_ev),
      .warn_ev(warn_ev),
      .locked(locked),
      .state(state),
      .fail(fail),
      .amp_low(amp_low),
      .amp_code(amp_code),
      .sense(sense_val),
      .qflip(qflip),
      .band(band),
      .tband(tband),
      .trim(trim),
      .count(count),
      .coarse(coarse),
      .flip_q(flip_q),
      .flip_qb(flip_qb)
  );

  sqc_seq u_seq (
      .clk(clk_ref),
      .rst_n(arst_n),
      .restart(restart),
      .amp_start(amp_start),
      .amp_abort(amp_abort),
      .band_mid(band_mid),
      .amp_done(amp_done),
      .amp_err(amp_err),
      .sense_req(sr_seq),
      .sense_done(sense_done),
      .sense_ok(sense_ok),
      .bs_start(bs_start),
      .bs_abort(bs_abort),
      .bs_done(bs_done),
      .bs_err_band(bs_err_band),
      .bs_err_sense(bs_err_sense),
      .force_vc(force_vc),
      .cp_en(cp_en),
      .arm(arm),
      .locked(locked),
      .lol(lol),
      .near(near),
      .trim_start(trim_start),
      .trim_abort(trim_abort),
      .trim_done(trim_done),
      .trim_err(trim_err),
      .ready(ready),
      .state_o(state),
      .fail(fail),
      .lol_ev(lol_ev),
      .warn_ev(warn_ev)
  );

  sqc_amp_cal u_amp (
      .clk(clk_ref),
      .rst_n(arst_n),
      .start(amp_start),
      .abort(amp_abort),
      .skip(amp_ovr_en),
      .wait_cyc(amp_wait),
      .pk(pk),
      .code(cal_amp),
      .done(amp_done),
      .err_range(amp_err),
      .low(amp_low)
  );

  assign sense_req = sr_seq | sr_bs;
  sqc_sense_chk u_sense (
      .clk(clk_ref),
      .rst_n(arst_n),
      .sense(sense),
      .req(sense_req),
      .done(sense_done),
      .ok(sense_ok),
      .value(sense_val),
      .qflip(qflip_cal)
  );

  sqc_band_search u_bs (
      .clk(clk_ref),
      .rst_n(arst_n),
      .tap(d16),
      .start(bs_start),
      .abort(bs_abort),
      .mid(band_mid),
      .ovr_en(ovr_band_en),
      .ovr_band(ovr_band),
      .band(bs_band),
      .sense_req(sr_bs),
      .sense_done(sense_done),
      .sense_ok(sense_ok),
      .done(bs_done),
      .err_band(bs_err_band),
      .err_sense(bs_err_sense),
      .last_count(count),
      .cnt_done(bs_cnt_done)
  );

  sqc_lock_det u_lock (
      .clk(clk_ref),
      .rst_n(arst_n),
      .fb(fb),
      .up(up),
      .dn(dn),
      .arm(arm),
      .locked(locked),
      .lol(lol),
      .drift(drift)
  );

  sqc_sync #(
      .W(2)
  ) u_near (
      .clk(clk_ref),
      .rst_n(arst_n),
      .d({near_hi, near_lo}),
      .q(near_s)
  );
  assign near = |near_s;

  sqc_trim u_trim (
      .clk(clk_ref),
      .rst_n(arst_n),
      .start(trim_start),
      .abort(trim_abort),
      .skip(det_off || ovr_trim_en),
      .dec(dec),
      .trim(cal_trim),
      .chop(chop),
      .done(trim_done),
      .err_range(trim_err),
      .coarse(coarse),
      .flip_q(flip_q),
      .flip_qb(flip_qb)
  );

  // overrides take effect at once, whatever the sequencer is doing
  assign band     = ovr_band_en ? ovr_band : bs_band;
  // the tail code leaves through a flop: with the map no longer the identity (band 15 on tail
  // code 14), the band's mux, the map and the bypass mux left the output path 0.33 ns over its
  // half-period budget at the flow's slow corner (flow at 477834c); a reference cycle of latency
  // is nothing against the tail tank's own settling
  always_ff @(posedge clk_ref or negedge arst_n)
    if (!arst_n) tband <= sqc_tail_map_pkg::tail_of(4'd0);
    else tband <= ovr_tail_en ? ovr_tail : sqc_tail_map_pkg::tail_of(band);
  assign trim     = ovr_trim_en ? ovr_trim : cal_trim;
  assign qflip    = ovr_qflip_en ? ovr_qflip : qflip_cal;
  assign amp_code = amp_ovr_en ? amp_ovr_code : cal_amp;
  assign det_en   = !det_off;
  assign unused = ^{drift, bs_cnt_done};
endmodule
