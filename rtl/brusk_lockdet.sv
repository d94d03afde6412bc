module brusk_lockdet (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              up_mon,
    input  logic              dn_mon,
    input  logic [2:0]        edges,
    output logic              locked,
    output logic              lost,
    output logic signed [5:0] difference
);

  logic        up_sample;
  logic        dn_sample;
  logic [1:0]  up_sync;
  logic [1:0]  dn_sync;
  logic        error_seen;
  logic [2:0]  edges_previous;
  logic [2:0]  step;
  logic signed [7:0] sum;
  logic [7:0]  quiet;
  logic        settled;
  logic        slipped;

  // The pump pulses of a locked loop end well before the falling edge, so a sample taken there
  // is high only for a phase error of more than half a reference period.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      up_sample <= 1'b0;
      dn_sample <= 1'b0;
    end else begin
      up_sample <= up_mon;
      dn_sample <= dn_mon;
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      up_sync <= '0;
      dn_sync <= '0;
    end else begin
      up_sync <= {up_sync[0], up_sample};
      dn_sync <= {dn_sync[0], dn_sample};
    end

  assign error_seen = up_sync[1] | dn_sync[1];

  // running count difference
  assign step = edges - edges_previous;

  always_comb begin
    sum = $signed({{2{difference[5]}}, difference}) + $signed({5'd0, step}) - 8'sd1;
    if (sum > 8'sd31)
      sum = 8'sd31;
    else if (sum < -8'sd31)
      sum = -8'sd31;
  end

  assign settled = difference >= -6'sd1 && difference <= 6'sd1;
  assign slipped = difference > 6'sd2 || difference < -6'sd2;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      edges_previous <= '0;
    else
      edges_previous <= edges;

  // lock and loss of lock
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      difference <= '0;
      quiet      <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        difference <= '0;
        quiet      <= '0;
        locked     <= 1'b0;
      end else begin
        difference <= sum[5:0];
        if (locked) begin
          if (error_seen || slipped) begin
            locked <= 1'b0;
            lost   <= 1'b1;
            quiet  <= '0;
          end
        end else if (error_seen || !settled) begin
          quiet <= '0;
        end else if (quiet == 8'd255) begin
          locked <= 1'b1;
        end else begin
          quiet <= quiet + 8'd1;
        end
      end
    end

endmodule
