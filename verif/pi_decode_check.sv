// pi_step and pi_decode against the reference decode table, and the walk rule under random targets
`timescale 1ns / 1ps

module pi_decode_check;

  localparam int TARGETS = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [6:0]  target = 7'd0;
  wire  [6:0]  code;
  wire  [3:0]  sel_even, sel_even_b, sel_odd, sel_odd_b;
  wire  [15:0] weight, weight_b;
  wire         step_up, step_down;

  pi_step #(.RESET_CODE(7'd0)) direction (.clk, .rst_n, .target, .code, .up(step_up), .down(step_down));
  pi_decode #(.RESET_CODE(7'd0)) dut (.*);

  always #3.2 clk = ~clk;

  logic [3:0]  table_even [128];
  logic [3:0]  table_odd [128];
  logic [15:0] table_weight [128];
  int failures = 0;
  int seed = 7;

  // reference table: code, sel_even, sel_odd, weight in hex
  task automatic load_table();
    string path;
    int file;
    int code_read;
    int even_read;
    int odd_read;
    int weight_read;
    if (!$value$plusargs("table=%s", path)) begin
      $display("no +table= given");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("can't open %s", path);
      $fatal(1);
    end
    for (int i = 0; i < 128; i++) begin
      if ($fscanf(file, "%h %h %h %h", code_read, even_read, odd_read, weight_read) != 4 || code_read != i) begin
        $display("table line %0d unreadable", i);
        $fatal(1);
      end
      table_even[i] = 4'(even_read);
      table_odd[i] = 4'(odd_read);
      table_weight[i] = 16'(weight_read);
    end
    $fclose(file);
  endtask

  // walk rule, every cycle
  logic [6:0]  code_before;
  logic [3:0]  even_before;
  logic [3:0]  odd_before;
  logic [15:0] weight_before;
  logic        running = 1'b0;

  always @(posedge clk) begin
    #0.1;
    if (running) begin
      if (!(code == code_before || code == code_before + 7'd1 || code == code_before - 7'd1)) begin
        failures++;
        $display("code jumped %0d -> %0d", code_before, code);
      end
      if (sel_even != even_before && weight != 16'hffff && weight_before != 16'hffff) begin
        failures++;
        $display("sel_even changed at code %0d", code);
      end
      if (sel_odd != odd_before && weight != 16'h0000 && weight_before != 16'h0000) begin
        failures++;
        $display("sel_odd changed at code %0d", code);
      end
      if (sel_even_b != ~sel_even || sel_odd_b != ~sel_odd || weight_b != ~weight) begin
        failures++;
        $display("complement wrong at code %0d", code);
      end
    end
    code_before   = code;
    even_before   = sel_even;
    odd_before    = sel_odd;
    weight_before = weight;
  end

  // walk to a target and count the steps
  task automatic walk(input logic [6:0] to, output int steps);
    logic [6:0] from;
    from = code;
    @(negedge clk);
    target = to;
    steps = 0;
    while (code != to && steps < 200) begin
      @(negedge clk);
      steps++;
    end
  endtask

  initial begin
    int steps;
    int shortest;
    load_table();
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    running = 1'b1;

    // every code against the table, walking up and round
    for (int i = 0; i < 129; i++) begin
      walk(7'((i + 1) % 128), steps);
      if (sel_even != table_even[code] || sel_odd != table_odd[code] || weight != table_weight[code]) begin
        failures++;
        $display("code %0d decodes to %h %h %h, reference %h %h %h", code, sel_even, sel_odd, weight,
                 table_even[code], table_odd[code], table_weight[code]);
      end
    end

    // random targets, the shorter way round, a jump of three steps or more starting a cycle late
    for (int i = 0; i < TARGETS; i++) begin
      logic [6:0] to;
      logic [6:0] up;
      to = 7'($urandom(seed));
      seed++;
      up = to - code;
      shortest = (up <= 7'd64) ? int'(up) : 128 - int'(up);
      walk(to, steps);
      if (steps != shortest + (shortest >= 3 ? 1 : 0) && !(up == 7'd64)) begin
        failures++;
        $display("walk to %0d took %0d steps, shortest %0d", to, steps, shortest);
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
