// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) checker. Out of sync it predicts each
// word from the 31 bits received before it, which it keeps in its generator. After four
// clean words in a row it compares against the free-running generator, so a line error
// counts once, and two words in a row with more than eight errors drop the sync.
module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        word_strobe,
  input  logic        prbs31,
  input  logic        active,
  input  logic        clear,
  output logic        synced,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  localparam int SYNC_WORDS = 4;
  localparam int LOSS_WORDS = 2;
  localparam logic [5:0] LOSS_ERRORS = 6'd8;

  // State bit 0 is the newest bit, as in the Fibonacci register of the reference. The
  // generator starts from all ones, as the benches' sources do.
  logic [30:0] generator;
  logic [30:0] history_next;
  logic [31:0] expected;
  logic [30:0] advanced;
  logic [31:0] mismatch;
  logic        mismatch_valid;
  logic        history_valid;
  logic [5:0]  mismatch_count;
  logic [2:0]  clean_words;
  logic [1:0]  bad_words;

  always_comb begin
    for (int j = 0; j < 31; j++) history_next[j] = word[31 - j];
  end

  // The polynomial is taken once a word, so the prediction's path starts at a word-rate
  // register.
  logic long_pattern;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           long_pattern <= 1'b0;
    else if (word_strobe) long_pattern <= prbs31;
  end

  // 32 steps of the register, word[0] first
  always_comb begin
    logic [30:0] state;
    logic        next;
    state = generator;
    for (int i = 0; i < 32; i++) begin
      if (long_pattern) next = state[30] ^ state[27];
      else        next = state[6] ^ state[5];
      expected[i] = next;
      state = {state[29:0], next};
    end
    advanced = state;
  end

  // All zeros is the lock-up state of both generators, and a slicer whose threshold lies above
  // the whole signal gives nothing else. A word predicted from it therefore counts as 32
  // errors, or the vertical scan would read such a threshold as clean.
  logic lockup;

  assign lockup = long_pattern ? generator == 31'd0 : generator[6:0] == 7'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      generator      <= '1;
      history_valid  <= 1'b0;
      mismatch       <= '0;
      mismatch_valid <= 1'b0;
    end else begin
      if (word_strobe) begin
        history_valid  <= 1'b1;
        generator      <= synced ? advanced : history_next;
        mismatch       <= lockup ? '1 : expected ^ word;
        mismatch_valid <= history_valid;
      end
    end
  end

  logic [5:0] mismatch_ones;
  logic       count_valid;
  logic       clear_pending;

  // the count of a word is registered before it is added
  popcount #(.WIDTH(32)) mismatch_counter (.bits(mismatch), .count(mismatch_ones));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mismatch_count <= '0;
      count_valid    <= 1'b0;
    end else if (word_strobe) begin
      mismatch_count <= mismatch_ones;
      count_valid    <= mismatch_valid;
    end
  end

  // A clear can come in any cycle, so it waits for the next word.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) clear_pending <= 1'b0;
    else        clear_pending <= word_strobe ? 1'b0 : (clear_pending | clear);
  end

  // saturating sums
  logic [32:0] errors_sum;
  logic [32:0] bits_sum;

  assign errors_sum = {1'b0, errors} + 33'(mismatch_count);
  assign bits_sum = {1'b0, bits} + 33'd32;

  // sync and counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      synced      <= 1'b0;
      clean_words <= '0;
      bad_words   <= '0;
      errors      <= '0;
      bits        <= '0;
    end else if (word_strobe) begin
      if (!active) begin
        synced      <= 1'b0;
        clean_words <= '0;
        bad_words   <= '0;
      end else if (count_valid) begin
        if (!synced) begin
          if (mismatch_count != 6'd0) clean_words <= '0;
          else if (clean_words == 3'(SYNC_WORDS - 1)) synced <= 1'b1;
          else clean_words <= clean_words + 3'd1;
        end else begin
          clean_words <= '0;
          if (mismatch_count <= LOSS_ERRORS) bad_words <= '0;
          else if (bad_words == 2'(LOSS_WORDS - 1)) begin
            synced    <= 1'b0;
            bad_words <= '0;
          end else bad_words <= bad_words + 2'd1;
        end
      end

      if (clear || clear_pending) begin
        errors <= '0;
        bits   <= '0;
      end else if (active && count_valid) begin
        errors <= errors_sum[32] ? '1 : errors_sum[31:0];
        bits   <= bits_sum[32] ? '1 : bits_sum[31:0];
      end
    end
  end

endmodule
