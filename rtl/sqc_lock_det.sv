// ==========================================================================
// sqc_lock_det.sv: lock and loss of lock, cumulative fb - ref count
// ==========================================================================
`timescale 1ns / 1ps

// fb edges are counted in fb's own domain, in Gray code; the reference domain samples that word
// on its falling edge, half a reference period from the edges (in lock fb's edges sit on ref's
// rising edges), then again on the rising edge: a two-flop synchroniser whose first stage sits
// where no fb edge is in lock. d = fb count - ref count is constant in lock.
//   Lock: d unchanged and no up XOR dn pulse wider than the delay, for STEADY cycles running.
//   Loss of lock: once locked, d is held as the base and never cleared; d - base reaching +-TRIP
//   (a cycle slipped either way, or two counts drifted) drops locked and pulses lol. With fb
//   0.75 % off, a 32-cycle window differs by 0 or 1 and never trips (design review R6); the
//   cumulative count trips within 2 / 0.0075 cycles and the
//   synchronisers' few.
module sqc_lock_det #(
    parameter int STEADY   = 128,  // reference cycles (plan: Modes)
    parameter int TRIP     = 2,
    parameter int DELAY_PS = 100,
    parameter int CW       = 8
) (
    input  logic          clk,      // reference
    input  logic          rst_n,
    input  logic          fb,
    input  logic          up,
    input  logic          dn,
    input  logic          arm,      // loop on: judge lock; low clears everything
    output logic          locked,
    output logic          lol,      // pulse
    output logic [CW-1:0] drift     // d - base while locked (two's complement)
);
  localparam int SW = $clog2(STEADY + 1);

  logic frst_n;
  logic [CW-1:0] fcnt, fgray;     // fb domain
  logic [CW-1:0] g_neg, g_pos;    // reference domain: falling, then rising edge
  logic [CW-1:0] fsync, rcnt, d, base;
  logic [SW-1:0] st;
  logic wide_tog, wide_s, wide_d, wide_ev;
  logic [CW-1:0] dd;  // d - base (two's complement)
  logic trip;         // |d - base| >= TRIP

  // ---- fb domain ---------------------------------------------------------------------------
  sqc_rst_sync u_frst (
      .clk(fb),
      .rst_n(rst_n),
      .rst_n_o(frst_n)
  );

  always_ff @(posedge fb or negedge frst_n) begin
    if (!frst_n) begin
      fcnt  <= '0;
      fgray <= '0;
    end else begin
      fcnt  <= fcnt + 1'b1;
      fgray <= (fcnt + 1'b1) ^ ((fcnt + 1'b1) >> 1);
    end
  end

  // ---- reference domain --------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) g_neg <= '0;
    else g_neg <= fgray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) g_pos <= '0;
    else g_pos <= g_neg;
  end

  // Gray to binary: each bit is the XOR of the Gray bits at and above it
  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b = g;
    for (int i = 1; i < CW; i++) b = b ^ (g >> i);
    return b;
  endfunction

  assign fsync = gray2bin(g_pos);

  // d is a register: the Gray word's conversion and the subtraction take one reference cycle,
  // the comparisons against base the next (both in one cycle missed 125 MHz at the slow corner
  // by 4.5 ns; design note: flow, the lock detector's compare path at the slow corner). d lags
  // fsync by a cycle; only its changes count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) d <= '0;
    else d <= fsync - rcnt;
  end
  assign dd = d - base;
  // |dd| >= TRIP without a negation: dd >= TRIP, or dd <= -TRIP in two's complement
  assign trip = dd[CW-1] ? (dd <= CW'(-TRIP)) : (dd >= CW'(TRIP));

  sqc_pwdet #(
      .DELAY_PS(DELAY_PS)
  ) u_pw (
      .up(up),
      .dn(dn),
      .rst_n(rst_n),
      .wide_tog(wide_tog)
  );
  sqc_sync u_wide (
      .clk(clk),
      .rst_n(rst_n),
      .d(wide_tog),
      .q(wide_s)
  );
  assign wide_ev = wide_s ^ wide_d;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rcnt   <= '0;
      wide_d <= 1'b0;
      base   <= '0;
      st     <= '0;
      locked <= 1'b0;
      lol    <= 1'b0;
      drift  <= '0;
    end else begin
      rcnt   <= rcnt + 1'b1;
      wide_d <= wide_s;
      lol    <= 1'b0;
      if (!arm) begin
        locked <= 1'b0;
        st     <= '0;
        base   <= d;
        drift  <= '0;
      end else if (!locked) begin
        if (d != base || wide_ev) begin
          base <= d;
          st   <= '0;
        end else if (st == SW'(STEADY - 1)) locked <= 1'b1;
        else st <= st + 1'b1;
      end else begin
        drift <= dd;
        if (trip) begin
          locked <= 1'b0;
          lol    <= 1'b1;
          st     <= '0;
        end
      end
    end
  end
endmodule
