// stand-in for brusk_ctrl with two outputs left unknown after reset: band is never driven and
// locked comes from a flop with no reset
module brusk_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        div_out,
    input  logic        up_mon,
    input  logic        dn_mon,
    output logic        en_bias,
    output logic        en_vco,
    output logic        kick,
    output logic        hold,
    output logic        cp_en,
    output logic [4:0]  band,
    output logic        locked
);

  assign prdata  = '0;
  assign pready  = 1'b1;
  assign pslverr = psel & penable & paddr[0];
  assign en_bias = 1'b0;
  assign en_vco  = 1'b0;
  assign kick    = 1'b0;
  assign hold    = 1'b1;
  assign cp_en   = 1'b0;

  always_ff @(posedge ref_clk)
    if (div_out && up_mon && dn_mon && pwrite && |pwdata)
      locked <= 1'b1;

endmodule
