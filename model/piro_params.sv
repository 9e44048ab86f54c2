// Fitted lane parameters at one temperature and supply point
package piro_params;

  localparam int CTLE_CODES = 16;
  localparam int VGA_CODES = 8;
  localparam int SECTIONS = 1 + CTLE_CODES + VGA_CODES;
  localparam int MAX_ROOTS = 8;
  localparam int PI_STEPS = 128;
  localparam int SLICERS = 8;

  // section index of the front end and of each code
  function automatic int front_section();
    return 0;
  endfunction

  function automatic int ctle_section(int code);
    return 1 + code;
  endfunction

  function automatic int vga_section(int code);
    return 1 + CTLE_CODES + code;
  endfunction

  class lane_params;
    string corner;
    string source;
    real temp_c;
    real vdd_v;
    real bit_rate;

    real gain[SECTIONS];
    int zero_count[SECTIONS];
    real zero_hz[SECTIONS][MAX_ROOTS];
    int pole_count[SECTIONS];
    real pole_hz[SECTIONS][MAX_ROOTS];

    real data_delay_ps;
    real compression_v[VGA_CODES];
    real ctle_square_per_v[CTLE_CODES];
    real ctle_cube_per_v2[CTLE_CODES];
    real dcoc_fast_hz_per_ohm;
    real dcoc_track_hz_per_ohm;
    real dcoc_low_ua;
    real dcoc_high_ua;
    real clock_delay_ps;
    real pi_table_ps[PI_STEPS];
    real slicer_skew_ps[SLICERS];
    real slicer_offset_mv[SLICERS];
    real trim_step_mv;
    real slice_step_mv;
    real noise_mv_rms;
    real slicer_noise_mv_rms;
    real jitter_ps_rms;

    string error;

    // DC transimpedance of the cascade at a pair of codes, ohm
    function real dc_gain_ohm(int ctle, int vga);
      real vga_gain = gain[vga_section(vga)];
      return gain[front_section()] * gain[ctle_section(ctle)] * vga_gain * vga_gain * vga_gain;
    endfunction

    function real trim_value(logic [5:0] code);
      real magnitude = real'(code[4:0]) + 0.5;
      return code[5] ? -magnitude : magnitude;
    endfunction

    // threshold of one slicer at its trim code, mV
    function real threshold_mv(int slicer, logic [5:0] code);
      return slicer_offset_mv[slicer] + trim_step_mv * trim_value(code);
    endfunction

    // Reading

    local string words[$];
    local int line_number;
    local bit seen[string];

    local function bit fail(string message);
      if (error == "")
        error = $sformatf("%s:%0d: %s", source, line_number, message);
      return 0;
    endfunction

    local function void split(string line);
      int start = -1;
      words.delete();
      for (int i = 0; i < line.len(); i++) begin
        byte c = line.getc(i);
        bit blank = c == " " || c == "\t" || c == "\n" || c == "\r";
        if (c == "#") begin
          if (start >= 0) words.push_back(line.substr(start, i - 1));
          return;
        end
        if (blank && start >= 0) begin
          words.push_back(line.substr(start, i - 1));
          start = -1;
        end else if (!blank && start < 0) begin
          start = i;
        end
      end
      if (start >= 0) words.push_back(line.substr(start, line.len() - 1));
    endfunction

    local function bit is_number(string word);
      bit digit = 0;
      for (int i = 0; i < word.len(); i++) begin
        byte c = word.getc(i);
        if (c >= "0" && c <= "9") digit = 1;
        else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 0;
      end
      return digit;
    endfunction

    local function bit number(int index, output real value);
      if (index >= words.size()) return fail($sformatf("%s: too few fields", words[0]));
      if (!is_number(words[index])) return fail($sformatf("%s: '%s' is not a number", words[0], words[index]));
      value = words[index].atoreal();
      return 1;
    endfunction

    local function bit count(int index, int expected, int most, output int value);
      real x;
      if (!number(index, x)) return 0;
      value = int'(x);
      if (real'(value) != x || value < 0 || value > most || (expected >= 0 && value != expected))
        return fail($sformatf("%s: bad count '%s'", words[0], words[index]));
      return 1;
    endfunction

    local function bit fields(int expected);
      if (words.size() != expected)
        return fail($sformatf("%s: %0d fields, expected %0d", words[0], words.size() - 1, expected - 1));
      return 1;
    endfunction

    local function bit scalar(output real value);
      return fields(2) && number(1, value);
    endfunction

    local function bit vector(int length, ref real values[]);
      int n;
      if (!count(1, length, length, n) || !fields(2 + length)) return 0;
      for (int i = 0; i < length; i++)
        if (!number(2 + i, values[i])) return 0;
      return 1;
    endfunction

    // roots as "n r1 .. rn" from field index onwards; returns the index after them
    local function int roots(int index, int section, bit poles);
      int n;
      real value;
      if (!count(index, -1, MAX_ROOTS, n)) return -1;
      for (int i = 0; i < n; i++) begin
        if (!number(index + 1 + i, value)) return -1;
        if (value <= 0) begin
          void'(fail($sformatf("%s: a root must be a positive frequency", words[0])));
          return -1;
        end
        if (poles) pole_hz[section][i] = value;
        else zero_hz[section][i] = value;
      end
      if (poles) pole_count[section] = n;
      else zero_count[section] = n;
      return index + 1 + n;
    endfunction

    local function bit code_section(int codes, int first);
      real x;
      int code, next;
      if (!count(1, -1, codes - 1, code) || !number(2, x)) return 0;
      gain[first + code] = x;
      next = roots(3, first + code, 0);
      if (next < 0) return 0;
      next = roots(next, first + code, 1);
      if (next < 0) return 0;
      if (next != words.size()) return fail($sformatf("%s: extra fields", words[0]));
      seen[$sformatf("%s %0d", words[0], code)] = 1;
      return 1;
    endfunction

    local function bit record();
      real buffer[];
      string key = words[0];
      bit ok;
      case (key)
        "corner": begin
          ok = fields(2);
          if (ok) corner = words[1];
        end
        "temp_c": ok = scalar(temp_c);
        "vdd_v": ok = scalar(vdd_v);
        "bit_rate": ok = scalar(bit_rate);
        "front_gain_ohm": ok = scalar(gain[front_section()]);
        "front_zeros_hz": ok = roots(1, front_section(), 0) == words.size() || fail("front_zeros_hz: bad fields");
        "front_poles_hz": ok = roots(1, front_section(), 1) == words.size() || fail("front_poles_hz: bad fields");
        "ctle": begin
          ok = code_section(CTLE_CODES, ctle_section(0));
          key = "";
        end
        "vga": begin
          ok = code_section(VGA_CODES, vga_section(0));
          key = "";
        end
        "data_delay_ps": ok = scalar(data_delay_ps);
        "compression_v": begin
          buffer = new[VGA_CODES];
          ok = vector(VGA_CODES, buffer);
          foreach (compression_v[i]) compression_v[i] = buffer[i];
        end
        "ctle_square_per_v": begin
          buffer = new[CTLE_CODES];
          ok = vector(CTLE_CODES, buffer);
          foreach (ctle_square_per_v[i]) ctle_square_per_v[i] = buffer[i];
        end
        "ctle_cube_per_v2": begin
          buffer = new[CTLE_CODES];
          ok = vector(CTLE_CODES, buffer);
          foreach (ctle_cube_per_v2[i]) ctle_cube_per_v2[i] = buffer[i];
        end
        "dcoc_hz_per_ohm": begin
          ok = fields(3);
          if (ok && words[1] == "fast") ok = number(2, dcoc_fast_hz_per_ohm);
          else if (ok && words[1] == "track") ok = number(2, dcoc_track_hz_per_ohm);
          else if (ok) ok = fail($sformatf("dcoc_hz_per_ohm: unknown setting '%s'", words[1]));
          key = {key, " ", words[1]};
        end
        "dcoc_range_ua": ok = fields(3) && number(1, dcoc_low_ua) && number(2, dcoc_high_ua);
        "clock_delay_ps": ok = scalar(clock_delay_ps);
        "pi_table_ps": begin
          buffer = new[PI_STEPS];
          ok = vector(PI_STEPS, buffer);
          foreach (pi_table_ps[i]) pi_table_ps[i] = buffer[i];
        end
        "slicer_skew_ps": begin
          buffer = new[SLICERS];
          ok = vector(SLICERS, buffer);
          foreach (slicer_skew_ps[i]) slicer_skew_ps[i] = buffer[i];
        end
        "slicer_offset_mv": begin
          buffer = new[SLICERS];
          ok = vector(SLICERS, buffer);
          foreach (slicer_offset_mv[i]) slicer_offset_mv[i] = buffer[i];
        end
        "trim_step_mv": ok = scalar(trim_step_mv);
        "slice_step_mv": ok = scalar(slice_step_mv);
        "noise_mv_rms": ok = scalar(noise_mv_rms);
        "slicer_noise_mv_rms": ok = scalar(slicer_noise_mv_rms);
        "jitter_ps_rms": ok = scalar(jitter_ps_rms);
        default: ok = fail($sformatf("unknown key '%s'", key));
      endcase
      if (ok && key != "") begin
        if (seen.exists(key)) return fail($sformatf("%s given twice", key));
        seen[key] = 1;
      end
      return ok;
    endfunction

    local function bit complete();
      string keys[$] = '{"corner", "temp_c", "vdd_v", "bit_rate", "front_gain_ohm", "front_zeros_hz",
                         "front_poles_hz", "data_delay_ps", "compression_v", "ctle_square_per_v",
                         "ctle_cube_per_v2", "dcoc_hz_per_ohm fast",
                         "dcoc_hz_per_ohm track", "dcoc_range_ua", "clock_delay_ps", "pi_table_ps",
                         "slicer_skew_ps", "slicer_offset_mv", "trim_step_mv", "slice_step_mv", "noise_mv_rms",
                         "slicer_noise_mv_rms", "jitter_ps_rms"};
      for (int code = 0; code < CTLE_CODES; code++) keys.push_back($sformatf("ctle %0d", code));
      for (int code = 0; code < VGA_CODES; code++) keys.push_back($sformatf("vga %0d", code));
      line_number = 0;
      foreach (keys[i])
        if (!seen.exists(keys[i])) return fail($sformatf("missing key '%s'", keys[i]));
      for (int s = 0; s < SECTIONS; s++)
        if (gain[s] <= 0) return fail($sformatf("section %0d has no positive gain", s));
      foreach (compression_v[i])
        if (compression_v[i] <= 0) return fail($sformatf("compression_v at VGA code %0d is not positive", i));
      if (bit_rate <= 0 || trim_step_mv == 0 || slice_step_mv <= 0 || dcoc_high_ua <= dcoc_low_ua)
        return fail("bit_rate, trim_step_mv, slice_step_mv or dcoc_range_ua out of range");
      if (noise_mv_rms < 0 || slicer_noise_mv_rms < 0 || jitter_ps_rms < 0)
        return fail("a negative rms value");
      return 1;
    endfunction

    // Reads one file; returns 0 with error set on any fault
    function bit read(string path);
      int file;
      string line;
      source = path;
      error = "";
      line_number = 0;
      seen.delete();
      file = $fopen(path, "r");
      if (file == 0) return fail("cannot open the file");
      while ($fgets(line, file) > 0) begin
        line_number++;
        split(line);
        if (words.size() > 0 && !record()) begin
          $fclose(file);
          return 0;
        end
      end
      $fclose(file);
      return complete();
    endfunction

    // Blending for drift: this = (1 - w) a + w b, root counts must agree
    function bit blend(lane_params a, lane_params b, real w);
      real u = 1.0 - w;
      error = "";
      corner = a.corner;
      source = $sformatf("%s..%s", a.source, b.source);
      temp_c = u * a.temp_c + w * b.temp_c;
      vdd_v = u * a.vdd_v + w * b.vdd_v;
      bit_rate = u * a.bit_rate + w * b.bit_rate;
      for (int s = 0; s < SECTIONS; s++) begin
        if (a.zero_count[s] != b.zero_count[s] || a.pole_count[s] != b.pole_count[s]) begin
          error = $sformatf("%s and %s differ in the roots of section %0d", a.source, b.source, s);
          return 0;
        end
        gain[s] = u * a.gain[s] + w * b.gain[s];
        zero_count[s] = a.zero_count[s];
        pole_count[s] = a.pole_count[s];
        for (int r = 0; r < MAX_ROOTS; r++) begin
          zero_hz[s][r] = u * a.zero_hz[s][r] + w * b.zero_hz[s][r];
          pole_hz[s][r] = u * a.pole_hz[s][r] + w * b.pole_hz[s][r];
        end
      end
      data_delay_ps = u * a.data_delay_ps + w * b.data_delay_ps;
      foreach (compression_v[i]) compression_v[i] = u * a.compression_v[i] + w * b.compression_v[i];
      foreach (ctle_square_per_v[i]) ctle_square_per_v[i] = u * a.ctle_square_per_v[i] + w * b.ctle_square_per_v[i];
      foreach (ctle_cube_per_v2[i]) ctle_cube_per_v2[i] = u * a.ctle_cube_per_v2[i] + w * b.ctle_cube_per_v2[i];
      dcoc_fast_hz_per_ohm = u * a.dcoc_fast_hz_per_ohm + w * b.dcoc_fast_hz_per_ohm;
      dcoc_track_hz_per_ohm = u * a.dcoc_track_hz_per_ohm + w * b.dcoc_track_hz_per_ohm;
      dcoc_low_ua = u * a.dcoc_low_ua + w * b.dcoc_low_ua;
      dcoc_high_ua = u * a.dcoc_high_ua + w * b.dcoc_high_ua;
      clock_delay_ps = u * a.clock_delay_ps + w * b.clock_delay_ps;
      foreach (pi_table_ps[i]) pi_table_ps[i] = u * a.pi_table_ps[i] + w * b.pi_table_ps[i];
      foreach (slicer_skew_ps[i]) slicer_skew_ps[i] = u * a.slicer_skew_ps[i] + w * b.slicer_skew_ps[i];
      foreach (slicer_offset_mv[i]) slicer_offset_mv[i] = u * a.slicer_offset_mv[i] + w * b.slicer_offset_mv[i];
      trim_step_mv = u * a.trim_step_mv + w * b.trim_step_mv;
      slice_step_mv = u * a.slice_step_mv + w * b.slice_step_mv;
      noise_mv_rms = u * a.noise_mv_rms + w * b.noise_mv_rms;
      slicer_noise_mv_rms = u * a.slicer_noise_mv_rms + w * b.slicer_noise_mv_rms;
      jitter_ps_rms = u * a.jitter_ps_rms + w * b.jitter_ps_rms;
      return 1;
    endfunction

  endclass

endpackage
