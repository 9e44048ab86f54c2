// Pulse response of the front end, CTLE and three VGA stages at one pair of codes, and the same cascade
// stepped in time with the CTLE's input polynomial between the front end and the CTLE
package piro_pulse;
  import piro_params::*;

  localparam int RESOLUTION = 64;      // points per bit
  localparam int SPAN_BITS = 96;       // bits computed before the window is cut
  localparam real TAIL = 1e-4;         // window ends where |h| stays below this share of its peak

  class pulse;
    real h[];          // V per A of a one-bit current pulse, RESOLUTION points per bit
    int taps;          // bits of the window
    real dc_ohm;       // DC transimpedance of the cascade
    real peak_ps;      // time of the largest |h| after the pulse start
    string error;

    // one first-order section (1 + s/wz) / (1 + s/wp) in bilinear form with prewarped corners
    local real b0[$], b1[$], a0[$], a1[$];

    local function real warp(real hz, real dt);
      return 2.0 / dt * $tan(3.141592653589793 * hz * dt);
    endfunction

    local function void add_section(real zero_hz, real pole_hz, real dt);
      real k = 2.0 / dt;
      real wp = warp(pole_hz, dt);
      if (zero_hz > 0) begin
        real wz = warp(zero_hz, dt);
        b0.push_back(1.0 + k / wz);
        b1.push_back(1.0 - k / wz);
      end else begin
        b0.push_back(1.0);
        b1.push_back(1.0);
      end
      a0.push_back(1.0 + k / wp);
      a1.push_back(1.0 - k / wp);
    endfunction

    // Cascade at codes (ctle, vga) for a bit of ui_ps; returns 0 with error set on a fault
    function bit compute(lane_params p, int ctle, int vga, real ui_ps);
      int sections[5];
      real zeros[$], poles[$];
      real dt = ui_ps * 1e-12 / RESOLUTION;
      int points = SPAN_BITS * RESOLUTION;
      real state_x[$], state_y[$];
      real largest;
      int last;

      error = "";
      sections[0] = front_section();
      sections[1] = ctle_section(ctle);
      for (int i = 2; i < 5; i++) sections[i] = vga_section(vga);
      dc_ohm = p.dc_gain_ohm(ctle, vga);
      foreach (sections[i]) begin
        for (int r = 0; r < p.zero_count[sections[i]]; r++) zeros.push_back(p.zero_hz[sections[i]][r]);
        for (int r = 0; r < p.pole_count[sections[i]]; r++) poles.push_back(p.pole_hz[sections[i]][r]);
      end
      if (zeros.size() > poles.size()) begin
        error = $sformatf("codes %0d/%0d: %0d zeros against %0d poles", ctle, vga, zeros.size(), poles.size());
        return 0;
      end
      foreach (poles[i])
        if (poles[i] * dt >= 0.45) begin
          error = $sformatf("pole at %g Hz is beyond the model's time step", poles[i]);
          return 0;
        end
      foreach (zeros[i])
        if (zeros[i] * dt >= 0.45) begin
          error = $sformatf("zero at %g Hz is beyond the model's time step", zeros[i]);
          return 0;
        end

      // zeros paired with the poles in order, the rest of the poles alone
      b0.delete(); b1.delete(); a0.delete(); a1.delete();
      foreach (poles[i]) add_section(i < zeros.size() ? zeros[i] : 0.0, poles[i], dt);
      foreach (poles[i]) begin
        state_x.push_back(0.0);
        state_y.push_back(0.0);
      end

      // one bit of unit current through the cascade
      h = new[points + 1];
      largest = 0.0;
      peak_ps = 0.0;
      for (int n = 0; n < points; n++) begin
        real x = n < RESOLUTION ? 1.0 : 0.0;
        foreach (a0[s]) begin
          real y = (b0[s] * x + b1[s] * state_x[s] - a1[s] * state_y[s]) / a0[s];
          state_x[s] = x;
          state_y[s] = y;
          x = y;
        end
        h[n] = dc_ohm * x;
        if ((h[n] < 0 ? -h[n] : h[n]) > largest) begin
          largest = (h[n] < 0 ? -h[n] : h[n]);
          peak_ps = n * dt * 1e12;
        end
      end
      h[points] = 0.0;

      // window: the last bit whose response still matters
      last = 0;
      for (int n = 0; n < points; n++)
        if ((h[n] < 0 ? -h[n] : h[n]) > TAIL * largest) last = n;
      taps = last / RESOLUTION + 2;
      if (taps > SPAN_BITS) taps = SPAN_BITS;
      return 1;
    endfunction

    // response at time t_ps after the pulse start, linear between points
    function real at(real t_ps, real ui_ps);
      real position = t_ps / ui_ps * RESOLUTION;
      int index;
      real w;
      if (position < 0 || position >= SPAN_BITS * RESOLUTION) return 0.0;
      index = int'($floor(position));
      w = position - index;
      return h[index] * (1.0 - w) + h[index + 1] * w;
    endfunction
  endclass

  // The cascade stepped at a fixed time step, so the CTLE's input polynomial can act on the front end's
  // output: v is the TIA output swing (V, more light positive), u = v + a v^2 + b v^3 drives the CTLE.
  class chain;
    localparam int MOST = 5 * MAX_ROOTS;    // front end, CTLE and three VGA stages

    real front_ohm;
    real rest_gain;
    real square;
    real cube;
    real low_v;
    real high_v;
    int front_count;
    int count;
    real feed[MOST];
    real hold[MOST];
    real back[MOST];
    real x_state[MOST];
    real y_state[MOST];
    string error;

    local function real warp(real hz, real dt);
      return 2.0 / dt * $tan(3.141592653589793 * hz * dt);
    endfunction

    // y = feed x + hold x' - back y' for (1 + s/wz) / (1 + s/wp), bilinear with prewarped corners
    local function void add_section(real zero_hz, real pole_hz, real dt);
      real k = 2.0 / dt;
      real wp = warp(pole_hz, dt);
      real b0 = 1.0, b1 = 1.0;
      real a0 = 1.0 + k / wp;
      if (zero_hz > 0) begin
        real wz = warp(zero_hz, dt);
        b0 = 1.0 + k / wz;
        b1 = 1.0 - k / wz;
      end
      feed[count] = b0 / a0;
      hold[count] = b1 / a0;
      back[count] = (1.0 - k / wp) / a0;
      count++;
    endfunction

    local function bit add_part(real zeros[$], real poles[$], real dt, string what);
      if (zeros.size() > poles.size()) begin
        error = $sformatf("%s: %0d zeros against %0d poles", what, zeros.size(), poles.size());
        return 0;
      end
      foreach (poles[i])
        if (poles[i] * dt >= 0.45 || (i < zeros.size() && zeros[i] * dt >= 0.45)) begin
          error = $sformatf("%s: a root is beyond the model's time step", what);
          return 0;
        end
      foreach (poles[i]) add_section(i < zeros.size() ? zeros[i] : 0.0, poles[i], dt);
      return 1;
    endfunction

    // Codes (ctle, vga) at time step dt_ps; the states are kept, so a code change settles as on the chip
    function bit configure(lane_params p, int ctle, int vga, real dt_ps);
      real dt = dt_ps * 1e-12;
      real zeros[$], poles[$];
      int sections[4];
      error = "";
      count = 0;

      // front end
      for (int r = 0; r < p.zero_count[front_section()]; r++) zeros.push_back(p.zero_hz[front_section()][r]);
      for (int r = 0; r < p.pole_count[front_section()]; r++) poles.push_back(p.pole_hz[front_section()][r]);
      if (!add_part(zeros, poles, dt, "front end")) return 0;
      front_count = count;
      front_ohm = p.gain[front_section()];

      // CTLE and three VGA stages
      zeros.delete();
      poles.delete();
      sections[0] = ctle_section(ctle);
      for (int i = 1; i < 4; i++) sections[i] = vga_section(vga);
      foreach (sections[i]) begin
        for (int r = 0; r < p.zero_count[sections[i]]; r++) zeros.push_back(p.zero_hz[sections[i]][r]);
        for (int r = 0; r < p.pole_count[sections[i]]; r++) poles.push_back(p.pole_hz[sections[i]][r]);
      end
      if (poles.size() + front_count > MOST) begin
        error = $sformatf("codes %0d/%0d: more than %0d sections", ctle, vga, MOST);
        return 0;
      end
      if (!add_part(zeros, poles, dt, $sformatf("codes %0d/%0d", ctle, vga))) return 0;
      rest_gain = p.dc_gain_ohm(ctle, vga) / front_ohm;

      // polynomial, held at its turning points
      square = p.ctle_square_per_v[ctle];
      cube = p.ctle_cube_per_v2[ctle];
      low_v = -1e9;
      high_v = 1e9;
      if (cube != 0) begin
        real discriminant = square * square - 3.0 * cube;
        if (discriminant >= 0) begin
          real first = (-square - $sqrt(discriminant)) / (3.0 * cube);
          real second = (-square + $sqrt(discriminant)) / (3.0 * cube);
          if (first > 0 && first < high_v) high_v = first;
          if (second > 0 && second < high_v) high_v = second;
          if (first < 0 && first > low_v) low_v = first;
          if (second < 0 && second > low_v) low_v = second;
        end
      end else if (square != 0) begin
        if (-0.5 / square > 0) high_v = -0.5 / square;
        else low_v = -0.5 / square;
      end
      return 1;
    endfunction

    function void reset();
      foreach (x_state[i]) begin
        x_state[i] = 0.0;
        y_state[i] = 0.0;
      end
    endfunction

    // One time step with current_a into the front end; returns in_p - in_n before the output limit, V
    function real step(real current_a);
      real x = current_a;
      real v, u;
      for (int s = 0; s < front_count; s++) begin
        real y = feed[s] * x + hold[s] * x_state[s] - back[s] * y_state[s];
        x_state[s] = x;
        y_state[s] = y;
        x = y;
      end
      v = front_ohm * x;
      if (v > high_v) v = high_v;
      if (v < low_v) v = low_v;
      x = v + square * v * v + cube * v * v * v;
      for (int s = front_count; s < count; s++) begin
        real y = feed[s] * x + hold[s] * x_state[s] - back[s] * y_state[s];
        x_state[s] = x;
        y_state[s] = y;
        x = y;
      end
      return rest_gain * x;
    endfunction
  endclass

endpackage
