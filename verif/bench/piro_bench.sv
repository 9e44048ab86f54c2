// Logic and lane model with an APB master and monitors for the C side
module piro_bench (
  input logic ck,
  input logic pclk,
  input logic rst_n
);

  // Lane to logic

  logic clk, limit;
  logic [15:0] data, edge_bits;

  // Logic to lane

  logic ana_rst, fast, cal;
  logic [3:0] ctle, ctle_b;
  logic [2:0] vga, vga_b;
  logic [3:0] dsel_even, dsel_even_b, dsel_odd, dsel_odd_b;
  logic [15:0] dweight, dweight_b;
  logic [3:0] esel_even, esel_even_b, esel_odd, esel_odd_b;
  logic [15:0] eweight, eweight_b;
  logic [7:0][4:0] trim_lvl;
  logic [7:0] trim_sign, trim_sign_b;
  logic [1:0][4:0] slice_lvl;
  logic [1:0] slice_sign_b;
  logic [6:0] edge_code, data_code;

  // Outputs

  logic [31:0] rx_word;
  logic word_clk, word_valid, lock, trained;
  logic [4:0] err_flags;

  // APB

  logic psel, penable, pwrite, pready;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;

  piro_logic logic_top (
    .rst_n, .clk, .data, .edge_bits, .limit,
    .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .rx_word, .word_clk, .word_valid, .lock, .trained, .err_flags,
    .ana_rst, .fast, .cal, .ctle, .ctle_b, .vga, .vga_b,
    .dsel_even, .dsel_even_b, .dsel_odd, .dsel_odd_b, .dweight, .dweight_b,
    .esel_even, .esel_even_b, .esel_odd, .esel_odd_b, .eweight, .eweight_b,
    .trim_lvl, .trim_sign, .trim_sign_b, .slice_lvl, .slice_sign_b,
    .edge_code_o(edge_code), .data_code_o(data_code)
  );

  piro_lane_model lane (
    .ck, .ana_rst, .fast, .cal, .ctle, .ctle_b, .vga, .vga_b,
    .dsel_even, .dsel_even_b, .dsel_odd, .dsel_odd_b, .dweight, .dweight_b,
    .esel_even, .esel_even_b, .esel_odd, .esel_odd_b, .eweight, .eweight_b,
    .trim_lvl, .trim_sign, .trim_sign_b, .slice_lvl, .slice_sign_b,
    .clk, .data, .edge_bits, .limit
  );

  // APB master: one transfer at a time, started from C

  typedef enum logic [1:0] {IDLE, SETUP, ACCESS} bus_state_t;
  bus_state_t bus_state;
  int bus_requests, bus_served;
  logic bus_write_flag;
  logic [7:0] bus_address;
  logic [31:0] bus_data, bus_read_data;

  always_ff @(posedge pclk) begin
    case (bus_state)
      IDLE: if (bus_requests != bus_served) begin
        psel <= 1;
        penable <= 0;
        pwrite <= bus_write_flag;
        paddr <= bus_address;
        pwdata <= bus_data;
        bus_state <= SETUP;
      end
      SETUP: begin
        penable <= 1;
        bus_state <= ACCESS;
      end
      ACCESS: if (pready) begin
        psel <= 0;
        penable <= 0;
        bus_read_data <= prdata;
        bus_served <= bus_requests;
        bus_state <= IDLE;
      end
      default: bus_state <= IDLE;
    endcase
  end

  initial begin
    bus_state = IDLE;
    bus_requests = 0;
    bus_served = 0;
    psel = 0;
    penable = 0;
    pwrite = 0;
    paddr = '0;
    pwdata = '0;
  end

  export "DPI-C" function bench_bus_start;
  export "DPI-C" function bench_bus_busy;
  export "DPI-C" function bench_bus_data;

  function automatic void bench_bus_start(int write, int address, int value);
    bus_write_flag = write != 0;
    bus_address = address[7:0];
    bus_data = value;
    bus_requests++;
  endfunction

  function automatic int bench_bus_busy();
    return bus_requests != bus_served ? 1 : 0;
  endfunction

  function automatic int bench_bus_data();
    return bus_read_data;
  endfunction

  // Monitor: a select changes only while its weight is zero

  logic [3:0] last_dsel_even, last_dsel_odd, last_esel_even, last_esel_odd;
  logic [15:0] last_dweight, last_eweight;
  logic monitor_primed;
  int select_faults;
  int select_changes;

  function automatic int select_fault(logic [3:0] even_before, logic [3:0] even_after, logic [3:0] odd_before,
                                      logic [3:0] odd_after, logic [15:0] weight_before, logic [15:0] weight_after);
    int faults = 0;
    if (even_before != even_after && weight_before != 16'hFFFF && weight_after != 16'hFFFF) faults++;
    if (odd_before != odd_after && weight_before != 16'h0000 && weight_after != 16'h0000) faults++;
    return faults;
  endfunction

  // the walk starts over from reset, while the divider is held
  always_ff @(negedge clk or posedge ana_rst) begin
    if (ana_rst) begin
      monitor_primed <= 0;
    end else begin
      if (monitor_primed) begin
        select_faults <= select_faults
                       + select_fault(last_dsel_even, dsel_even, last_dsel_odd, dsel_odd, last_dweight, dweight)
                       + select_fault(last_esel_even, esel_even, last_esel_odd, esel_odd, last_eweight, eweight);
        select_changes <= select_changes + int'(last_dsel_even != dsel_even) + int'(last_dsel_odd != dsel_odd)
                        + int'(last_esel_even != esel_even) + int'(last_esel_odd != esel_odd);
      end
      monitor_primed <= 1;
      last_dsel_even <= dsel_even;
      last_dsel_odd <= dsel_odd;
      last_dweight <= dweight;
      last_esel_even <= esel_even;
      last_esel_odd <= esel_odd;
      last_eweight <= eweight;
    end
  end

  // Monitor: edge code span over a window, unwrapped

  int code_low, code_high, code_now, code_samples;
  int window_requests, window_served;
  logic [6:0] last_edge_code;
  logic code_primed;

  always_ff @(posedge clk) begin
    if (code_primed) code_now <= code_now + ((int'(edge_code) - int'(last_edge_code) + 64) & 127) - 64;
    else code_now <= int'(edge_code);
    code_primed <= 1;
    last_edge_code <= edge_code;
  end

  always_ff @(negedge clk) begin
    bit restart;
    restart = code_samples == 0 || window_requests != window_served;
    if (restart || code_now < code_low) code_low <= code_now;
    if (restart || code_now > code_high) code_high <= code_now;
    code_samples <= restart ? 1 : code_samples + 1;
    window_served <= window_requests;
  end

  // Monitor: the probe offset on the slice lines. Each slice code must show the slice level of
  // the cycle before, moved by the probe offset (A up, B down, clamped) while a training probe
  // ran then, and 0 while cal was high. Every trim line must show its calibrated level.

  logic [7:0][5:0] trim_line;
  logic [1:0][5:0] slice_line;
  logic [5:0] last_slice;
  logic last_active, last_cal, offset_primed;
  logic [4:0] last_step;
  int probe_faults, probe_starts, probe_shown;
  logic probe_seen;

  for (genvar k = 0; k < 8; k++) begin : lines
    assign trim_line[k] = {~trim_sign[k], trim_lvl[k]};
  end

  for (genvar k = 0; k < 2; k++) begin : slice_lines
    assign slice_line[k] = {~slice_sign_b[k], slice_lvl[k]};
  end

  function automatic logic [5:0] probe_code(int dac, logic [5:0] level, logic [4:0] steps);
    int base = int'(signed'(level));
    int moved = dac == 0 ? base + int'(steps) : base - int'(steps);
    return moved > 31 ? 6'd31 : moved < -32 ? 6'h20 : 6'(moved);
  endfunction

  always_ff @(posedge clk) begin
    bit active, shown;
    logic [5:0] expected;
    active = logic_top.c_probe && logic_top.train_request;
    if (!logic_top.crst_n) begin
      offset_primed <= 0;
      last_active <= 0;
      last_cal <= 0;
    end else begin
      shown = 0;
      if (offset_primed) begin
        for (int k = 0; k < 2; k++) begin
          expected = last_cal ? 6'd0 : last_active ? probe_code(k, last_slice, last_step) : last_slice;
          if (slice_line[k] != expected) probe_faults <= probe_faults + 1;
          if (slice_line[k] != last_slice) shown = 1;
        end
      end
      for (int k = 0; k < 8; k++)
        if (trim_line[k] != logic_top.level[k]) probe_faults <= probe_faults + 1;
      if (active && !last_active) probe_starts <= probe_starts + 1;
      if (active && !last_active) probe_seen <= 0;
      else if (shown && active && !probe_seen) begin
        probe_seen <= 1;
        probe_shown <= probe_shown + 1;
      end
      offset_primed <= 1;
      last_active <= active;
      last_cal <= cal;
      last_slice <= logic_top.c_slice;
      last_step <= logic_top.c_probe_step;
    end
  end

  // Monitor: the first word after reset holds no half from the first cycle

  logic [15:0] halves[8];
  int half_count;
  int first_word_half;
  logic word_seen;

  always_ff @(posedge clk) begin
    if (!logic_top.crst_n) begin
      half_count <= 0;
      word_seen <= 0;
    end else begin
      if (half_count < 8) halves[half_count] <= data;
      half_count <= half_count + 1;
      if (word_valid && !word_seen) begin
        word_seen <= 1;
        first_word_half <= -1;
        for (int i = 0; i < 7; i++)
          if (rx_word == {halves[i + 1], halves[i]}) first_word_half <= i;
      end
    end
  end

  initial begin
    monitor_primed = 0;
    select_faults = 0;
    select_changes = 0;
    code_primed = 0;
    code_samples = 0;
    code_now = 0;
    half_count = 0;
    word_seen = 0;
    first_word_half = -2;
    probe_faults = 0;
    probe_starts = 0;
    probe_shown = 0;
    probe_seen = 1;
  end

  export "DPI-C" function bench_figure;
  export "DPI-C" function bench_code_window;

  function automatic void bench_code_window();
    window_requests++;
  endfunction

  // monitor figures and outputs for the C side; -1 for an unknown name
  function automatic int bench_figure(string name);
    case (name)
      "select_faults": return select_faults;
      "select_changes": return select_changes;
      "code_span": return code_high - code_low;
      "code_samples": return code_samples;
      "first_word_half": return !word_seen ? 0 : first_word_half < 0 ? 100 : first_word_half + 1;
      "lock": return int'(lock);
      "trained": return int'(trained);
      "err_flags": return int'(err_flags);
      "edge_code": return int'(edge_code);
      "data_code": return int'(data_code);
      "limit": return int'(limit);
      "word_valid": return int'(word_valid);
      "check_errors": return int'(logic_top.errors);
      "integral": return int'(logic_top.integral) + 32768;
      "trim4": return int'(logic_top.level[4]);
      "trim5": return int'(logic_top.level[5]);
      "trim6": return int'(logic_top.level[6]);
      "trim7": return int'(logic_top.level[7]);
      "probe_faults": return probe_faults;
      "probe_starts": return probe_starts;
      "probe_shown": return probe_shown;
      "line0": return int'(trim_line[0]);
      "line1": return int'(trim_line[1]);
      "line2": return int'(trim_line[2]);
      "line3": return int'(trim_line[3]);
      "line4": return int'(trim_line[4]);
      "line5": return int'(trim_line[5]);
      "line6": return int'(trim_line[6]);
      "line7": return int'(trim_line[7]);
      "level0": return int'(logic_top.level[0]);
      "level1": return int'(logic_top.level[1]);
      "level2": return int'(logic_top.level[2]);
      "level3": return int'(logic_top.level[3]);
      "level4": return int'(logic_top.level[4]);
      "level5": return int'(logic_top.level[5]);
      "level6": return int'(logic_top.level[6]);
      "level7": return int'(logic_top.level[7]);
      // slice codes and the slice register, offset by 32 so that none reads as unknown
      "slice_a": return int'(signed'(slice_line[0])) + 32;
      "slice_b": return int'(signed'(slice_line[1])) + 32;
      "slice_level": return int'(signed'(logic_top.c_slice)) + 32;
      "cal": return int'(cal);
      default: return -1;
    endcase
  endfunction

endmodule
