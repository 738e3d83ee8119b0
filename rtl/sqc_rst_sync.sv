// ==========================================================================
// sqc_rst_sync.sv: reset asserted at once, released on clk
// ==========================================================================
`timescale 1ns / 1ps

// Each clock domain (reference, divide-by-16 tap, fb) leaves reset on its own clock's edge.
module sqc_rst_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_o
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta    <= 1'b0;
      rst_n_o <= 1'b0;
    end else begin
      meta    <= 1'b1;
      rst_n_o <= meta;
    end
  end
endmodule
