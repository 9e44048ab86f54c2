// Real-number model of the analog lane at bit level.
// The photocurrent, less the DCOC sink, is stepped through the front end, the CTLE's input polynomial,
// the CTLE and the three VGA stages at 64 points a bit. Every word the output is read at each of the
// 32 slicer instants, compressed, and compared with each slicer's threshold plus noise. The instants
// come from the fitted clock path and interpolator table at the codes read back from the select and
// weight lines, so a code means the same instant here and on the transistors.
module piro_lane_model
  import piro_params::*;
  import piro_pulse::*;
  import piro_random::*;
(
  input  logic            ck,
  input  logic            ana_rst,
  input  logic            fast,
  input  logic            cal,
  input  logic [3:0]      ctle,
  input  logic [3:0]      ctle_b,
  input  logic [2:0]      vga,
  input  logic [2:0]      vga_b,
  input  logic [3:0]      dsel_even,
  input  logic [3:0]      dsel_even_b,
  input  logic [3:0]      dsel_odd,
  input  logic [3:0]      dsel_odd_b,
  input  logic [15:0]     dweight,
  input  logic [15:0]     dweight_b,
  input  logic [3:0]      esel_even,
  input  logic [3:0]      esel_even_b,
  input  logic [3:0]      esel_odd,
  input  logic [3:0]      esel_odd_b,
  input  logic [15:0]     eweight,
  input  logic [15:0]     eweight_b,
  input  logic [7:0][4:0] trim_lvl,
  input  logic [7:0]      trim_sign,
  input  logic [7:0]      trim_sign_b,
  input  logic [1:0][4:0] slice_lvl,
  input  logic [1:0]      slice_sign_b,
  output logic            clk,
  output logic [15:0]     data,
  output logic [15:0]     edge_bits,
  output logic            limit
);

  localparam int KEPT_BITS = 256;
  localparam int EYE_TAIL = 8;
  localparam int LEAD_IN = 16;
  localparam int PERIOD = 127;

  // Parameters and drift

  lane_params files[$];
  real positions[$];
  lane_params p;

  // Stimulus

  real bit_rate;
  real ppm;
  real iph_pp_ua;
  real iph_avg_ua;
  real ui_ps;
  real tck_ps;
  int pattern;
  longint unsigned prbs_state;
  longint newest;
  longint anchor_bit;
  real anchor_ps;

  // Case overrides on top of the fitted values
  real offset_shift_mv[SLICERS];
  real noise_override_mv;
  real trim_step_override_mv;
  real ctle_clip_mv[CTLE_CODES];
  real slice_step_override_mv;
  real jitter_override_ps;
  real ctle_skew_ps[CTLE_CODES];

  // Levels of each data slicer in the last model_eye, V
  real eye_one_low[4];
  real eye_zero_high[4];
  real eye_sum[4];
  int eye_count[4];

  // State of the lane

  chain path;
  real kept_v[KEPT_BITS * RESOLUTION];
  int path_ctle;
  int path_vga;
  bit path_stale;
  real sink_ua;
  longint cycle;
  int data_unwrapped;
  int edge_unwrapped;
  bit codes_read;
  int line_faults;
  gaussian random_source;
  bit clock_enable;

  // Plusargs and files

  function automatic real plus_real(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic void stop(string message);
    $display("error: model: %s", message);
    $fatal(1, "model stopped");
  endfunction

  function automatic void load(string list);
    int start = 0;
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list.getc(i) == ",") begin
        lane_params file = new;
        if (i == start) stop("empty name in +params");
        if (!file.read(list.substr(start, i - 1))) stop(file.error);
        files.push_back(file);
        start = i + 1;
      end
    end

    // Position of each file along the soak's sweep, cold and low supply at 0. It is rounded to
    // 1e-6 because (1.89 - 1.71) / 0.18 falls just short of 1 in floating point, and the -40 C,
    // 1.89 V file then sat a hair before the 105 C, 1.71 V one instead of being averaged with it.
    foreach (files[i])
      positions.push_back($floor(1e6 * ((files[i].temp_c + 40.0) / 145.0 + (files[i].vdd_v - 1.71) / 0.18) / 2.0
                                 + 0.5) / 1e6);
  endfunction

  // Blends the files at sweep position s in 0..1; files at one position are averaged first
  function automatic void set_sweep(real s);
    real below = -1e9, above = 1e9;
    lane_params low, high, next;
    int low_count = 0, high_count = 0;
    foreach (positions[i]) begin
      if (positions[i] <= s && positions[i] > below) below = positions[i];
      if (positions[i] >= s && positions[i] < above) above = positions[i];
    end
    if (below < -1e8) below = above;
    if (above > 1e8) above = below;
    foreach (files[i]) begin
      if (positions[i] == below) begin
        if (low_count == 0) low = files[i];
        else begin
          next = new;
          if (!next.blend(low, files[i], 1.0 / (low_count + 1))) stop(next.error);
          low = next;
        end
        low_count++;
      end
      if (positions[i] == above) begin
        if (high_count == 0) high = files[i];
        else begin
          next = new;
          if (!next.blend(high, files[i], 1.0 / (high_count + 1))) stop(next.error);
          high = next;
        end
        high_count++;
      end
    end
    next = new;
    if (!next.blend(low, high, above > below ? (s - below) / (above - below) : 0.0)) stop(next.error);
    p = next;
    path_stale = 1;
  endfunction

  // Data source

  function automatic void set_timing(real new_ppm);
    ppm = new_ppm;
    anchor_ps = bit_start(newest + 1);
    anchor_bit = newest + 1;
    ui_ps = 1e12 / (bit_rate * (1.0 + ppm * 1e-6));
    path_stale = 1;
  endfunction

  // Exactly four bits a clock cycle from now on, with the bits starting at start_ps + k UI
  function automatic void align(real start_ps);
    real next = bit_start(newest + 1);
    ppm = 0.0;
    ui_ps = tck_ps / 4.0;
    anchor_bit = newest + 1;
    anchor_ps = start_ps + $ceil((next - start_ps) / ui_ps) * ui_ps;
    path_stale = 1;
  endfunction

  function automatic real bit_start(longint n);
    return anchor_ps + (n - anchor_bit) * ui_ps;
  endfunction

  function automatic int next_bit();
    bit value;
    case (pattern)
      7: begin
        value = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[62:0], value} & 64'h7F;
      end
      31: begin
        value = prbs_state[30] ^ prbs_state[27];
        prbs_state = {prbs_state[62:0], value} & 64'h7FFF_FFFF;
      end
      default: stop($sformatf("no PRBS%0d pattern", pattern));
    endcase
    return value ? 1 : -1;
  endfunction

  function automatic void set_pattern(int kind);
    pattern = kind;
    prbs_state = 64'hFFFF_FFFF;
  endfunction

  // bits up to n through the chain; the DCOC sink integrates the output over each bit
  function automatic void extend(longint n);
    real dc_ohm = p.dc_gain_ohm(ctle_code(), vga_code());
    real corner_hz = dc_ohm * (fast ? p.dcoc_fast_hz_per_ohm : p.dcoc_track_hz_per_ohm);
    real alpha = 6.283185307179586 * corner_hz * ui_ps * 1e-12;
    refresh_path();
    while (newest < n) begin
      int a = next_bit();
      real current_a = (a * iph_pp_ua / 2.0 + iph_avg_ua - sink_ua) * 1e-6;
      real sensed_v = 0.0;
      newest++;
      for (int k = 0; k < RESOLUTION; k++) begin
        real v = path.step(current_a);
        kept_v[(newest % KEPT_BITS) * RESOLUTION + k] = v;
        sensed_v += compressed_v(v, vga_code()) / RESOLUTION;
      end
      sink_ua += alpha * 1e6 * sensed_v / dc_ohm;
      if (sink_ua < p.dcoc_low_ua) sink_ua = p.dcoc_low_ua;
      if (sink_ua > p.dcoc_high_ua) sink_ua = p.dcoc_high_ua;
    end
  endfunction

  // Codes read back from the lines

  function automatic int ctle_code();
    return int'(ctle);
  endfunction

  function automatic int vga_code();
    return int'(vga);
  endfunction

  function automatic int one_hot(logic [3:0] select);
    case (select)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // inverse of the interpolator decode; -1 for lines that no code gives
  function automatic int pi_code(logic [3:0] even, logic [3:0] odd, logic [15:0] weight);
    int e = one_hot(even), o = one_hot(odd), units = $countones(weight);
    if (e < 0 || o < 0 || weight != (16'hFFFF >> (16 - units))) return -1;
    if (e == o && units < 16) return 32 * e + units;
    if (e == (o + 1) % 4 && units > 0) return 32 * o + 16 + (16 - units);
    return -1;
  endfunction

  function automatic real trim_value(int slicer);
    logic [4:0] magnitude = trim_lvl[slicer] ^ {5{trim_sign[slicer]}};
    return p.trim_value({trim_sign[slicer], magnitude});
  endfunction

  // slice level of a data slicer's DAC, A for d0 and d2, B for d1 and d3
  function automatic int slice_level(int slicer);
    logic [5:0] code = {~slice_sign_b[slicer % 2], slice_lvl[slicer % 2]};
    return int'(signed'(code));
  endfunction

  // The edge slicers' slice gates sit at the DAC's zero-shift point, so only the data slicers move.
  function automatic real threshold_mv(int slicer);
    real trim_step = trim_step_override_mv > 0 ? trim_step_override_mv : p.trim_step_mv;
    real slice_step = slice_step_override_mv > 0 ? slice_step_override_mv : p.slice_step_mv;
    real value = p.slicer_offset_mv[slicer] + offset_shift_mv[slicer] + trim_step * trim_value(slicer);
    if (slicer < 4) value += slice_step * (real'(slice_level(slicer)) + 0.5);
    return value;
  endfunction

  function automatic bit lines_complement();
    return ctle_b == ~ctle && vga_b == ~vga && dsel_even_b == ~dsel_even && dsel_odd_b == ~dsel_odd
        && dweight_b == ~dweight && esel_even_b == ~esel_even && esel_odd_b == ~esel_odd
        && eweight_b == ~eweight && trim_sign_b == ~trim_sign;
  endfunction

  function automatic int unwrap(int unwrapped, int code);
    int step = ((code - (unwrapped & 127) + 64) & 127) - 64;
    return unwrapped + step;
  endfunction

  // Signal

  function automatic void refresh_path();
    if (path_stale || path_ctle != ctle_code() || path_vga != vga_code()) begin
      if (!path.configure(p, ctle_code(), vga_code(), ui_ps / RESOLUTION)) stop(path.error);
      path_ctle = ctle_code();
      path_vga = vga_code();
      path_stale = 0;
    end
  endfunction

  // in_p - in_n at time t_ps before the output limit, V; nothing before the first bit
  function automatic real chain_v(real t_ps);
    real position = (t_ps - p.data_delay_ps - anchor_ps) / ui_ps;
    longint n = anchor_bit + longint'($floor(position));
    real point = (position - $floor(position)) * RESOLUTION;
    int index = int'($floor(point));
    real w = point - index;
    longint first = n * RESOLUTION + index;
    if (n < 0) return 0.0;
    extend(n + 1);
    if (newest - n >= KEPT_BITS - 1) stop($sformatf("an instant falls %0d bits behind the newest bit", newest - n));
    return kept_v[first % (KEPT_BITS * RESOLUTION)] * (1.0 - w)
           + kept_v[(first + 1) % (KEPT_BITS * RESOLUTION)] * w;
  endfunction

  function automatic real compressed_v(real linear, int vga_at);
    return p.compression_v[vga_at] * $tanh(linear / p.compression_v[vga_at]);
  endfunction

  // Instants

  // slicer 0..3 data, 4..7 edge, in PI cycle c at an unwrapped code u, without jitter
  function automatic real instant_ps(longint c, int u, int slicer, int ctle_at);
    real turns = $floor(real'(u) / 128.0);
    real skew = slicer < 4 ? ctle_skew_ps[ctle_at] : 0.0;
    return (real'(c) + turns) * tck_ps + p.clock_delay_ps + p.pi_table_ps[u & 127] + (slicer % 4) * tck_ps / 4.0
           + p.slicer_skew_ps[slicer] + skew;
  endfunction

  function automatic bit decide(int slicer, real t_ps);
    real noise = noise_override_mv >= 0 ? noise_override_mv : p.noise_mv_rms;
    real v_mv = p.slicer_noise_mv_rms * random_source.normal();
    if (!cal) begin
      real signal_mv = 1e3 * compressed_v(chain_v(t_ps), vga_code());
      real clip_mv = ctle_clip_mv[ctle_code()];
      if (slicer < 4 && clip_mv > 0) signal_mv = signal_mv > clip_mv ? clip_mv : signal_mv < -clip_mv ? -clip_mv : signal_mv;
      v_mv += signal_mv + noise * random_source.normal();
    end
    return v_mv > threshold_mv(slicer);
  endfunction

  function automatic real jitter_ps();
    real rms = jitter_override_ps >= 0 ? jitter_override_ps : p.jitter_ps_rms;
    return rms * random_source.normal();
  endfunction

  // One word: four PI cycles of the four data and four edge slicers
  task automatic word();
    int data_code = pi_code(dsel_even, dsel_odd, dweight);
    int edge_code = pi_code(esel_even, esel_odd, eweight);
    logic [15:0] d, e;
    if (!lines_complement() || data_code < 0 || edge_code < 0) line_faults++;
    if (data_code >= 0 && edge_code >= 0) begin
      if (!codes_read) begin
        data_unwrapped = data_code;
        edge_unwrapped = edge_code;
        codes_read = 1;
      end
      data_unwrapped = unwrap(data_unwrapped, data_code);
      edge_unwrapped = unwrap(edge_unwrapped, edge_code);
    end
    for (int q = 0; q < 4; q++)
      for (int k = 0; k < 4; k++) begin
        e[4 * q + k] = decide(4 + k, instant_ps(cycle + q, edge_unwrapped, 4 + k, ctle_code()) + jitter_ps());
        d[4 * q + k] = decide(k, instant_ps(cycle + q, data_unwrapped, k, ctle_code()) + jitter_ps());
      end
    data <= d;
    edge_bits <= e;
    limit <= sink_ua <= p.dcoc_low_ua || sink_ua >= p.dcoc_high_ua;
  endtask

  // The divider holds its output while ana_rst is high; the bench clocks keep running.
  always_ff @(negedge ck) clock_enable <= !ana_rst;
  assign clk = ck & clock_enable;

  always_ff @(negedge ck) begin
    if (clock_enable) word();
    cycle <= cycle + 4;
  end

  initial begin
    string list;
    int seed = 1;
    if (!$value$plusargs("params=%s", list)) stop("no +params=FILE[,FILE...]");
    load(list);
    void'($value$plusargs("seed=%d", seed));
    random_source = new(longint'(seed));
    path = new;
    set_sweep(0.0);
    bit_rate = plus_real("bit_rate", p.bit_rate);
    iph_pp_ua = 1e6 * plus_real("iph_pp", 100e-6);
    iph_avg_ua = 1e6 * plus_real("iph_avg", 70e-6);
    tck_ps = 4e12 / bit_rate;
    newest = -1;
    anchor_bit = 0;
    anchor_ps = 0.0;
    ui_ps = tck_ps / 4.0;
    set_timing(plus_real("ppm", 100.0));
    set_pattern(7);
    sink_ua = iph_avg_ua;
    foreach (offset_shift_mv[i]) offset_shift_mv[i] = 0.0;
    foreach (ctle_skew_ps[i]) ctle_skew_ps[i] = 0.0;
    foreach (ctle_clip_mv[i]) ctle_clip_mv[i] = -1;
    noise_override_mv = -1;
    jitter_override_ps = -1;
    trim_step_override_mv = -1;
    slice_step_override_mv = -1;
    cycle = 0;
    codes_read = 0;
    line_faults = 0;
    clock_enable = 0;
    data = '0;
    edge_bits = '0;
    limit = 0;
  end

  // Control from the bench

  export "DPI-C" function model_set_ppm;
  export "DPI-C" function model_align;
  export "DPI-C" function model_set_pattern;
  export "DPI-C" function model_set_sweep;
  export "DPI-C" function model_set_current;
  export "DPI-C" function model_shift_offset;
  export "DPI-C" function model_set_noise;
  export "DPI-C" function model_set_ctle_skew;
  export "DPI-C" function model_set_steps;
  export "DPI-C" function model_set_ctle_clip;
  export "DPI-C" function model_threshold;
  export "DPI-C" function model_figure;
  export "DPI-C" function model_eye;
  export "DPI-C" function model_eye_slicer;

  function automatic void model_set_ppm(real value);
    set_timing(value);
  endfunction

  function automatic void model_align(real start_ps);
    align(start_ps);
  endfunction

  function automatic void model_set_pattern(int kind);
    set_pattern(kind);
  endfunction

  function automatic void model_set_sweep(real s);
    set_sweep(s);
  endfunction

  function automatic void model_set_current(real pp_ua, real avg_ua);
    iph_pp_ua = pp_ua;
    iph_avg_ua = avg_ua;
  endfunction

  function automatic void model_shift_offset(int slicer, real mv);
    offset_shift_mv[slicer] = mv;
  endfunction

  function automatic void model_set_noise(real noise_mv, real jitter_ps);
    noise_override_mv = noise_mv;
    jitter_override_ps = jitter_ps;
  endfunction

  function automatic void model_set_ctle_skew(int code, real ps);
    ctle_skew_ps[code] = ps;
  endfunction

  // the data slicers' input clipped at +-mv at one CTLE code, a shorter eye of the same width; 0 or less for none
  function automatic void model_set_ctle_clip(int code, real mv);
    ctle_clip_mv[code] = mv;
  endfunction

  // trim and slice steps in place of the fitted ones; 0 or less keeps the fitted step
  function automatic void model_set_steps(real trim_mv, real slice_mv);
    trim_step_override_mv = trim_mv;
    slice_step_override_mv = slice_mv;
  endfunction

  function automatic real model_threshold(int slicer);
    return threshold_mv(slicer);
  endfunction

  // figures the bench prints; NaN for an unknown name
  function automatic real model_figure(string name);
    case (name)
      "noise_mv_rms": return noise_override_mv >= 0 ? noise_override_mv : p.noise_mv_rms;
      "slicer_noise_mv_rms": return p.slicer_noise_mv_rms;
      "jitter_ps_rms": return jitter_override_ps >= 0 ? jitter_override_ps : p.jitter_ps_rms;
      "temp_c": return p.temp_c;
      "vdd_v": return p.vdd_v;
      "sink_ua": return sink_ua;
      "line_faults": return real'(line_faults);
      "data_unwrapped": return real'(data_unwrapped);
      "edge_unwrapped": return real'(edge_unwrapped);
      "ppm": return ppm;
      "bit_rate": return bit_rate;
      "trim_step_mv": return trim_step_override_mv > 0 ? trim_step_override_mv : p.trim_step_mv;
      "slice_step_mv": return slice_step_override_mv > 0 ? slice_step_override_mv : p.slice_step_mv;
      "slice_a": return real'(slice_level(0));
      "slice_b": return real'(slice_level(1));
      default: return 0.0 / 0.0;
    endcase
  endfunction

  // Eye of the lane bench's pattern at the current codes, without noise or jitter
  function automatic int model_eye(real start_ps, int ctle_at, int vga_at, int data_code, output real eye_mv,
                         output real sampling_ps);
    byte bits[LEAD_IN + PERIOD];
    real one_low = 1e9, zero_high = -1e9, instant_sum = 0.0;
    int count = 0;
    real sink = iph_avg_ua;
    real ui = tck_ps / 4.0;
    int steps = (LEAD_IN + PERIOD + EYE_TAIL) * RESOLUTION;
    real samples[];
    real corner_hz, alpha;
    pulse local_response = new;
    chain local_path = new;
    longint unsigned state = 64'h7F;

    // pattern: the end of a PRBS7 period, then the whole period
    for (int n = 0; n < PERIOD; n++) begin
      bit value = state[6] ^ state[5];
      state = {state[62:0], value} & 64'h7F;
      bits[LEAD_IN + n] = value ? 1 : -1;
      if (n >= PERIOD - LEAD_IN) bits[n - (PERIOD - LEAD_IN)] = value ? 1 : -1;
    end
    if (!local_response.compute(p, ctle_at, vga_at, ui)) stop(local_response.error);
    if (!local_path.configure(p, ctle_at, vga_at, ui / RESOLUTION)) stop(local_path.error);
    local_path.reset();
    corner_hz = local_response.dc_ohm * p.dcoc_fast_hz_per_ohm;
    alpha = 6.283185307179586 * corner_hz * ui * 1e-12;

    // the pattern from rest, then the average photocurrent
    samples = new[steps + 1];
    for (int n = 0; n < LEAD_IN + PERIOD + EYE_TAIL; n++) begin
      int a = n < LEAD_IN + PERIOD ? bits[n] : 0;
      real current_a = (a * iph_pp_ua / 2.0 + iph_avg_ua - sink) * 1e-6;
      real sensed_v = 0.0;
      for (int k = 0; k < RESOLUTION; k++) begin
        samples[n * RESOLUTION + k] = local_path.step(current_a);
        sensed_v += compressed_v(samples[n * RESOLUTION + k], vga_at) / RESOLUTION;
      end
      sink += alpha * 1e6 * sensed_v / local_response.dc_ohm;
    end
    samples[steps] = samples[steps - 1];

    // every data-slicer instant whose main cursor falls on a compared bit
    foreach (eye_count[k]) begin
      eye_one_low[k] = 1e9;
      eye_zero_high[k] = -1e9;
      eye_sum[k] = 0.0;
      eye_count[k] = 0;
    end
    for (int c = -8; c < (LEAD_IN + PERIOD) / 4 + 16; c++)
      for (int k = 0; k < 4; k++) begin
        real t = instant_ps(c, data_code, k, ctle_at);
        int cursor = int'($floor((t - p.data_delay_ps - local_response.peak_ps - start_ps) / ui + 0.5));
        real point = (t - p.data_delay_ps - start_ps) / ui * RESOLUTION;
        int index = int'($floor(point));
        real v;
        if (cursor < LEAD_IN || cursor >= LEAD_IN + PERIOD || index < 0 || index >= steps) continue;
        v = compressed_v(samples[index] + (point - index) * (samples[index + 1] - samples[index]), vga_at);
        if (bits[cursor] > 0 && v < one_low) one_low = v;
        if (bits[cursor] < 0 && v > zero_high) zero_high = v;
        if (bits[cursor] > 0 && v < eye_one_low[k]) eye_one_low[k] = v;
        if (bits[cursor] < 0 && v > eye_zero_high[k]) eye_zero_high[k] = v;
        eye_sum[k] += v;
        eye_count[k]++;
        instant_sum += t - (start_ps + cursor * ui);
        count++;
      end
    if (count == 0) return 0;
    eye_mv = 1e3 * (one_low - zero_high);
    sampling_ps = instant_sum / count;
    return count;
  endfunction

  // One data slicer's lowest one, highest zero and mean in the last model_eye, mV; 0 without both ones and zeros
  function automatic int model_eye_slicer(int slicer, output real lowest_one_mv, output real highest_zero_mv,
                                          output real mean_mv);
    if (slicer < 0 || slicer > 3 || eye_one_low[slicer] >= 1e9 || eye_zero_high[slicer] <= -1e9) return 0;
    lowest_one_mv = 1e3 * eye_one_low[slicer];
    highest_zero_mv = 1e3 * eye_zero_high[slicer];
    mean_mv = 1e3 * eye_sum[slicer] / eye_count[slicer];
    return eye_count[slicer];
  endfunction

endmodule
