// ==========================================================================
// sqc_pwdet.sv: up XOR dn wider than a delay
// ==========================================================================
`timescale 1ns / 1ps

// In lock both up and dn carry the PFD's reset pulse (100-200 ps over corners), so each alone
// is never narrow; their XOR is as wide as the phase error alone (design review R6). The XOR
// is delayed by sqc_dly; a flop clocked by the delayed XOR samples the XOR itself: still high
// means the pulse outlasted the delay. Each such pulse toggles wide_tog, which the reference
// domain reads through a synchroniser (a toggle crosses cleanly; the XOR domain has no
// regular clock).
module sqc_pwdet #(
    parameter int DELAY_PS = 100
) (
    input  logic up,
    input  logic dn,
    input  logic rst_n,    // asynchronous; the XOR domain has no clock to release it on
    output logic wide_tog
);
  logic x, xd;

  assign x = up ^ dn;

  sqc_dly #(
      .DELAY_PS(DELAY_PS)
  ) u_dly (
      .a(x),
      .y(xd)
  );

  always_ff @(posedge xd or negedge rst_n) begin
    if (!rst_n) wide_tog <= 1'b0;
    else if (x) wide_tog <= ~wide_tog;
  end
endmodule
