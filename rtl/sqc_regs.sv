// ==========================================================================
// sqc_regs.sv: APB register block, overrides and status
// ==========================================================================
`timescale 1ns / 1ps

// APB3 slave on the reference clock (pclk = ref), no wait states. Map (byte addresses):
//   0x00 CTRL   rw  [0] band override  [1] tail-map bypass  [2] trim override  [3] qflip override
//                   [4] detector off  [5] amplitude code override  [8] restart (write 1; reads 0)
//   0x04 OVR    rw  [3:0] band  [7:4] tail code  [17:8] trim, the full code {coarse [17:14],
//                   fine [13:8]} (reset {8, 32}: 0x220)  [20] qflip  [26:24] pump current code
//                   (reset 4: the middle of the pump's 3-bit code)
//   0x08 STATUS ro  [0] ready  [1] loss of lock, sticky (write 1 clears)  [2] vc near an end
//                   while locked, sticky (write 1 clears)  [3] locked  [7:4] sequencer state
//                   [10:8] failure: 0 none, 1 BAND, 2 LOCK_TIMEOUT, 3 TRIM_RANGE, 4 SENSE,
//                   5 AMP_RANGE  [11] sense (last first read)  [12] qflip (as driven)
//                   [13] amplitude low: code 31 read below the target, a warning (the amplitude
//                   step's, cleared by a restart)
//   0x0C CODES  ro  [3:0] band  [7:4] tail code  [25:16] last band-search count  [30:26] amplitude
//                   code (as driven)
//   0x10 TRIMF  ro  [5:0] fine flip code, chop phase Q  [13:8] fine flip code, chop phase Qb
//                   [19:16] the coarse code the search chose  [29:20] trim, the full code as
//                   driven {coarse [29:26], fine [25:20]}
//   0x14 AMP    rw  [4:0] amplitude override code (reset 16)  [12:8] the amplitude step's
//                   settling wait a code, reference cycles (reset 8: 64 ns; on transistors at 8
//                   the step can end below the largest code that keeps pk at 0, the swing and
//                   the detector's hold still falling from the trial before: failing)
// Any other address answers with PSLVERR and reads 0.
// (The trim's second cut widened the trim to 10 bits: OVR's qflip moved from [16] to [20] and
// its pump code from [22:20] to [26:24]; the trim in force moved from CODES [13:8], which now
// reads 0, to TRIMF [29:20], beside the search's coarse and flip codes: CODES has no room for
// ten bits.)
module sqc_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 7:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // controls
    output logic        ovr_band_en,
    output logic        ovr_tail_en,
    output logic        ovr_trim_en,
    output logic        ovr_qflip_en,
    output logic        det_off,
    output logic        amp_ovr_en,
    output logic        restart,
    output logic [ 3:0] ovr_band,
    output logic [ 3:0] ovr_tail,
    output logic [ 9:0] ovr_trim,
    output logic        ovr_qflip,
    output logic [ 2:0] icp,
    output logic [ 4:0] amp_ovr_code,
    output logic [ 4:0] amp_wait,
    // status
    input  logic        ready,
    input  logic        lol_ev,
    input  logic        warn_ev,
    input  logic        locked,
    input  logic [ 3:0] state,
    input  logic [ 2:0] fail,
    input  logic        amp_low,
    input  logic [ 4:0] amp_code,
    input  logic        sense,
    input  logic        qflip,
    input  logic [ 3:0] band,
    input  logic [ 3:0] tband,
    input  logic [ 9:0] trim,
    input  logic [ 9:0] count,
    input  logic [ 3:0] coarse,
    input  logic [ 5:0] flip_q,
    input  logic [ 5:0] flip_qb
);
  localparam logic [7:0] A_CTRL = 8'h00, A_OVR = 8'h04, A_STATUS = 8'h08, A_CODES = 8'h0C,
      A_TRIMF = 8'h10, A_AMP = 8'h14;

  logic lol_st, warn_st;
  logic wr, rd, known;
  logic unused;  // write bits with no register behind them

  assign unused = ^{pwdata[31:27], pwdata[23:21], pwdata[19:18]};

  assign wr      = psel && penable && pwrite;
  assign rd      = psel && !pwrite;
  assign pready  = 1'b1;
  assign known   = (paddr == A_CTRL) || (paddr == A_OVR) || (paddr == A_STATUS)
                 || (paddr == A_CODES) || (paddr == A_TRIMF) || (paddr == A_AMP);
  assign pslverr = psel && penable && !known;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ovr_band_en  <= 1'b0;
      ovr_tail_en  <= 1'b0;
      ovr_trim_en  <= 1'b0;
      ovr_qflip_en <= 1'b0;
      det_off      <= 1'b0;
      amp_ovr_en   <= 1'b0;
      restart      <= 1'b0;
      ovr_band     <= 4'd0;
      ovr_tail     <= 4'd0;
      ovr_trim     <= 10'd544;  // {8, 32}
      ovr_qflip    <= 1'b0;
      icp          <= 3'd4;
      amp_ovr_code <= 5'd16;
      amp_wait     <= 5'd8;
      lol_st       <= 1'b0;
      warn_st      <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (wr && paddr == A_CTRL) begin
        ovr_band_en  <= pwdata[0];
        ovr_tail_en  <= pwdata[1];
        ovr_trim_en  <= pwdata[2];
        ovr_qflip_en <= pwdata[3];
        det_off      <= pwdata[4];
        amp_ovr_en   <= pwdata[5];
        restart      <= pwdata[8];
      end
      if (wr && paddr == A_OVR) begin
        ovr_band  <= pwdata[3:0];
        ovr_tail  <= pwdata[7:4];
        ovr_trim  <= pwdata[17:8];
        ovr_qflip <= pwdata[20];
        icp       <= pwdata[26:24];
      end
      if (wr && paddr == A_AMP) begin
        amp_ovr_code <= pwdata[4:0];
        amp_wait     <= pwdata[12:8];
      end
      // sticky flags: an event sets, a written 1 clears (an event in the same cycle wins)
      if (lol_ev) lol_st <= 1'b1;
      else if (wr && paddr == A_STATUS && pwdata[1]) lol_st <= 1'b0;
      if (warn_ev) warn_st <= 1'b1;
      else if (wr && paddr == A_STATUS && pwdata[2]) warn_st <= 1'b0;
    end
  end

  always_comb begin
    prdata = 32'd0;
    if (rd)
      case (paddr)
        A_CTRL:
        prdata = {
          23'd0, 1'b0, 2'd0, amp_ovr_en, det_off, ovr_qflip_en, ovr_trim_en, ovr_tail_en, ovr_band_en
        };
        A_OVR: prdata = {5'd0, icp, 3'd0, ovr_qflip, 2'd0, ovr_trim, ovr_tail, ovr_band};
        A_STATUS:
        prdata = {18'd0, amp_low, qflip, sense, fail, state, locked, warn_st, lol_st, ready};
        A_CODES: prdata = {1'd0, amp_code, count, 8'd0, tband, band};
        A_TRIMF: prdata = {2'd0, trim, coarse, 2'd0, flip_qb, 2'd0, flip_q};
        A_AMP: prdata = {19'd0, amp_wait, 3'd0, amp_ovr_code};
        default: prdata = 32'd0;
      endcase
  end
endmodule
