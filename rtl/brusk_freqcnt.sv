module brusk_freqcnt (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_out,
    input  logic        start,
    input  logic [9:0]  window,
    output logic [2:0]  edges,
    output logic [11:0] count,
    output logic        done
);

  logic [11:0] binary;
  logic [11:0] gray;
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] decoded;
  logic [11:0] total;
  logic [11:0] base;
  logic [9:0]  remaining;
  logic        busy;

  // div_out domain, nothing else runs on this clock. rst_n is released here without a
  // synchroniser on purpose: the first increment changes bit 0 alone, so a late release only
  // loses one edge.
  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 12'd1;
      gray   <= (binary + 12'd1) ^ ((binary + 12'd1) >> 1);
    end

  // two-flop synchroniser
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 12; i++)
      decoded[i] = ^(gray_sync >> i);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      total <= '0;
    else
      total <= decoded;

  assign edges = total[2:0];

  // counting window
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      base      <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      count     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        base      <= total;
        remaining <= window;
        busy      <= 1'b1;
      end else if (busy) begin
        remaining <= remaining - 10'd1;
        if (remaining <= 10'd1) begin
          count <= total - base;
          done  <= 1'b1;
          busy  <= 1'b0;
        end
      end
    end

endmodule
