// ==========================================================================
// sqc_band_search.sv: binary band search, then nearest-band compare
// ==========================================================================
`timescale 1ns / 1ps

// With vc forced to mid-window and the pump off, each step sets a band, waits SETTLE cycles,
// then counts the divide-by-16 tap over WIN reference cycles (TARGET counts at 4.0 GHz) while
// the rotation sense is read twice (the sense is read again after every band change; both
// must hold before the step counts). The bank adds capacitance with the code, so the count
// falls as the code rises.
//   Binary search: try each bit from the top; keep it while count >= TARGET. The result b is
//   the highest code still at or above the target. The count of b is that of the last kept
//   trial, and that of b + 1 is that of the last rejected one (the trial at b's lowest zero
//   bit is b + 1). With no bit kept, band 0 is counted once more.
//   Nearest-band compare: of b and b + 1, the one whose count is nearer TARGET (ties: b).
//   BAND: the nearer count is still more than TOL counts away (the target is outside every
//   band), or the tap does not run.
// Four or five counts of 1.02 us each, with SETTLE and the handshake: within the plan's 6 us.
module sqc_band_search #(
    parameter int WIN    = 128,
    parameter int TARGET = 256,  // 4.0 GHz / 16 over 128 cycles of 125 MHz
    parameter int TOL    = 4,    // counts of 15.6 MHz: over half the widest band step plus one count
                                 // (3.8 at ss), at most the fine range's half (4.0 at ss; both from
                                 // the logic benches' plant at ss)
    parameter int SETTLE = 8,    // reference cycles after a band change (64 ns)
    parameter int CW     = 10
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          tap,         // divide-by-16 tap
    input  logic          start,       // pulse
    input  logic          abort,       // pulse: back to idle (a restart); a count in flight ends unread
    input  logic          mid,         // level, while idle: the band set to the first trial (the
                                       // amplitude step and the first sense pair run there)
    input  logic          ovr_en,      // band override: no search, the band is set and sensed
    input  logic [   3:0] ovr_band,
    output logic [   3:0] band,
    output logic          sense_req,   // pulse to sqc_sense_chk
    input  logic          sense_done,
    input  logic          sense_ok,
    output logic          done,        // pulse
    output logic          err_band,    // held with done
    output logic          err_sense,   // held with done
    output logic [CW-1:0] last_count,
    output logic          cnt_done     // pulse: last_count just taken (for the benches)
);
  typedef enum logic [2:0] {
    S_IDLE,
    S_SETTLE,
    S_SENSE,
    S_COUNT,
    S_NEXT
  } state_t;
  typedef enum logic [1:0] {
    P_BIN,   // binary search
    P_ZERO,  // band 0 counted when no bit was kept
    P_LAST   // the chosen band set and sensed
  } phase_t;

  state_t state;
  phase_t phase;
  logic [3:0] b;  // kept bits
  logic [1:0] bit_i;
  logic kept, rej;
  logic [CW-1:0] c_keep, c_rej;
  logic [4:0] ns;
  logic cnt_start, cnt_to, cnt_busy;
  logic s_done, s_ok;  // this step's sense pair: finished, agreed
  logic [CW-1:0] count;

  sqc_freq_cnt #(
      .WIN(WIN),
      .CW (CW)
  ) u_cnt (
      .clk_ref(clk),
      .rst_n(rst_n),
      .tap(tap),
      .start(cnt_start),
      .busy(cnt_busy),
      .done(cnt_done),
      .timeout(cnt_to),
      .count(count)
  );

  // distance of a count from the target
  function automatic logic [CW-1:0] off_target(input logic [CW-1:0] c);
    off_target = (c >= CW'(TARGET)) ? c - CW'(TARGET) : CW'(TARGET) - c;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      phase      <= P_BIN;
      band       <= 4'd0;
      b          <= 4'd0;
      bit_i      <= 2'd3;
      kept       <= 1'b0;
      rej        <= 1'b0;
      c_keep     <= '0;
      c_rej      <= '0;
      ns         <= '0;
      sense_req  <= 1'b0;
      cnt_start  <= 1'b0;
      s_done     <= 1'b0;
      s_ok       <= 1'b0;
      done       <= 1'b0;
      err_band   <= 1'b0;
      err_sense  <= 1'b0;
      last_count <= '0;
    end else begin
      sense_req <= 1'b0;
      cnt_start <= 1'b0;
      done      <= 1'b0;
      if (abort) state <= S_IDLE;
      else
        case (state)
          S_IDLE:
          if (start) begin
            err_band  <= 1'b0;
            err_sense <= 1'b0;
            b         <= 4'd0;
            bit_i     <= 2'd3;
            kept      <= 1'b0;
            rej       <= 1'b0;
            ns        <= '0;
            state     <= S_SETTLE;
            if (ovr_en) begin
              phase <= P_LAST;
              band  <= ovr_band;
            end else begin
              phase <= P_BIN;
              band  <= 4'b1000;  // first trial: the top bit
            end
          end else if (mid) band <= 4'b1000;
          S_SETTLE:  // and until a count left by an abort has ended
          if (ns == 5'(SETTLE - 1) && !cnt_busy) begin
            sense_req <= 1'b1;
            s_done    <= 1'b0;
            cnt_start <= (phase != P_LAST);
            if (phase == P_LAST) state <= S_SENSE;
            else state <= S_COUNT;
          end else if (ns != 5'(SETTLE - 1)) ns <= ns + 1'b1;
          S_SENSE:  // the chosen band: its sense pair alone
          if (sense_done) begin
            err_sense <= !sense_ok;
            done      <= 1'b1;
            state     <= S_IDLE;
          end
          S_COUNT:  // the sense pair (GAP cycles) ends long before the count (WIN cycles)
          if (sense_done) begin
            s_done <= 1'b1;
            s_ok   <= sense_ok;
          end else if (s_done && !s_ok) begin
            err_sense <= 1'b1;
            done      <= 1'b1;
            state     <= S_IDLE;  // the count in flight ends unread
          end else if (cnt_to) begin
            err_band <= 1'b1;  // the tap does not run: no band can be judged
            done     <= 1'b1;
            state    <= S_IDLE;
          end else if (cnt_done && s_done) begin
            last_count <= count;
            state      <= S_NEXT;
            if (phase == P_ZERO) begin
              c_keep <= count;
            end else if (count >= CW'(TARGET)) begin
              b      <= band;
              kept   <= 1'b1;
              c_keep <= count;
            end else begin
              rej   <= 1'b1;
              c_rej <= count;
            end
          end
          S_NEXT: begin
            ns    <= '0;
            state <= S_SETTLE;
            if (phase == P_BIN && bit_i != 2'd0) begin
              bit_i <= bit_i - 1'b1;
              band  <= b | (4'b0001 << (bit_i - 1'b1));
            end else if (phase == P_BIN && !kept) begin
              phase <= P_ZERO;
              band  <= 4'd0;
            end else begin
              // nearest-band compare between b and b + 1
              phase <= P_LAST;
              if (rej && off_target(c_rej) < off_target(c_keep)) begin
                band     <= b + 1'b1;
                err_band <= (off_target(c_rej) > CW'(TOL));
              end else begin
                band     <= b;
                err_band <= (off_target(c_keep) > CW'(TOL));
              end
            end
          end
          default: state <= S_IDLE;
        endcase
    end
  end
endmodule
