// ==========================================================================
// sqc_amp_cal.sv: amplitude step, the core-current DAC's code from the peak detector
// ==========================================================================
`timescale 1ns / 1ps

// The core-current DAC (5 bits, current rising with the code) sets the tanks' swing; the peak
// detector compares the tanks' differential peak against a bandgap-derived target and gives
// pk = 1 when the swing is above it. The step searches for the largest code whose swing keeps
// pk at 0: pk reads 0 at that code and 1 one code above. On transistors at the default wait
// (8 cycles) it can end below that code, because after a trial over the target the tanks' swing
// and the detector's held peak are still falling when the next trial is read, so a trial whose
// settled swing is under the target can read 1 and its bit is dropped; that case fails (no
// bench of the project closes this loop on transistors: signoff/pending amp-loop-transistors).
// Binary search, not a walk down from the top: five trials (six when the answer is code 0)
// of WAIT + 3 cycles each, 0.53 us at the default 8-cycle wait and 1.63 us at the field's
// largest (31), within the 2 us the plan leaves the step; a walk down takes up to 32 trials
// (2.8 us at the default). And the search starts at the middle code and only goes up while
// the swing stays under the target, so the core never runs at full current unless full
// current is below the target; a walk from the top would start each search at the largest
// swing, the worst stress at ff.
//   Each bit from the top: the trial is the kept bits with this bit set; the bit is kept
//   when pk reads 0. The result c is the last kept trial, read 0; c + 1 is the trial at c's
//   lowest zero bit, read 1 (as in the band search). With no bit kept, code 0 is read once
//   more: 1 there means no code meets the target (err_range, code left at 0, the least
//   swing); with every bit kept, code 31 read 0: the swing is below the target at full
//   current, and the step keeps code 31 and raises low (a warning, not a failure).
// A trial: the code is set, WAIT cycles for the detector to settle (a register field), two
// for pk's synchroniser, then one read. One read, not a majority: the comparator's noise (a
// few mV in the plant) is small against a code's step (about 55 mV at tt), so in the plant,
// whose swing settles within the wait, a misread can only happen at the code next to the
// target and moves the result by that one code; the swing still falling from the trial
// before, as above, is no noise and moves it by more.
// The step runs once, at start-up (sqc_seq: AMP_CAL); a loss of lock does not run it again,
// since the swing does not depend on the band search's band or the loop.
module sqc_amp_cal #(
    parameter logic [4:0] RESET_CODE = 5'd16  // code from reset until the first search: the
                                              // search's first trial, mid current, starts the core;
                                              // held to the end of that trial, its stress is above
                                              // 1.95 V at tt and ff (failing)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,      // pulse
    input  logic       abort,      // back to idle, code held, flags cleared (a restart)
    input  logic       skip,       // amplitude code overridden: done at once
    input  logic [4:0] wait_cyc,   // settling wait a trial, reference cycles (register)
    input  logic       pk,         // peak detector's decision, asynchronous level
    output logic [4:0] code,
    output logic       done,       // pulse
    output logic       err_range,  // no code meets the target (held with done, until the next start)
    output logic       low         // code 31 below the target (held until the next start)
);
  typedef enum logic [1:0] {
    S_IDLE,
    S_TRIAL,  // binary search
    S_ZERO    // code 0, when no bit was kept
  } state_t;

  state_t state;
  logic pk_s;
  logic [5:0] n;
  logic [4:0] c;  // kept bits
  logic [2:0] bit_i;
  logic [4:0] next_c;

  sqc_sync u_pk (
      .clk(clk),
      .rst_n(rst_n),
      .d(pk),
      .q(pk_s)
  );

  assign next_c = pk_s ? c : code;  // this trial's bit kept when pk reads 0

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      code      <= RESET_CODE;
      c         <= 5'd0;
      bit_i     <= 3'd4;
      n         <= 6'd0;
      done      <= 1'b0;
      err_range <= 1'b0;
      low       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state     <= S_IDLE;
        err_range <= 1'b0;
        low       <= 1'b0;
      end else
        case (state)
          S_IDLE:
          if (start) begin
            err_range <= 1'b0;
            low       <= 1'b0;
            if (skip) done <= 1'b1;
            else begin
              c     <= 5'd0;
              bit_i <= 3'd4;
              code  <= 5'b10000;  // first trial: the top bit
              n     <= 6'd0;
              state <= S_TRIAL;
            end
          end
          // pk as read at n = wait + 2 was sampled wait + 1 cycles after the code changed
          S_TRIAL:
          if (n != {1'b0, wait_cyc} + 6'd2) n <= n + 1'b1;
          else begin
            n <= 6'd0;
            c <= next_c;
            if (bit_i != 3'd0) begin
              bit_i <= bit_i - 1'b1;
              code  <= next_c | (5'b00001 << (bit_i - 1'b1));
            end else if (next_c == 5'd0) begin
              code  <= 5'd0;
              state <= S_ZERO;
            end else begin
              code  <= next_c;
              low   <= (next_c == 5'd31);
              done  <= 1'b1;
              state <= S_IDLE;
            end
          end
          S_ZERO:
          if (n != {1'b0, wait_cyc} + 6'd2) n <= n + 1'b1;
          else begin
            n         <= 6'd0;
            err_range <= pk_s;
            done      <= 1'b1;
            state     <= S_IDLE;
          end
          default: state <= S_IDLE;
        endcase
    end
  end
endmodule
