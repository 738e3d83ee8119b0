// ==========================================================================
// sqc_sense_chk.sv: rotation sense read twice, qflip = not sense
// ==========================================================================
`timescale 1ns / 1ps

// The rotation sense (sqc_qsense: Q sampled on I's rising edge, at the tanks, before the Q
// polarity selector) is a static level: 1 when Q lags I. A check reads it twice, GAP reference
// cycles apart; the reads must agree (second plan review, case 1), and then qflip = not sense,
// so that the outputs run I, Q, Ib, Qb. Since the tap is ahead of the selector, setting qflip
// cannot change a later read.
module sqc_sense_chk #(
    parameter int GAP = 8  // reference cycles between the two reads
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sense,  // asynchronous level from sqc_qsense
    input  logic req,    // pulse: read twice
    output logic done,   // pulse: both reads taken
    output logic ok,     // the reads agreed (valid with done, held)
    output logic value,  // the first read (held)
    output logic qflip   // not sense, from the last agreeing pair
);
  localparam int NW = $clog2(GAP + 1);
  logic s, busy;
  logic [NW-1:0] n;

  sqc_sync u_s (
      .clk(clk),
      .rst_n(rst_n),
      .d(sense),
      .q(s)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      n     <= '0;
      done  <= 1'b0;
      ok    <= 1'b0;
      value <= 1'b0;
      qflip <= 1'b0;
    end else begin
      done <= 1'b0;
      if (req) begin
        busy  <= 1'b1;
        n     <= '0;
        value <= s;  // first read
      end else if (busy) begin
        if (n == NW'(GAP - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
          ok   <= (s == value);  // second read
          if (s == value) qflip <= ~value;
        end else n <= n + 1'b1;
      end
    end
  end
endmodule
