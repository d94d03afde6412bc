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

  logic        enable;
  logic        restart;
  logic        manual;
  logic [7:0]  bias_wait;
  logic [7:0]  vco_wait;
  logic [7:0]  decision_wait;
  logic [7:0]  close_timeout;
  logic [9:0]  window;
  logic [3:0]  tolerance;
  logic [4:0]  manual_band;

  logic [2:0]  state;
  logic        cal_fail;
  logic        count_start;
  logic        count_done;
  logic [11:0] count;
  logic [2:0]  edges;
  logic        lost;
  logic signed [5:0] difference;

  brusk_apb registers (
      .ref_clk,
      .rst_n,
      .psel,
      .penable,
      .pwrite,
      .paddr,
      .pwdata,
      .prdata,
      .pready,
      .pslverr,
      .state,
      .locked,
      .lost,
      .cal_fail,
      .band,
      .count,
      .enable,
      .restart,
      .manual,
      .bias_wait,
      .vco_wait,
      .decision_wait,
      .close_timeout,
      .window,
      .tolerance,
      .manual_band
  );

  brusk_seq sequencer (
      .ref_clk,
      .rst_n,
      .enable,
      .restart,
      .manual,
      .manual_band,
      .bias_wait,
      .vco_wait,
      .decision_wait,
      .close_timeout,
      .window,
      .tolerance,
      .count,
      .count_done,
      .locked,
      .lost,
      .difference,
      .state,
      .cal_fail,
      .count_start,
      .en_bias,
      .en_vco,
      .kick,
      .hold,
      .cp_en,
      .band
  );

  brusk_freqcnt counter (
      .ref_clk,
      .rst_n,
      .div_out,
      .start(count_start),
      .window,
      .edges,
      .count,
      .done(count_done)
  );

  brusk_lockdet detector (
      .ref_clk,
      .rst_n,
      .enable(cp_en),
      .up_mon,
      .dn_mon,
      .edges,
      .locked,
      .lost,
      .difference
  );

endmodule
