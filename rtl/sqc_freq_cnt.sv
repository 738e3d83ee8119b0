// ==========================================================================
// sqc_freq_cnt.sv: tap counter in its own clock, window from ref
// ==========================================================================
`timescale 1ns / 1ps

// One count: the reference domain opens a window of WIN reference cycles; the window crosses
// into the counted clock (the divide-by-16 tap) through a two-flop synchroniser, so both of its
// ends see the same latency and the count is WIN * f_tap / f_ref +- 1 (design review R5).
// The count comes back by a four-phase handshake: the tap domain raises ack after the window
// has closed and holds the count still until the next window opens, so the reference domain
// reads a stable word after ack has crossed. A tap that does not run gives a timeout.
module sqc_freq_cnt #(
    parameter int WIN = 128,  // reference cycles a count: 256 at 4.0 GHz (plan: Modes)
    parameter int CW  = 10,   // up to 1023: a 1 GHz tap (16 GHz), far above the top band
    parameter int TMO = 64    // reference cycles to wait for ack after the window
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          tap,      // counted clock (divide-by-16 tap)
    input  logic          start,    // reference domain: one pulse starts one count (when idle)
    output logic          busy,     // a window or its handshake is under way
    output logic          done,     // pulse: count valid
    output logic          timeout,  // pulse: no ack (tap not running)
    output logic [CW-1:0] count
);
  localparam int NW = $clog2(WIN + TMO + 1);

  // ---- reference domain: window and handshake ------------------------------------------
  typedef enum logic [1:0] {
    S_IDLE,
    S_WIN,
    S_WAIT
  } state_t;
  state_t state;
  logic [NW-1:0] n;
  logic win, ack_s, ack_d;
  logic trst_n, win_s, win_d, ack;  // tap domain
  logic [CW-1:0] cnt;               // tap domain

  assign busy = (state != S_IDLE);

  sqc_sync u_ack (
      .clk(clk_ref),
      .rst_n(rst_n),
      .d(ack),
      .q(ack_s)
  );

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      n       <= '0;
      win     <= 1'b0;
      ack_d   <= 1'b0;
      done    <= 1'b0;
      timeout <= 1'b0;
      count   <= '0;
    end else begin
      ack_d   <= ack_s;
      done    <= 1'b0;
      timeout <= 1'b0;
      case (state)
        S_IDLE:
        if (start) begin
          win   <= 1'b1;
          n     <= '0;
          state <= S_WIN;
        end
        S_WIN:
        if (n == NW'(WIN - 1)) begin
          win   <= 1'b0;
          n     <= '0;
          state <= S_WAIT;
        end else n <= n + 1'b1;
        S_WAIT:
        if (ack_s && !ack_d) begin
          // ack rose after the window closed: the tap domain holds its count still
          count <= cnt;
          done  <= 1'b1;
          state <= S_IDLE;
        end else if (n == NW'(TMO - 1)) begin
          timeout <= 1'b1;
          state   <= S_IDLE;
        end else n <= n + 1'b1;
        default: state <= S_IDLE;
      endcase
    end
  end

  // ---- tap domain: the counter --------------------------------------------------------
  sqc_rst_sync u_trst (
      .clk(tap),
      .rst_n(rst_n),
      .rst_n_o(trst_n)
  );
  sqc_sync u_win (
      .clk(tap),
      .rst_n(trst_n),
      .d(win),
      .q(win_s)
  );

  always_ff @(posedge tap or negedge trst_n) begin
    if (!trst_n) begin
      win_d <= 1'b0;
      cnt   <= '0;
      ack   <= 1'b0;
    end else begin
      win_d <= win_s;
      if (win_s && !win_d) begin
        cnt <= CW'(1);  // the first tap edge inside the window
        ack <= 1'b0;
      end else if (win_s) cnt <= cnt + 1'b1;
      else if (win_d) ack <= 1'b1;  // window closed: count held until the next one
    end
  end
endmodule
