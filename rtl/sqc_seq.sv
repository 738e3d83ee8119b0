// ==========================================================================
// sqc_seq.sv: start-up sequencer, from reset to ready
// ==========================================================================
`timescale 1ns / 1ps

// RESET -> BIAS_WAIT (1 us) -> AMP_CAL (the core-current DAC's code, band at its mid code,
// sqc_amp_cal) -> SENSE (read twice) -> BAND_SEARCH (vc forced, pump off; the sense read again
// after every band change) -> LOOP_ACQ (pump on, force off) -> LOCKED -> IQ_TRIM (then the
// sense read again) -> READY (plan: Modes). A failure stops in FAIL with its code until a
// restart; the pump stays as it was. Loss of lock from LOCKED on drops ready and runs again
// from BAND_SEARCH, not from AMP_CAL: the amplitude step runs once a start (its swing does
// not depend on the band or the loop). vc near an end of its window while locked warns the
// host. AMP_CAL takes the next free state code (9), so that the codes of the states before it
// stay as the host's software reads them.
module sqc_seq #(
    parameter int BIAS_CYC = 125,  // 1 us of 125 MHz
    parameter int LOCK_TMO = 1024  // reference cycles from pump on to lock (8.2 us)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,     // pulse (register)
    // amplitude step
    output logic       amp_start,
    output logic       amp_abort,
    output logic       band_mid,    // AMP_CAL and SENSE: the band search holds the mid band
    input  logic       amp_done,
    input  logic       amp_err,
    // sense check
    output logic       sense_req,
    input  logic       sense_done,
    input  logic       sense_ok,
    // band search
    output logic       bs_start,
    output logic       bs_abort,
    input  logic       bs_done,
    input  logic       bs_err_band,
    input  logic       bs_err_sense,
    // loop and lock detection
    output logic       force_vc,    // vc to mid-window
    output logic       cp_en,
    output logic       arm,
    input  logic       locked,
    input  logic       lol,
    input  logic       near,        // vc near either end (synchronised)
    // trim
    output logic       trim_start,
    output logic       trim_abort,
    input  logic       trim_done,
    input  logic       trim_err,
    // status
    output logic       ready,
    output logic [3:0] state_o,
    output logic [2:0] fail,
    output logic       lol_ev,      // pulse: loss of lock seen
    output logic       warn_ev      // pulse: vc near an end while locked
);
  typedef enum logic [3:0] {
    RESET       = 4'd0,
    BIAS_WAIT   = 4'd1,
    SENSE       = 4'd2,
    BAND_SEARCH = 4'd3,
    LOOP_ACQ    = 4'd4,
    LOCKED      = 4'd5,
    IQ_TRIM     = 4'd6,
    READY       = 4'd7,
    FAIL        = 4'd8,
    AMP_CAL     = 4'd9
  } state_t;
  // failure codes (status register)
  localparam logic [2:0] F_NONE = 3'd0, F_BAND = 3'd1, F_LOCK_TIMEOUT = 3'd2,
      F_TRIM_RANGE = 3'd3, F_SENSE = 3'd4, F_AMP_RANGE = 3'd5;

  state_t state;
  logic [10:0] n;
  logic after_trim;  // IQ_TRIM: the trim is done, the sense re-read is running

  assign state_o = state;
  assign ready   = (state == READY);
  // The amplitude step runs at the mid band, which is also the band search's first trial: the
  // band stays there through SENSE, so that no band change falls between the step, the sense
  // pair and the search's first count. The band search's own register holds it (a level taken
  // at the next edge, with the step's first code), so the band's output path is as it was.
  assign band_mid = (state == AMP_CAL) || (state == SENSE);
  assign arm     = cp_en && (state == LOOP_ACQ || state == LOCKED || state == IQ_TRIM
                            || state == READY);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= RESET;
      n          <= '0;
      after_trim <= 1'b0;
      sense_req  <= 1'b0;
      amp_start  <= 1'b0;
      amp_abort  <= 1'b0;
      bs_start   <= 1'b0;
      bs_abort   <= 1'b0;
      trim_start <= 1'b0;
      trim_abort <= 1'b0;
      force_vc   <= 1'b1;
      cp_en      <= 1'b0;
      fail       <= F_NONE;
      lol_ev     <= 1'b0;
      warn_ev    <= 1'b0;
    end else begin
      sense_req  <= 1'b0;
      amp_start  <= 1'b0;
      amp_abort  <= 1'b0;
      bs_start   <= 1'b0;
      bs_abort   <= 1'b0;
      trim_start <= 1'b0;
      trim_abort <= 1'b0;
      lol_ev     <= 1'b0;
      warn_ev    <= near && (state == LOCKED || state == IQ_TRIM || state == READY);
      if (restart) begin
        state      <= RESET;
        fail       <= F_NONE;
        force_vc   <= 1'b1;
        cp_en      <= 1'b0;
        amp_abort  <= 1'b1;
        bs_abort   <= 1'b1;
        trim_abort <= 1'b1;
      end else if (lol && (state == LOCKED || state == IQ_TRIM || state == READY)) begin
        // loss of lock: drop ready, search again
        lol_ev     <= 1'b1;
        trim_abort <= 1'b1;
        force_vc   <= 1'b1;
        cp_en      <= 1'b0;
        bs_start   <= 1'b1;
        state      <= BAND_SEARCH;
      end else
        case (state)
          RESET: begin
            force_vc <= 1'b1;
            cp_en    <= 1'b0;
            n        <= '0;
            state    <= BIAS_WAIT;
          end
          BIAS_WAIT:
          if (n == 11'(BIAS_CYC - 1)) begin
            amp_start <= 1'b1;
            state     <= AMP_CAL;
          end else n <= n + 1'b1;
          AMP_CAL:
          if (amp_done && amp_err) begin
            fail  <= F_AMP_RANGE;
            state <= FAIL;
          end else if (amp_done) begin
            sense_req <= 1'b1;
            state     <= SENSE;
          end
          SENSE:
          if (sense_done && sense_ok) begin
            bs_start <= 1'b1;
            state    <= BAND_SEARCH;
          end else if (sense_done) begin
            fail  <= F_SENSE;
            state <= FAIL;
          end
          BAND_SEARCH:
          if (bs_done && bs_err_sense) begin
            fail  <= F_SENSE;
            state <= FAIL;
          end else if (bs_done && bs_err_band) begin
            fail  <= F_BAND;
            state <= FAIL;
          end else if (bs_done) begin
            force_vc <= 1'b0;
            cp_en    <= 1'b1;
            n        <= '0;
            state    <= LOOP_ACQ;
          end
          LOOP_ACQ:
          if (locked) state <= LOCKED;
          else if (n == 11'(LOCK_TMO - 1)) begin
            fail  <= F_LOCK_TIMEOUT;
            state <= FAIL;
          end else n <= n + 1'b1;
          LOCKED: begin
            trim_start <= 1'b1;
            after_trim <= 1'b0;
            state      <= IQ_TRIM;
          end
          IQ_TRIM:
          if (!after_trim && trim_done && trim_err) begin
            fail  <= F_TRIM_RANGE;
            state <= FAIL;
          end else if (!after_trim && trim_done) begin
            after_trim <= 1'b1;
            sense_req  <= 1'b1;  // the sense is read again after trim
          end else if (after_trim && sense_done && sense_ok) state <= READY;
          else if (after_trim && sense_done) begin
            fail  <= F_SENSE;
            state <= FAIL;
          end
          READY: ;
          FAIL: ;
          default: state <= RESET;
        endcase
    end
  end
endmodule
