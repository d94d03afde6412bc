module brusk_seq (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              restart,
    input  logic              manual,
    input  logic [4:0]        manual_band,
    input  logic [7:0]        bias_wait,
    input  logic [7:0]        vco_wait,
    input  logic [7:0]        decision_wait,
    input  logic [7:0]        close_timeout,
    input  logic [9:0]        window,
    input  logic [3:0]        tolerance,
    input  logic [11:0]       count,
    input  logic              count_done,
    input  logic              locked,
    input  logic              lost,
    input  logic signed [5:0] difference,
    output logic [2:0]        state,
    output logic              cal_fail,
    output logic              count_start,
    output logic              en_bias,
    output logic              en_vco,
    output logic              kick,
    output logic              hold,
    output logic              cp_en,
    output logic [4:0]        band
);

  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] VCO      = 3'd2;
  localparam logic [2:0] SEARCH   = 3'd3;
  localparam logic [2:0] CLOSE    = 3'd4;
  localparam logic [2:0] LOCKED   = 3'd5;
  localparam logic [2:0] CAL_FAIL = 3'd6;

  // steps inside SEARCH
  localparam logic [1:0] START   = 2'd0;
  localparam logic [1:0] SETTLE  = 2'd1;
  localparam logic [1:0] MEASURE = 2'd2;
  localparam logic [1:0] CHOOSE  = 2'd3;

  localparam logic [4:0] RESET_BAND = 5'd16;

  logic [1:0]  step;
  logic        bits_done;
  logic        reopen;
  logic        retried;
  logic [2:0]  bit_index;
  logic [4:0]  kept;
  logic [4:0]  best;
  logic        best_below;
  logic [14:0] timer;
  logic [11:0] distance_minus;
  logic [11:0] distance_centre;
  logic [11:0] distance_plus;
  logic        above_minus;
  logic        above_centre;
  logic        above_plus;
  logic        below_minus;
  logic        below_centre;
  logic        below_plus;
  logic        valid_minus;
  logic        valid_centre;
  logic        valid_plus;
  logic        fast;
  logic        slow;
  logic [11:0] count_distance;
  logic        faster;
  logic [4:0]  choice;
  logic [11:0] choice_distance;
  logic        choice_above;
  logic        choice_below;
  logic [14:0] close_cycles;
  logic [4:0]  neighbour;
  logic        neighbour_valid;

  function automatic logic [11:0] distance(input logic [11:0] value, input logic [9:0] target);
    return value >= {2'd0, target} ? value - {2'd0, target} : {2'd0, target} - value;
  endfunction

  // a higher code adds capacitance, so a bit stays set while the oscillator is still fast
  assign fast = count > {2'd0, window};

  assign close_cycles = 15'(close_timeout) * 15'd100;

  // Each count is kept as its distance from the window and its side, taken when it is made, so
  // that the choice among three counts is compares alone and fits one reference cycle at ss.
  assign slow = count < {2'd0, window};
  assign count_distance = distance(count, window);

  // Nearest of the three codes. Adjacent codes that give the same count on one side of the
  // window are told apart by their order: above the window the higher code is nearer the target,
  // below it the lower one. Any other tie keeps the centre.
  always_comb begin
    choice          = kept;
    choice_distance = distance_centre;
    choice_above    = above_centre;
    choice_below    = below_centre;
    if (valid_plus && (distance_plus < choice_distance
                       || (distance_plus == choice_distance && above_plus && choice_above))) begin
      choice          = kept + 5'd1;
      choice_distance = distance_plus;
      choice_above    = above_plus;
      choice_below    = below_plus;
    end
    if (valid_minus && (distance_minus < choice_distance
                        || (distance_minus == choice_distance && below_minus && choice_below))) begin
      choice          = kept - 5'd1;
      choice_distance = distance_minus;
      choice_above    = above_minus;
      choice_below    = below_minus;
    end
  end

  // direction of the retry: the count difference since closing, else the search count
  assign faster = difference > 6'sd0 || (difference == 6'sd0 && !best_below);
  assign neighbour = faster ? best + 5'd1 : best - 5'd1;
  assign neighbour_valid = faster ? best != 5'd31 : best != 5'd0;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state           <= RESET;
      step            <= START;
      bits_done       <= 1'b0;
      reopen          <= 1'b0;
      retried         <= 1'b0;
      bit_index       <= '0;
      kept            <= '0;
      best            <= RESET_BAND;
      best_below      <= 1'b1;
      timer           <= '0;
      distance_minus  <= '0;
      distance_centre <= '0;
      distance_plus   <= '0;
      above_minus     <= 1'b0;
      above_centre    <= 1'b0;
      above_plus      <= 1'b0;
      below_minus     <= 1'b0;
      below_centre    <= 1'b0;
      below_plus      <= 1'b0;
      valid_minus     <= 1'b0;
      valid_centre    <= 1'b0;
      valid_plus      <= 1'b0;
      count_start     <= 1'b0;
      band            <= RESET_BAND;
    end else begin
      count_start <= 1'b0;

      if (!enable) begin
        state <= RESET;
        band  <= RESET_BAND;
      end else begin
        case (state)
          RESET: begin
            state <= BIAS;
            timer <= 15'(bias_wait);
          end

          BIAS:
            if (timer <= 15'd1) begin
              state <= VCO;
              timer <= 15'(vco_wait);
            end else
              timer <= timer - 15'd1;

          VCO:
            if (timer <= 15'd1) begin
              state <= SEARCH;
              step  <= START;
            end else
              timer <= timer - 15'd1;

          SEARCH:
            case (step)
              START: begin
                bits_done    <= 1'b0;
                retried      <= 1'b0;
                valid_minus  <= 1'b0;
                valid_centre <= 1'b0;
                valid_plus   <= 1'b0;
                bit_index    <= 3'd4;
                kept         <= '0;
                timer        <= 15'(decision_wait);
                step         <= SETTLE;
                if (manual) begin
                  reopen <= 1'b1;
                  band   <= manual_band;
                  best   <= manual_band;
                end else begin
                  reopen <= 1'b0;
                  band   <= 5'd16;
                end
              end

              SETTLE:
                if (timer > 15'd1)
                  timer <= timer - 15'd1;
                else if (reopen) begin
                  state <= CLOSE;
                  timer <= close_cycles;
                end else begin
                  count_start <= 1'b1;
                  step        <= MEASURE;
                end

              MEASURE:
                if (count_done) begin
                  if (!bits_done) begin
                    if (fast)
                      kept <= band;
                    if (bit_index == 3'd0) begin
                      bits_done <= 1'b1;
                      step      <= CHOOSE;
                      if (fast) begin
                        distance_centre <= count_distance;
                        above_centre    <= fast;
                        below_centre    <= slow;
                        valid_centre    <= 1'b1;
                      end else begin
                        distance_plus <= count_distance;
                        above_plus    <= fast;
                        below_plus    <= slow;
                        valid_plus    <= 1'b1;
                      end
                    end else begin
                      bit_index <= bit_index - 3'd1;
                      band      <= (fast ? band : kept) | (5'd1 << (bit_index - 3'd1));
                      timer     <= 15'(decision_wait);
                      step      <= SETTLE;
                    end
                  end else begin
                    step <= CHOOSE;
                    if (band == kept) begin
                      distance_centre <= count_distance;
                      above_centre    <= fast;
                      below_centre    <= slow;
                      valid_centre    <= 1'b1;
                    end else if (band == kept + 5'd1) begin
                      distance_plus <= count_distance;
                      above_plus    <= fast;
                      below_plus    <= slow;
                      valid_plus    <= 1'b1;
                    end else begin
                      distance_minus <= count_distance;
                      above_minus    <= fast;
                      below_minus    <= slow;
                      valid_minus    <= 1'b1;
                    end
                  end
                end

              CHOOSE: begin
                timer <= 15'(decision_wait);
                step  <= SETTLE;
                if (kept != 5'd0 && !valid_minus)
                  band <= kept - 5'd1;
                else if (!valid_centre)
                  band <= kept;
                else if (kept != 5'd31 && !valid_plus)
                  band <= kept + 5'd1;
                else begin
                  band       <= choice;
                  best       <= choice;
                  best_below <= choice_below;
                  timer      <= close_cycles;
                  state      <= choice_distance <= 12'(tolerance) ? CLOSE : CAL_FAIL;
                end
              end
            endcase

          CLOSE: begin
            if (timer > 15'd1)
              timer <= timer - 15'd1;
            if (locked)
              state <= LOCKED;
            else if (timer <= 15'd1) begin
              if (retried || manual || !neighbour_valid)
                state <= CAL_FAIL;
              else begin
                state   <= SEARCH;
                step    <= SETTLE;
                reopen  <= 1'b1;
                retried <= 1'b1;
                band    <= neighbour;
                timer   <= 15'(decision_wait);
              end
            end
          end

          // A lock lost before the closing timeout has run out was never a lock: a loop railed a
          // little off frequency passes 256 quiet cycles between its slips.
          LOCKED: begin
            if (timer > 15'd1)
              timer <= timer - 15'd1;
            if (lost && timer > 15'd1)
              state <= CLOSE;
            else if (lost && restart) begin
              state <= SEARCH;
              step  <= START;
            end
          end

          default: ;
        endcase
      end
    end

  // registered decode, so that no enable glitches while the state changes
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      en_bias  <= 1'b0;
      en_vco   <= 1'b0;
      kick     <= 1'b0;
      hold     <= 1'b1;
      cp_en    <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      en_bias  <= state != RESET;
      en_vco   <= state != RESET && state != BIAS;
      kick     <= state == VCO;
      hold     <= state != CLOSE && state != LOCKED;
      cp_en    <= state == CLOSE || state == LOCKED;
      cal_fail <= state == CAL_FAIL;
    end

endmodule
