// ==========================================================================
// sqc_trim.sv: I/Q trim search, flip code in each chop phase
// ==========================================================================
`timescale 1ns / 1ps

// The detector (sqc_iqdet) gives one decision a reference edge; chop swaps Q and Qb at its
// input, which turns the sign of the phase term but not of the offset after the multiplier.
// In each chop phase (Q, then Qb) the search finds the flip code: it reads the decision at
// codes 0 and 63 (equal: no flip in range, TRIM_RANGE), then does a binary search for the
// highest code whose decision equals code 0's. The flip lies between that code t and t + 1.
// The two phases' flips sit at -offset and +offset about the null, so their midpoint,
// (t_Q + t_Qb + 1) / 2, cancels the offset to within half a code (design review R3). The
// search does not assume which way the decision turns with the code.
// A decision is the majority of NDEC comparator outputs, read after SETTLE cycles at a code.
module sqc_trim #(
    parameter int SETTLE = 8,  // reference cycles after a code or chop change (64 ns; 2-7 % of a jump of the tanks' phase is still to come 15.5 ns after it: design note, the iq bench's CPU and wall time)
    parameter int NDEC   = 8   // decisions a reading
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,     // pulse
    input  logic       abort,     // back to idle, code held
    input  logic       skip,      // detector off or trim overridden: done at once
    input  logic       dec,       // comparator decision (clocked by ref, synchronised here)
    output logic [5:0] trim,
    output logic       chop,
    output logic       done,      // pulse
    output logic       err_range, // held with done
    output logic [5:0] flip_q,    // flip code in chop phase Q
    output logic [5:0] flip_qb    // flip code in chop phase Qb
);
  localparam int NW = $clog2(SETTLE + NDEC + 1);
  typedef enum logic [1:0] {
    S_IDLE,
    S_READ,
    S_NEXT
  } state_t;
  typedef enum logic [1:0] {
    P_LO,   // code 0
    P_HI,   // code 63
    P_BIN   // binary search
  } phase_t;

  state_t state;
  phase_t phase;
  logic ds;
  logic [NW-1:0] n;
  logic [NW-1:0] ones;
  logic d_lo, d;
  logic [5:0] t;
  logic [2:0] bit_i;

  sqc_sync u_dec (
      .clk(clk),
      .rst_n(rst_n),
      .d(dec),
      .q(ds)
  );

  // the majority of this reading, with the last decision counted in
  assign d = (ones + NW'(ds)) > NW'(NDEC / 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      phase     <= P_LO;
      trim      <= 6'd32;
      chop      <= 1'b0;
      done      <= 1'b0;
      err_range <= 1'b0;
      flip_q    <= 6'd0;
      flip_qb   <= 6'd0;
      n         <= '0;
      ones      <= '0;
      d_lo      <= 1'b0;
      t         <= 6'd0;
      bit_i     <= 3'd5;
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
            phase     <= P_LO;
            trim      <= 6'd0;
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
              P_LO: begin
                d_lo  <= d;
                phase <= P_HI;
                trim  <= 6'd63;
              end
              P_HI:
              if (d == d_lo) begin
                // no flip from one end to the other
                err_range <= 1'b1;
                done      <= 1'b1;
                trim      <= 6'd32;
                state     <= S_IDLE;
              end else begin
                phase <= P_BIN;
                t     <= 6'd0;
                bit_i <= 3'd5;
                trim  <= 6'd32;
              end
              default: begin  // P_BIN: trim holds the trial t | (1 << bit_i)
                if (bit_i != 3'd0) begin
                  bit_i <= bit_i - 1'b1;
                  trim  <= ((d == d_lo) ? trim : t) | (6'd1 << (bit_i - 1'b1));
                  if (d == d_lo) t <= trim;
                end else begin
                  // this phase's flip code found
                  if (!chop) begin
                    flip_q <= (d == d_lo) ? trim : t;
                    chop   <= 1'b1;
                    phase  <= P_LO;
                    trim   <= 6'd0;
                  end else begin
                    flip_qb <= (d == d_lo) ? trim : t;
                    trim    <= 6'((7'(flip_q) + 7'((d == d_lo) ? trim : t) + 7'd1) >> 1);
                    chop    <= 1'b0;
                    done    <= 1'b1;
                    state   <= S_IDLE;
                  end
                end
              end
            endcase
          end
          default: state <= S_IDLE;
        endcase
    end
  end
endmodule
