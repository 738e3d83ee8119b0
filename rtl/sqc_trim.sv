// ==========================================================================
// sqc_trim.sv: I/Q trim search over the segmented trim, coarse once, then the flip code in
// each chop phase
// ==========================================================================
`timescale 1ns / 1ps

// The trim is segmented (architecture: Trim, second cut): a 4-bit coarse code c (c units on
// core I's main tank, 15 - c on Q's) and the 6-bit fine code f (the tapped bank in the drawn
// core), both adding C to I's tank as they rise; the full code is {c, f}, its reset and
// untrimmed value {8, 32}.
// The detector (sqc_iqdet) gives one decision a reference edge; chop swaps Q and Qb at its
// input, which turns the sign of the phase term e but not of the offset o after the
// multiplier: chop 0 decides D0 = [e + o > 0], chop 1 D1 = [-e + o > 0], e the phase term as
// chop 0 sees it. A reading of both chop phases at one code, v = D0 - D1, is e's sign (+1 or
// -1), or 0 in the dead zone |e| < |o|.
// The sign of e below the null is the design's (V_BELOW): both segments add C to core I's
// tank as their code rises, and after qflip = not sense the outputs run I, Q, Ib, Qb in either
// start sense, so e falls as the code rises: a code below the null reads D0 = 1, D1 = 0
// (v = +1; the iq bench's DIR = 1), one above it v = -1. It is not read at the trim's bottom
// end: at ss the two cores are out of lock there (and at the top end) in every band, the
// detector's average then carries no phase term and both chop phases read the offset's sign,
// v = 0 (design notes: trim, the two cores slip at the trim's ends at ss; logic, the coarse
// reference from the design).
// A decision is the majority of NDEC comparator outputs, read after SETTLE cycles at a code
// or chop change.
// 1. Coarse, once, from both chop phases: a 4-trial binary search at fine code 32 + H: for
//    bit = 3..0, trial c = t + 2^bit - 1 (never over 14); v equal to V_BELOW puts the null
//    above that trial, t = t + 2^bit. The coarse code k = t counts the trials that read
//    V_BELOW, those more than the offset o below the null (one in the dead zone reads 0); so
//    at k the null lies in (32 + H - S + o, 32 + H + o] in fine codes, S the coarse step in
//    fine codes, and the two flips, o either side of it, in (32 + H - S, 32 + H + 2 o]. H = 0
//    keeps them in 0..63 for a flip spread 2 o up to 31 codes and a coarse step S up to 32
//    fine codes (the largest measured, the carry 7 -> 8 at ss, is 31: design note, the coarse
//    segment's unit); H = 2 held 29 codes of spread, and the iq bench's samples with the
//    detector's offset spread their flips 24-29 codes apart; H = 10, half a coarse step, loses
//    the top flip past 63 from o = 10.5 codes (0.95 deg at ff). A null past the bottom end:
//    no trial reads V_BELOW, k = 0; past the top end: every trial does, k = 15; the fine part
//    then finds no flip in a chop phase (TRIM_RANGE).
// 2. Fine, at coarse code k, in chop phase 0 and then 1: the decisions at f = 0 and f = 63
//    (equal: the flip lies past an end, TRIM_RANGE), then a binary search for the highest f
//    whose decision equals f = 0's. The flip lies between that code and the next; the fine
//    part assumes no sign of e.
// 3. The two phases' flips sit at -o and +o about the null, so the final code
//    {k, (f_q + f_qb + 1) >> 1} cancels the offset to within half a fine code (design review
//    R3).
// Readings: 2 x 4 coarse, 8 a chop phase fine: 24 of SETTLE + NDEC + 1 cycles each (408
// reference cycles, 3.3 us, at the defaults; 442 with the bottom end's reading that went before).
module sqc_trim #(
    parameter int SETTLE = 8,  // reference cycles after a code or chop change (64 ns; 2-7 % of a jump of the tanks' phase is still to come 15.5 ns after it: design note, the iq bench's CPU and wall time)
    parameter int NDEC   = 8,  // decisions a reading
    parameter int H      = 0,  // the coarse trials' fine code is 32 + H (0..31): 0, not half a coarse step (10), since a trial in the dead zone counts as past the null and lifts the fine window by the offset (design note: logic, the coarse trials' dead zone)
    // the design's reading of both chop phases below both flips, {D0 & !D1, !D0 & D1}: 2'b10,
    // D0 = 1 and D1 = 0 (the trim adds C to I's tank as it rises; the iq bench's DIR = 1)
    parameter logic [1:0] V_BELOW = 2'b10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,     // pulse
    input  logic       abort,     // back to idle, code held
    input  logic       skip,      // detector off or trim overridden: done at once
    input  logic       dec,       // comparator decision (clocked by ref, synchronised here)
    output logic [9:0] trim,      // {coarse c[3:0], fine f[5:0]}
    output logic       chop,
    output logic       done,      // pulse
    output logic       err_range, // held with done
    output logic [3:0] coarse,    // the coarse code k the search chose
    output logic [5:0] flip_q,    // fine flip code in chop phase Q (0)
    output logic [5:0] flip_qb    // fine flip code in chop phase Qb (1)
);
  localparam int NW = $clog2(SETTLE + NDEC + 1);
  localparam logic [5:0] F_TRIAL = 6'(32 + H);
  localparam logic [9:0] CODE_RESET = {4'd8, 6'd32};
  typedef enum logic [1:0] {
    S_IDLE,
    S_READ,
    S_NEXT
  } state_t;
  typedef enum logic [1:0] {
    P_CRS,  // coarse: trial {t + 2^cb - 1, 32 + H}, both chop phases
    P_LO,   // fine: f = 0
    P_HI,   // fine: f = 63
    P_BIN   // fine: binary search
  } phase_t;

  // the coarse trials' fine code must be a fine code
  if (H < 0 || H > 31) begin : g_h_range
    $error("sqc_trim: H must lie in 0..31");
  end
  // a reading below the null is +1 or -1, never the dead zone's 0
  if (V_BELOW != 2'b10 && V_BELOW != 2'b01) begin : g_v_below
    $error("sqc_trim: V_BELOW must be 2'b10 or 2'b01");
  end

  state_t state;
  phase_t phase;
  logic ds;
  logic [NW-1:0] n;
  logic [NW-1:0] ones;
  logic d, d_lo, d0;
  logic [1:0] v;         // a reading of both chop phases: {D0 & !D1, !D0 & D1}, 0 the dead zone
  logic [5:0] t;         // fine: the highest code known to read as f = 0
  logic [2:0] bit_i;     // fine: the bit on trial
  logic [3:0] tc;        // coarse: trials below the null so far
  logic [1:0] cb;        // coarse: the bit on trial
  logic [3:0] tc_next;
  logic [5:0] f_found;

  sqc_sync u_dec (
      .clk(clk),
      .rst_n(rst_n),
      .d(dec),
      .q(ds)
  );

  // the majority of this reading, with the last decision counted in
  assign d = (ones + NW'(ds)) > NW'(NDEC / 2);
  // this code's reading of both phases: d0 from chop 0, d the chop 1 decision just ended
  assign v = {d0 & !d, !d0 & d};
  assign tc_next = (v == V_BELOW) ? tc + (4'd1 << cb) : tc;
  // the fine search's result once its last bit is read
  assign f_found = (d == d_lo) ? trim[5:0] : t;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      phase     <= P_CRS;
      trim      <= CODE_RESET;
      chop      <= 1'b0;
      done      <= 1'b0;
      err_range <= 1'b0;
      coarse    <= 4'd8;
      flip_q    <= 6'd0;
      flip_qb   <= 6'd0;
      n         <= '0;
      ones      <= '0;
      d_lo      <= 1'b0;
      d0        <= 1'b0;
      t         <= 6'd0;
      bit_i     <= 3'd5;
      tc        <= 4'd0;
      cb        <= 2'd3;
    end else begin
      done <= 1'b0;
      if (abort) state <= S_IDLE;
      else
        case (state)
          S_IDLE:
          if (start && skip) done <= 1'b1;
          else if (start) begin
            err_range <= 1'b0;
            chop      <= 1'b0;
            phase     <= P_CRS;
            tc        <= 4'd0;
            cb        <= 2'd3;
            trim      <= {4'd7, F_TRIAL};
            n         <= '0;
            ones      <= '0;
            state     <= S_READ;
          end
          S_READ:
          if (n < NW'(SETTLE)) n <= n + 1'b1;
          else if (n < NW'(SETTLE + NDEC - 1)) begin
            n    <= n + 1'b1;
            ones <= ones + NW'(ds);
          end else state <= S_NEXT;
          S_NEXT: begin
            n     <= '0;
            ones  <= '0;
            state <= S_READ;
            case (phase)
              P_CRS:
              if (!chop) begin
                d0   <= d;
                chop <= 1'b1;
              end else begin
                chop <= 1'b0;
                tc   <= tc_next;
                if (cb != 2'd0) begin
                  cb   <= cb - 1'b1;
                  trim <= {tc_next + (4'd1 << (cb - 1'b1)) - 4'd1, F_TRIAL};
                end else begin
                  // the coarse code chosen; the fine search runs at it
                  coarse <= tc_next;
                  phase  <= P_LO;
                  trim   <= {tc_next, 6'd0};
                end
              end
              P_LO: begin
                d_lo  <= d;
                phase <= P_HI;
                trim  <= {coarse, 6'd63};
              end
              P_HI:
              if (d == d_lo) begin
                // no flip from one end of the fine code to the other
                err_range <= 1'b1;
                done      <= 1'b1;
                trim      <= CODE_RESET;
                chop      <= 1'b0;
                state     <= S_IDLE;
              end else begin
                phase <= P_BIN;
                t     <= 6'd0;
                bit_i <= 3'd5;
                trim  <= {coarse, 6'd32};
              end
              default: begin  // P_BIN: the fine code holds the trial t | (1 << bit_i)
                if (bit_i != 3'd0) begin
                  bit_i <= bit_i - 1'b1;
                  trim  <= {coarse, ((d == d_lo) ? trim[5:0] : t) | (6'd1 << (bit_i - 1'b1))};
                  if (d == d_lo) t <= trim[5:0];
                end else if (!chop) begin
                  // chop phase Q's flip code found; then chop phase Qb from f = 0
                  flip_q <= f_found;
                  chop   <= 1'b1;
                  phase  <= P_LO;
                  trim   <= {coarse, 6'd0};
                end else begin
                  flip_qb <= f_found;
                  trim    <= {coarse, 6'((7'(flip_q) + 7'(f_found) + 7'd1) >> 1)};
                  chop    <= 1'b0;
                  done    <= 1'b1;
                  state   <= S_IDLE;
                end
              end
            endcase
          end
          default: state <= S_IDLE;
        endcase
    end
  end
endmodule
