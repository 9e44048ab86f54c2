// prbs checker against the reference sequences: sync, no errors, one error counted once
`timescale 1ns / 1ps

module prbs_check;

  localparam int WORDS = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word = '0;
  logic        word_strobe = 1'b0;
  logic        prbs31 = 1'b0;
  logic        active = 1'b1;
  logic        clear = 1'b0;
  wire         synced;
  wire  [31:0] errors;
  wire  [31:0] bits;

  prbs dut (.*);

  always #3.2 clk = ~clk;

  int failures = 0;

  // reference register: bit 0 newest, new bit from the taps, all ones at the start
  task automatic run(input bit long_pattern, input int error_word);
    logic [30:0] state;
    logic        next;
    state = '1;
    prbs31 = long_pattern;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    // two words beyond the last flush the checker's count and sum stages
    for (int w = 0; w < WORDS + 2; w++) begin
      for (int i = 0; i < 32; i++) begin
        next = long_pattern ? state[30] ^ state[27] : state[6] ^ state[5];
        word[i] = next;
        state = {state[29:0], next};
      end
      if (w == error_word) word[5] = ~word[5];
      if (w == 20) begin
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
      end
      word_strobe = 1'b1;
      @(negedge clk);
      word_strobe = 1'b0;
      @(negedge clk);
    end
    repeat (4) @(negedge clk);
    if (!synced) begin
      failures++;
      $display("PRBS%0d: not synced", long_pattern ? 31 : 7);
    end
    if (errors != (error_word > 20 ? 1 : 0)) begin
      failures++;
      $display("PRBS%0d: %0d errors counted", long_pattern ? 31 : 7, errors);
    end
    if (bits != 32 * (WORDS - 19)) begin
      failures++;
      $display("PRBS%0d: %0d bits counted", long_pattern ? 31 : 7, bits);
    end
  endtask

  initial begin
    run(1'b0, -1);
    run(1'b0, 200);
    run(1'b1, -1);
    run(1'b1, 200);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
