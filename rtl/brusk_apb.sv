module brusk_apb (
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

    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic [4:0]  band,
    input  logic [11:0] count,

    output logic        enable,
    output logic        restart,
    output logic        manual,
    output logic [7:0]  bias_wait,
    output logic [7:0]  vco_wait,
    output logic [7:0]  decision_wait,
    output logic [7:0]  close_timeout,
    output logic [9:0]  window,
    output logic [3:0]  tolerance,
    output logic [4:0]  manual_band
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] TIMING = 8'h08;
  localparam logic [7:0] SEARCH = 8'h0C;
  localparam logic [7:0] COUNT  = 8'h10;
  localparam logic [7:0] ID     = 8'h14;

  localparam logic [31:0] IDENTITY = 32'h4252_534B;

  logic        loss_of_lock;
  logic        mapped;
  logic        write;
  logic [31:0] read_data;

  always_comb
    case (paddr)
      CTRL, STATUS, TIMING, SEARCH, COUNT, ID: mapped = 1'b1;
      default:                                 mapped = 1'b0;
    endcase

  assign pready  = 1'b1;
  assign pslverr = psel & penable & ~mapped;
  assign write   = psel & penable & pwrite & mapped;

  // read mux
  always_comb
    case (paddr)
      CTRL:    read_data = {29'd0, manual, restart, enable};
      STATUS:  read_data = {19'd0, band, 2'd0, cal_fail, loss_of_lock, locked, state};
      TIMING:  read_data = {close_timeout, decision_wait, vco_wait, bias_wait};
      SEARCH:  read_data = {11'd0, manual_band, tolerance, 2'd0, window};
      COUNT:   read_data = {20'd0, count};
      ID:      read_data = IDENTITY;
      default: read_data = '0;
    endcase

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      prdata <= '0;
    else if (psel && !penable && !pwrite)
      prdata <= read_data;

  // writable fields
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      restart       <= 1'b0;
      manual        <= 1'b0;
      bias_wait     <= 8'd60;
      vco_wait      <= 8'd50;
      decision_wait <= 8'd10;
      close_timeout <= 8'd10;
      window        <= 10'd256;
      tolerance     <= 4'd2;
      manual_band   <= 5'd16;
    end else if (write) begin
      case (paddr)
        CTRL: {manual, restart, enable} <= pwdata[2:0];
        TIMING: {close_timeout, decision_wait, vco_wait, bias_wait} <= pwdata;
        SEARCH: begin
          window      <= pwdata[9:0];
          tolerance   <= pwdata[15:12];
          manual_band <= pwdata[20:16];
        end
        default: ;
      endcase
    end

  // sticky loss of lock, write one to clear; a new loss wins over the clear
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      loss_of_lock <= 1'b0;
    else if (lost)
      loss_of_lock <= 1'b1;
    else if (write && paddr == STATUS && pwdata[4])
      loss_of_lock <= 1'b0;

endmodule
