// ==========================================================================
// sqc_sync.sv: two-flop synchroniser for slow levels
// ==========================================================================
`timescale 1ns / 1ps

// A level from another clock domain (or an analog comparator) into clk's domain. W > 1 only
// for bits that move one at a time or are held still while read (Gray codes, handshaken data).
module sqc_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
