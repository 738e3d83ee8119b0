// ==========================================================================
// sqc_dly.sv: the phase detector's reference delay
// ==========================================================================
`timescale 1ns / 1ps

// The width against which up XOR dn is judged. In silicon: a chain of kit delay cells, kept
// whole by the flow (a later issue places and sizes it; the width is to be measured on
// transistors at ss and ff). In simulation (SQC_SIM): an inertial delay of DELAY_PS, which
// also swallows pulses narrower than itself, as the chain does. Elsewhere (synthesis, lint):
// a wire, the place the flow's cells go.
module sqc_dly #(
    // the width only simulation uses; the flow sizes the cell chain to it
    /* verilator lint_off UNUSEDPARAM */
    parameter int DELAY_PS = 100  // the lock_phase row's 100 ps
    /* verilator lint_on UNUSEDPARAM */
) (
    input  logic a,
    output logic y
);
`ifdef SQC_SIM
  assign #(DELAY_PS * 1.0e-3) y = a;
`else
  assign y = a;
`endif
endmodule
