// Closed-loop smoke test of piro_logic on a simple behavioural lane: bring-up to
// tracking, PRBS errors, probe, retrain, trims and the code dither in lock
`timescale 1ns / 1ps

module logic_smoke;

  localparam real UI_STEPS = 32.0;
  localparam real AMPLITUDE_MV = 60.0;
  localparam real RAMP_STEPS = 8.0;
  localparam real TRIM_STEP_MV = 2.0;
  localparam int  PATTERN_BITS = 1 << 20;

  logic                rst_n = 1'b0;
  logic                clk = 1'b0;
  logic [15:0]         data = '0;
  logic [15:0]         edge_bits = '0;
  logic                limit = 1'b0;
  logic                pclk = 1'b0;
  logic                psel = 1'b0;
  logic                penable = 1'b0;
  logic                pwrite = 1'b0;
  logic [7:0]          paddr = '0;
  logic [31:0]         pwdata = '0;
  wire  [31:0]         prdata;
  wire                 pready;
  wire  [31:0]         rx_word;
  wire                 word_clk;
  wire                 word_valid;
  wire                 lock;
  wire                 trained;
  wire  [4:0]          err_flags;
  wire                 ana_rst;
  wire                 fast;
  wire                 cal;
  wire  [3:0]          ctle, ctle_b;
  wire  [2:0]          vga, vga_b;
  wire  [3:0]          dsel_even, dsel_even_b, dsel_odd, dsel_odd_b;
  wire  [15:0]         dweight, dweight_b;
  wire  [3:0]          esel_even, esel_even_b, esel_odd, esel_odd_b;
  wire  [15:0]         eweight, eweight_b;
  wire  [7:0][4:0]     trim_lvl;
  wire  [7:0]          trim_sign, trim_sign_b;
  wire  [1:0][4:0]     slice_lvl;
  wire  [1:0]          slice_sign_b;
  wire  [6:0]          edge_code_o, data_code_o;

  piro_logic dut (.*);

  always #3.2 clk = ~clk;
  always #10 pclk = ~pclk;

  // lane
  real    ppm = 100.0;
  real    jitter_steps = 1.5;
  real    noise_mv = 3.0;
  real    phase0 = -40.0;
  real    offset_mv [8];
  logic   pattern [PATTERN_BITS];
  longint slot = 0;
  longint edge_unwrapped = 0;
  longint data_unwrapped = 16;
  logic [6:0] edge_last = 0;
  logic [6:0] data_last = 16;
  logic [15:0] data_pipe [2];
  logic [15:0] edge_pipe [2];
  int seed = 11;
  int failures = 0;

  function automatic real gauss();
    real u1;
    real u2;
    u1 = ($urandom(seed) % 1000000 + 1) / 1000001.0;
    u2 = ($urandom(seed) % 1000000) / 1000000.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endfunction

  function automatic real level(input longint index);
    return pattern[index % PATTERN_BITS] ? AMPLITUDE_MV : -AMPLITUDE_MV;
  endfunction

  // slicer input difference at a time in steps
  function automatic real signal(input real time_steps);
    real    bit_steps;
    real    position;
    longint index;
    bit_steps = UI_STEPS / (1.0 + ppm * 1e-6);
    index = longint'($floor((time_steps - phase0) / bit_steps));
    position = (time_steps - phase0) - index * bit_steps;
    if (position < RAMP_STEPS)
      return (level(index - 1) + level(index)) / 2.0 + (level(index) - level(index - 1)) / 2.0 * position / RAMP_STEPS;
    if (position > bit_steps - RAMP_STEPS)
      return (level(index) + level(index + 1)) / 2.0 + (level(index + 1) - level(index)) / 2.0 * (position - bit_steps) / RAMP_STEPS;
    return level(index);
  endfunction

  function automatic real threshold(input int slicer);
    real value;
    value = trim_lvl[slicer] + 0.5;
    if (trim_sign[slicer]) value = -(31.0 - trim_lvl[slicer] + 0.5);
    else value = trim_lvl[slicer] + 0.5;
    return offset_mv[slicer] + TRIM_STEP_MV * value;
  endfunction

  // samples of one clk cycle, delivered two cycles later as the deserializer does
  always @(posedge clk) begin
    logic [15:0] d;
    logic [15:0] e;
    if (ana_rst !== 1'b0) begin
      data <= '0;
      edge_bits <= '0;
      edge_unwrapped = 0;
      data_unwrapped = 16;
      edge_last = 7'd0;
      data_last = 7'd16;
    end else begin
      edge_unwrapped = edge_unwrapped + (edge_code_o == edge_last + 7'd1 ? 1 : edge_code_o == edge_last - 7'd1 ? -1 : 0);
      data_unwrapped = data_unwrapped + (data_code_o == data_last + 7'd1 ? 1 : data_code_o == data_last - 7'd1 ? -1 : 0);
      edge_last = edge_code_o;
      data_last = data_code_o;
      for (int i = 0; i < 16; i++) begin
        real td;
        real te;
        td = (slot + i) * UI_STEPS + data_unwrapped + jitter_steps * gauss();
        te = (slot + i) * UI_STEPS + edge_unwrapped + jitter_steps * gauss();
        if (cal) begin
          d[i] = (0.0 > threshold(i % 4) + noise_mv * gauss());
          e[i] = (0.0 > threshold(4 + i % 4) + noise_mv * gauss());
        end else begin
          d[i] = signal(td) > threshold(i % 4) + noise_mv * gauss();
          e[i] = signal(te) > threshold(4 + i % 4) + noise_mv * gauss();
        end
      end
      slot = slot + 16;
      data_pipe[0] <= d;
      edge_pipe[0] <= e;
      data_pipe[1] <= data_pipe[0];
      edge_pipe[1] <= edge_pipe[0];
      data <= data_pipe[0];
      edge_bits <= edge_pipe[0];
    end
  end

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= address; pwdata <= value;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    value = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic wait_state(input int state, input int limit_us, output logic reached);
    logic [31:0] status;
    reached = 1'b0;
    for (int i = 0; i < limit_us * 10; i++) begin
      apb_read(8'h08, status);
      if (status[3:0] == state) begin
        reached = 1'b1;
        return;
      end
      #40;
    end
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  // trace of the loop with +trace
  int trace_count = 0;
  always @(posedge clk) begin
    if ($test$plusargs("trace") && dut.cdr_enable && dut.vote_strobe && trace_count < 400) begin
      trace_count++;
      $display("trace vote %0d target %0d code %0d integral %0d unwrapped %0d", dut.vote, dut.loop_filter.phase_next,
               edge_code_o, dut.integral, edge_unwrapped);
    end
  end

  // code dither in lock
  real edge_min;
  real edge_max;
  logic watch = 1'b0;
  real relative;
  real relative_sum;
  int  relative_count;
  always @(posedge clk) begin
    // edge code against the drifting bit boundaries
    relative = edge_unwrapped + slot * UI_STEPS * (ppm * 1e-6 / (1.0 + ppm * 1e-6));
    if (watch) begin
      if (relative < edge_min) edge_min = relative;
      if (relative > edge_max) edge_max = relative;
      relative_sum = relative_sum + relative;
      relative_count++;
    end
  end

  initial begin
    logic [31:0] value;
    logic [31:0] errors;
    logic [31:0] bits;
    logic        reached;
    logic [30:0] state;
    real         residual;
    real         probe_start;
    int          ki = 6;

    if ($value$plusargs("jitter=%f", jitter_steps)) $display("     jitter %f steps rms", jitter_steps);
    if ($value$plusargs("noise=%f", noise_mv)) $display("     noise %f mV rms", noise_mv);
    if ($value$plusargs("ppm=%f", ppm)) $display("     frequency offset %f ppm", ppm);

    // PRBS7 pattern from all ones
    state = '1;
    for (int i = 0; i < PATTERN_BITS; i++) begin
      pattern[i] = state[6] ^ state[5];
      state = {state[29:0], pattern[i]};
    end
    for (int k = 0; k < 8; k++) offset_mv[k] = 12.0 * gauss();
    offset_mv[5] = 25.0;

    repeat (5) @(posedge pclk);
    rst_n = 1'b1;

    apb_read(8'h00, value);
    check(value == 32'h5049524f, "ID reads 0x5049524F");
    if ($value$plusargs("ki=%d", ki)) apb_write(8'h14, {16'd0, 1'b0, 1'b0, 7'd16, 4'(ki), 3'd0});
    apb_read(8'h2c, value);
    check(value == 32'h28281402, "TIMEOUT_A reset value");

    wait_state(4, 60, reached);
    check(reached, "reached CDR_ACQUIRE");
    for (int k = 0; k < 8; k++) begin
      residual = threshold(k);
      $display("     slicer %0d offset %6.2f mV trim %2h residual %6.2f mV", k, offset_mv[k],
               {trim_sign[k], trim_lvl[k]}, residual);
      check(residual < 2.5 && residual > -2.5, $sformatf("slicer %0d trimmed within 2.5 mV", k));
    end

    wait_state(6, 100, reached);
    check(reached, "reached TRAIN");
    apb_read(8'h08, value);
    check(value[6] && value[4], "train_request and lock in STATUS");
    apb_write(8'h04, 32'h1);
    wait_state(8, 20, reached);
    check(reached, "reached TRACK");
    #100;
    check(trained && lock, "trained and lock");
    check(err_flags == 5'd0, $sformatf("no error flags (%b)", err_flags));

    // errors over a fixed span
    apb_write(8'h1c, 32'h3);
    #20000;
    apb_read(8'h20, errors);
    apb_read(8'h24, bits);
    $display("     errors %0d bits %0d", errors, bits);
    check(errors == 0 && bits > 32'd40000, "no errors over 20 us");

    // Dither in lock. The bench takes a code one cycle after the lane would, so its loop
    // latency is 3.5 words and the limit is (2 x 3.5 + 1) steps and one for the drift.
    edge_min = relative;
    edge_max = edge_min;
    watch = 1'b1;
    #20000;
    watch = 1'b0;
    $display("     edge code peak to peak %0.1f in lock, Kp = 1", edge_max - edge_min);
    if (jitter_steps == 0.0 && noise_mv == 0.0)
      check(edge_max - edge_min <= 9.0, "dither within (2 x 3.5 + 1) steps and one for the drift");

    // Probe: data offset 14 steps out for 1 us. The mean edge code over the probe must
    // stay within 2 steps of its mean over the microsecond before.
    relative_sum = 0.0;
    relative_count = 0;
    watch = 1'b1;
    #1000;
    probe_start = relative_sum / relative_count;
    relative_sum = 0.0;
    relative_count = 0;
    apb_write(8'h14, {16'd0, 1'b0, 1'b1, 7'd30, 4'(ki), 3'd0});
    #1000;
    watch = 1'b0;
    $display("     mean edge code moved %0.1f steps during the probe", relative_sum / relative_count - probe_start);
    check(relative_sum / relative_count - probe_start <= 2.0 && relative_sum / relative_count - probe_start >= -2.0,
          "edge code held within 2 steps during the probe");
    apb_write(8'h14, {16'd0, 1'b0, 1'b0, 7'd16, 4'(ki), 3'd0});
    #3000;

    // background trim follows a drifting edge slicer
    begin : background_step
      real earlier;
      real later;
      earlier = threshold(5);
      offset_mv[5] = offset_mv[5] + 6.0;
      #30000;
      later = threshold(5);
      $display("     slicer 5 residual %0.2f mV, after a 6 mV step and 30 us %0.2f mV", earlier, later);
      check(later < 2.5 && later > -2.5, "background trim follows an edge slicer");
    end

    // retrain
    apb_write(8'h04, 32'h4);
    wait_state(6, 10, reached);
    check(reached, "retrain goes back to TRAIN");
    apb_write(8'h04, 32'h2);
    wait_state(8, 20, reached);
    #200;
    apb_read(8'h08, value);
    check(reached && !value[5] && value[10], "failed training leaves trained low and raises flag 3");
    apb_read(8'h60, value);
    check(value == 1, "one retrain counted");
    apb_write(8'h0c, 32'h1f);
    #500;
    check(err_flags == 5'd0, "flags cleared");

    // trim write
    apb_write(8'h44, 32'h25);
    #500;
    apb_read(8'h44, value);
    check(value == 32'h25, "trim write reads back");

    // soft reset restarts bring-up
    apb_write(8'h04, 32'h20);
    #2000;
    apb_read(8'h08, value);
    check(value[3:0] <= 4'd2, $sformatf("soft reset restarts bring-up (state %0d)", value[3:0]));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
