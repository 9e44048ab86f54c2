// Seeded Gaussian numbers for the model's noise and jitter
package piro_random;

  class gaussian;
    local longint unsigned state;
    local real spare;
    local bit has_spare;

    function new(longint unsigned seed);
      // splitmix step so that small seeds still fill the register
      longint unsigned z = seed + 64'h9E3779B97F4A7C15;
      z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
      z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
      state = z ^ (z >> 31);
      if (state == 0) state = 64'h1;
      has_spare = 0;
    endfunction

    // xorshift64* on (0, 1)
    function real uniform();
      longint unsigned word;
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      word = state * 64'h2545F4914F6CDD1D;
      return (real'(word >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, unit variance
    function real normal();
      real radius, angle;
      if (has_spare) begin
        has_spare = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 6.283185307179586 * uniform();
      spare = radius * $sin(angle);
      has_spare = 1;
      return radius * $cos(angle);
    endfunction
  endclass

endpackage
