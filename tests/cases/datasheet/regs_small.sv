// A small register block in sqc_regs.sv's form, for the datasheet generator's parser tests.
module regs_small (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 7:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic [ 3:0] ovr_band,
    output logic        ovr_en,
    input  logic [ 2:0] fail,
    input  logic        ready
);
  // Map (byte addresses):
  //   0x00 CTRL   rw  [0] band override  [7:4] band
  //                   (reset 5)
  //   0x08 STATUS ro  [0] ready  [1] loss of lock, sticky  [4:2] failure
  // Any other address reads 0.
  localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h08;
  logic lol_st;
  logic wr, rd;
  assign wr = psel && penable && pwrite;
  assign rd = psel && !pwrite;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ovr_en   <= 1'b0;
      ovr_band <= 4'd5;
      lol_st   <= 1'b0;
    end else begin
      if (wr && paddr == A_CTRL) begin
        ovr_en   <= pwdata[0];
        ovr_band <= pwdata[7:4];
      end
    end
  end
  always_comb begin
    prdata = 32'd0;
    if (rd)
      case (paddr)
        A_CTRL: prdata = {24'd0, ovr_band, 3'd0, ovr_en};
        A_STATUS: prdata = {27'd0, fail, lol_st, ready};
        default: prdata = 32'd0;
      endcase
  end
endmodule
