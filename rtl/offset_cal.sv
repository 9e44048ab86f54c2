// Slicer offset trims, each kept as a level u = 0..63 whose threshold value is u - 31.5
// steps, so the ladder lines are simply u[4:0] and the sign is ~u[5]. In the foreground, with
// cal asserted, all eight levels are found together by a binary search on the slicers'
// majority outputs. In the background the edge slicers follow the balance of their late
// votes on rising and on falling transitions. The counts of each half are summed into a
// word, and everything after that loads once a word, at the end of a high half's cycle.
module offset_cal (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic [15:0]     half_data,
  input  logic [15:0]     half_edge,
  input  logic            half_prev,
  input  logic            half_valid,
  input  logic            half_high,
  input  logic            background,
  input  logic [3:0]      gain,
  input  logic [7:0]      trim_write,
  input  logic [7:0][5:0] trim_value,
  output logic [7:0][5:0] level,
  output logic            busy,
  output logic            done,
  output logic            saturated
);

  localparam int SETTLE_WORDS = 8;
  localparam int FIRST_SETTLE_WORDS = 32;
  localparam int COUNT_WORDS = 32;
  localparam logic [8:0] MAJORITY = 9'd128;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT = 2'd2;
  localparam logic [1:0] DECIDE = 2'd3;

  logic word;

  assign word = half_valid && half_high;

  // ones of each slicer in this half (four samples each)
  logic [7:0][2:0] samples;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      samples[k]     = 3'(half_data[k]) + 3'(half_data[k + 4]) + 3'(half_data[k + 8]) + 3'(half_data[k + 12]);
      samples[k + 4] = 3'(half_edge[k]) + 3'(half_edge[k + 4]) + 3'(half_edge[k + 8]) + 3'(half_edge[k + 12]);
    end
  end

  // An edge slicer whose threshold is too high reads 0 at a rising transition (an early
  // vote) and 0 at a falling one (a late vote). We count +1 for a late vote on a rising
  // transition and -1 for a late vote on a falling one, so a positive count means the
  // threshold is too low, and every 2^gain of net count moves the level one step.
  logic signed [3:0][3:0] net;

  always_comb begin
    logic              a;
    logic              b;
    logic signed [1:0] vote;
    for (int k = 0; k < 4; k++) net[k] = '0;
    for (int i = 0; i < 16; i++) begin
      a = (i == 0) ? half_prev : half_data[(i + 15) % 16];
      b = half_data[i];
      if (!a && b && half_edge[i])       vote = 2'sd1;
      else if (a && !b && !half_edge[i]) vote = -2'sd1;
      else                               vote = 2'sd0;
      net[i % 4] = net[i % 4] + 4'(vote);
    end
  end

  // The low half's net counts wait for the high half's, and both load the word's counts at
  // the end of the high half's cycle. Their sum is left to the word-rate paths.
  logic [3:0][3:0] low_net;
  logic [3:0][3:0] word_low_net;
  logic [3:0][3:0] word_high_net;
  logic [3:0][4:0] word_net;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_net       <= '0;
      word_low_net  <= '0;
      word_high_net <= '0;
    end else if (half_valid) begin
      if (!half_high) begin
        low_net <= net;
      end else begin
        word_low_net  <= low_net;
        word_high_net <= net;
      end
    end
  end

  for (genvar k = 0; k < 4; k++) begin : net_sums
    assign word_net[k] = {word_low_net[k][3], word_low_net[k]} + {word_high_net[k][3], word_high_net[k]};
  end

  // A start or a register write can come in any cycle, so it waits for the next word.
  logic       start_pending;
  logic [7:0] write_pending;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_pending <= 1'b0;
      write_pending <= '0;
    end else begin
      start_pending <= start || (start_pending && !word);
      write_pending <= word ? 8'd0 : (write_pending | trim_write);
    end
  end

  // word-rate state
  logic [1:0]       phase;
  logic [2:0]       bit_index;
  logic [5:0]       words;
  logic [7:0][8:0]  ones;
  logic [3:0][16:0] score;
  logic [3:0]       gain_word;
  logic [16:0]      above_gain;
  logic             tracking;
  logic [3:0][16:0] score_next;
  logic [3:0]       step_up;
  logic [3:0]       step_down;
  logic [7:0][5:0]  written;
  logic [5:0]       trial;
  logic [7:0]       keep;
  logic [7:0][5:0]  kept;
  logic             counting;

  for (genvar k = 0; k < 4; k++) begin : scores
    assign score_next[k] = score[k] + {{12{word_net[k][4]}}, word_net[k]};
  end

  assign above_gain = '1 << gain_word;

  // Both thresholds are tested on the bits at and above the gain, without a compare.
  // A negative score is at or below -2^gain unless those bits are all ones and the bits
  // below are not all zero.
  for (genvar k = 0; k < 4; k++) begin : edge_steps
    assign step_up[k] = !score_next[k][16] && |(score_next[k] & above_gain);
    assign step_down[k] = score_next[k][16]
                        && (!(&(score_next[k] | ~above_gain)) || (score_next[k] & ~above_gain) == 17'd0);
  end

  // The sign bit is stored inverted, so every level bit resets to zero and the trim lines,
  // whose time after the clock is short, come from reset flip-flops.
  logic [7:0][5:0] stored;

  for (genvar k = 0; k < 8; k++) begin : stored_levels
    assign level[k] = stored[k] ^ 6'd32;
  end

  // written sign-magnitude code to level
  for (genvar k = 0; k < 8; k++) begin : written_levels
    assign written[k] = {~trim_value[k][5], trim_value[k][4:0] ^ {5{trim_value[k][5]}}};
  end

  // While the search runs, a level is the bits kept so far and the trial bit, so the kept
  // bits need no register of their own.
  assign trial = 6'd1 << bit_index;

  // a slicer reading mostly ones has its threshold below zero, so the trial bit stays
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      keep[k] = ones[k] > MAJORITY;
      kept[k] = keep[k] ? level[k] : (level[k] & ~trial);
    end
  end

  // The ones are counted every half while the search counts, outside the word-rate set.
  // The count starts as the word-rate state enters COUNT and ends as it leaves.
  assign counting = (phase == COUNT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones <= '0;
    end else if (word && phase == SETTLE && words == 6'd0) begin
      ones <= '0;
    end else if (counting && half_valid) begin
      for (int k = 0; k < 8; k++) ones[k] <= ones[k] + 9'(samples[k]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      bit_index  <= '0;
      words      <= '0;
      score      <= '0;
      gain_word  <= '0;
      tracking   <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      saturated  <= 1'b0;
      stored     <= '0;
    end else if (word) begin
      done       <= 1'b0;
      saturated  <= 1'b0;
      gain_word  <= gain;
      tracking   <= background;

      // foreground search
      case (phase)
        IDLE: begin
          if (start_pending) begin
            phase     <= SETTLE;
            bit_index <= 3'd5;
            words     <= 6'(FIRST_SETTLE_WORDS - 1);
            busy      <= 1'b1;
            stored    <= '0;
          end
        end
        SETTLE: begin
          if (words == 6'd0) begin
            phase <= COUNT;
            words <= 6'(COUNT_WORDS - 1);
          end else begin
            words <= words - 6'd1;
          end
        end
        COUNT: begin
          if (words == 6'd0) phase <= DECIDE;
          else               words <= words - 6'd1;
        end
        DECIDE: begin
          if (bit_index == 3'd0) begin
            phase <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
            for (int k = 0; k < 8; k++) stored[k] <= kept[k] ^ 6'd32;
            for (int k = 0; k < 8; k++)
              if ((keep[k] && level[k] == 6'd63) || (!keep[k] && (level[k] & ~trial) == 6'd0)) saturated <= 1'b1;
          end else begin
            phase     <= SETTLE;
            bit_index <= bit_index - 3'd1;
            words     <= 6'(SETTLE_WORDS - 1);
            for (int k = 0; k < 8; k++) stored[k] <= (kept[k] | (6'd1 << (bit_index - 3'd1))) ^ 6'd32;
          end
        end
        default: phase <= IDLE;
      endcase

      // background re-trim of the edge slicers
      if (phase == IDLE && tracking) begin
        for (int k = 0; k < 4; k++) begin
          if (step_up[k]) begin
            score[k] <= '0;
            if (level[k + 4] == 6'd63) saturated <= 1'b1;
            else stored[k + 4] <= (level[k + 4] + 6'd1) ^ 6'd32;
          end else if (step_down[k]) begin
            score[k] <= '0;
            if (level[k + 4] == 6'd0) saturated <= 1'b1;
            else stored[k + 4] <= (level[k + 4] - 6'd1) ^ 6'd32;
          end else begin
            score[k] <= score_next[k];
          end
        end
      end else if (!tracking) begin
        score <= '0;
      end

      // register writes override
      for (int k = 0; k < 8; k++)
        if (write_pending[k] || trim_write[k]) stored[k] <= written[k] ^ 6'd32;
    end
  end

endmodule
