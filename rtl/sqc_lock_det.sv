// ==========================================================================
// sqc_lock_det.sv: lock and loss of lock, cumulative fb - ref count
// ==========================================================================
`timescale 1ns / 1ps

// fb edges are counted in fb's own domain, in Gray code; the reference domain samples that word
// on its falling edge, half a reference period from the edges (in lock fb's edges sit on ref's
// rising edges), then again on the rising edge: a two-flop synchroniser whose first stage sits
// where no fb edge is in lock. d = fb count - ref count is constant in lock.
//   Lock: d unchanged and no wide phase pulse, for STEADY cycles running. The phase is judged
//   in the analog cell sqc_pwdet beside the PFD (spice/): in lock up and dn both carry the
//   PFD's reset pulse, their XOR is as wide as the phase error alone (design review R6), and
//   the cell toggles wtog on every XOR pulse wider than its lock window (50-150 ps over
//   corners). A toggle crosses into the reference domain cleanly through a synchroniser; each
//   change of the synchronised level is one wide pulse.
//   Loss of lock: once locked, d is held as the base and never cleared; d - base reaching +-TRIP
//   (a cycle slipped either way, or two counts drifted) drops locked and pulses lol. With fb
//   0.75 % off, a 32-cycle window differs by 0 or 1 and never trips (design review R6); the
//   cumulative count trips within 2 / 0.0075 cycles and the
//   synchronisers' few.
module sqc_lock_det #(
    parameter int STEADY   = 128,  // reference cycles (plan: Modes)
    parameter int TRIP     = 2,
    parameter int CW       = 8
) (
    input  logic          clk,      // reference
    input  logic          rst_n,
    input  logic          fb,
    input  logic          wtog,     // sqc_pwdet: toggles on each wide up XOR dn pulse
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
  logic wide_s, wide_d, wide_ev;
  logic [2:0] wide_v;  // history valid: ones shift in from reset release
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

  // wtog has no reset: its level at power-up and after a reset is either, while u_wide's flops
  // and wide_d reset to 0. u_wide holds wtog from the second edge after release and wide_d from
  // the third; compared earlier, a level of 1 would read as a wide pulse that never was. So a
  // change counts only once wide_v has filled: the history is then wtog as synchronised after
  // release, never a reset value, and no level makes a wide event. The cost is a toggle of wtog
  // before the first edge after release, taken as its starting level: one check at most, and
  // that long before the sequencer arms the detector (BIAS_WAIT and the band search come first).
  sqc_sync u_wide (
      .clk(clk),
      .rst_n(rst_n),
      .d(wtog),
      .q(wide_s)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wide_v <= '0;
    else wide_v <= {wide_v[1:0], 1'b1};
  end
  assign wide_ev = wide_v[2] & (wide_s ^ wide_d);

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
