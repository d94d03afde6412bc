`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = 32'h0;
  logic        div_out = 1'b0;
  logic        up_mon  = 1'b0;
  logic        dn_mon  = 1'b0;

  wire [31:0] prdata;
  wire        pready;
  wire        pslverr;
  wire        en_bias;
  wire        en_vco;
  wire        kick;
  wire        hold;
  wire        cp_en;
  wire [4:0]  band;
  wire        locked;

  logic [9:0] unknown = '0;

  brusk_ctrl dut (.*);

  always #5 ref_clk = ~ref_clk;

  // divided clock slightly off the reference, as from an unlocked oscillator
  always #5.2 div_out = ~div_out;

  task automatic check_outputs(input string moment);
    unknown |= {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(en_bias),
                $isunknown(en_vco), $isunknown(kick), $isunknown(hold), $isunknown(cp_en),
                $isunknown(band), $isunknown(locked)};
    $display("%s: prdata=%h pready=%b pslverr=%b en_bias=%b en_vco=%b kick=%b hold=%b cp_en=%b band=%b locked=%b",
             moment, prdata, pready, pslverr, en_bias, en_vco, kick, hold, cp_en, band, locked);
  endtask

  // reset falls after time zero, so that the asynchronous reset sees its edge
  initial begin
    #2 rst_n = 1'b0;
    #20 check_outputs("reset asserted");
    #80 check_outputs("end of reset");
    rst_n = 1'b1;
    #200 check_outputs("200 ns after release");
    $display("unknown outputs: %0d", $countones(unknown));
    $finish;
  end

endmodule
