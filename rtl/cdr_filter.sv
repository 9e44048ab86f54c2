// Second-order loop filter of the CDR, with 7 integer and 12 fraction bits of phase. Each
// word's vote adds Kp steps and moves the integral by 2^-ki_log2 steps, and the integral is
// added every word. During a margin probe the votes are ignored and the phase turns by the
// integral's running mean alone, and freeze holds everything. Lock comes from the vote balance
// over windows of 256 words.
module cdr_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [1:0]  vote,
  input  logic               vote_strobe,
  input  logic [2:0]         kp_log2,
  input  logic [3:0]         ki_log2,
  input  logic [6:0]         data_offset,
  input  logic               probe,
  input  logic               freeze,
  input  logic [6:0]         edge_code,
  output logic               edge_up,
  output logic               edge_down,
  output logic [6:0]         data_target,
  output logic signed [15:0] integral,
  output logic               lock
);

  localparam int FRACTION = 12;
  localparam int WINDOW = 256;
  localparam int LOCK_BALANCE = 32;
  localparam int UNLOCK_BALANCE = 96;
  localparam int MIN_VOTES = 128;

  logic        [18:0] phase;
  logic signed [15:0] integral_up;
  logic signed [15:0] integral_down;
  logic signed [15:0] integral_next;
  logic        [18:0] phase_up;
  logic        [18:0] phase_down;
  logic        [18:0] phase_hold;
  logic        [6:0]  kp_steps;
  logic signed [15:0] integral_raised;
  logic signed [15:0] integral_lowered;
  logic signed [23:0] mean_step_locked;
  logic signed [23:0] mean_step_acquiring;
  logic signed [15:0] integral_step;
  logic        [2:0]  kp_shift;
  logic        [3:0]  ki_shift;
  logic signed [23:0] integral_mean;
  logic signed [15:0] probe_step;
  logic        [18:0] phase_probe;
  logic        [18:0] phase_probe_entry;
  logic        [18:0] phase_next;
  logic        [10:0] centre;
  logic signed [10:0] centre_error;
  logic               probing;
  logic               update;
  logic signed [6:0]  backlog;
  logic               ahead;
  logic               behind;

  // gains, Kp up to 64 steps and Ki down to one fraction LSB
  assign kp_shift = (kp_log2 > 3'd6) ? 3'd6 : kp_log2;
  assign ki_shift = (ki_log2 > 4'd12) ? 4'd0 : 4'(FRACTION) - ki_log2;
  assign integral_step = 16'sd1 <<< ki_shift;

  function automatic logic signed [15:0] saturate(input logic signed [16:0] value);
    if (value > 17'sd32767)       return 16'sh7fff;
    else if (value < -17'sd32768) return 16'sh8000;
    else                          return value[15:0];
  endfunction

  // The three outcomes are registered every cycle from the current phase and integral.
  // Votes come every second cycle, so each vote picks from outcomes of the phase it
  // follows, and the vote's own path ends in a three-way choice.
  assign kp_steps = 7'd1 << kp_shift;
  assign integral_raised = saturate(17'(integral) + 17'(integral_step));
  assign integral_lowered = saturate(17'(integral) - 17'(integral_step));

  assign probe_step = integral_mean[23:8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral_up       <= '0;
      integral_down     <= '0;
      mean_step_locked    <= '0;
      mean_step_acquiring <= '0;
      phase_up          <= '0;
      phase_down        <= '0;
      phase_hold        <= '0;
      phase_probe       <= '0;
      phase_probe_entry <= '0;
      centre_error      <= '0;
      backlog           <= '0;
    end else begin
      backlog           <= phase[18:12] - edge_code;
      integral_up       <= integral_raised;
      integral_down     <= integral_lowered;
      phase_up          <= {phase[18:12] + kp_steps, phase[11:0]} + 19'(integral_raised);
      phase_down        <= {phase[18:12] - kp_steps, phase[11:0]} + 19'(integral_lowered);
      phase_hold        <= phase + 19'(integral);
      phase_probe       <= phase + 19'(probe_step);
      phase_probe_entry <= {centre, phase[7:0]} + 19'(probe_step);
      centre_error      <= phase[18:8] - centre;
      mean_step_locked    <= 24'(integral) - (integral_mean >>> 8);
      mean_step_acquiring <= (24'(integral) <<< 4) - (integral_mean >>> 4);
    end
  end

  // The walker moves at most two steps a word, so at Kp = 4 and above the phase could run
  // ahead of the code and wind the integral up. A vote that would push the phase further
  // ahead of a code already two steps behind is skipped, integral included.
  assign ahead = (backlog >= 7'sd2);
  assign behind = (backlog <= -7'sd2);
  assign integral_next = (vote > 0 && !ahead) ? integral_up : (vote < 0 && !behind) ? integral_down : integral;
  assign update = enable && vote_strobe && !freeze;

  always_comb begin
    if (!update)                   phase_next = phase;
    else if (probe)                phase_next = probing ? phase_probe : phase_probe_entry;
    else if (vote > 0 && !ahead)   phase_next = phase_up;
    else if (vote < 0 && !behind)  phase_next = phase_down;
    else                           phase_next = phase_hold;
  end

  // Loop update, once a word. The integral swings with the limit cycle, so a probe turns
  // the phase by the integral's mean over about 256 words (16 until lock) and starts from
  // the phase's mean over about 8 words, the middle of the swing. Lock can change in the
  // cycle before an update, so both steps of the mean are registered and lock picks one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= '0;
      integral      <= '0;
      integral_mean <= '0;
      centre        <= '0;
      probing       <= 1'b0;
    end else if (update) begin
      phase   <= phase_next;
      probing <= probe;
      if (!probe) begin
        integral      <= integral_next;
        integral_mean <= integral_mean + (lock ? mean_step_locked : mean_step_acquiring);
        centre        <= centre + 11'(centre_error >>> 3);
      end
    end
  end

  // The walker follows the phase as it is updated. Each outcome's step is found ahead of
  // the vote, which then picks one, as it picks the phase.
  localparam int HOLD = 0;
  localparam int PROBE = 1;
  localparam int PROBE_ENTRY = 2;
  localparam int UP = 3;
  localparam int DOWN = 4;
  localparam int STILL = 5;

  logic [5:0][6:0] outcome_code;
  logic [5:0]      outcome_up;
  logic [5:0]      outcome_down;
  logic [2:0]      pick;

  assign outcome_code[HOLD]        = phase_hold[18:12];
  assign outcome_code[PROBE]       = phase_probe[18:12];
  assign outcome_code[PROBE_ENTRY] = phase_probe_entry[18:12];
  assign outcome_code[UP]          = phase_up[18:12];
  assign outcome_code[DOWN]        = phase_down[18:12];
  assign outcome_code[STILL]       = phase[18:12];

  for (genvar i = 0; i < 6; i++) begin : outcome_steps
    pi_step step (.target(outcome_code[i]), .code(edge_code), .up(outcome_up[i]), .down(outcome_down[i]));
  end

  always_comb begin
    if (!update)                   pick = 3'(STILL);
    else if (probe)                pick = probing ? 3'(PROBE) : 3'(PROBE_ENTRY);
    else if (vote > 0 && !ahead)   pick = 3'(UP);
    else if (vote < 0 && !behind)  pick = 3'(DOWN);
    else                           pick = 3'(HOLD);
  end

  assign edge_up = outcome_up[pick];
  assign edge_down = outcome_down[pick];

  // the data target is registered to keep the offset's add off the walker's path
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) data_target <= 7'd16;
    else        data_target <= phase[18:12] + data_offset;
  end

  // lock detector
  logic        [7:0] window_count;
  logic signed [9:0] balance;
  logic        [8:0] voted;
  logic              balanced;
  logic              unbalanced;
  logic signed [9:0] balance_next;
  logic        [8:0] voted_next;
  logic signed [1:0] vote_seen;
  logic              vote_seen_strobe;

  // the detector takes the vote a cycle later, off the loop's path
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vote_seen        <= '0;
      vote_seen_strobe <= 1'b0;
    end else begin
      vote_seen        <= vote;
      vote_seen_strobe <= vote_strobe;
    end
  end

  assign balance_next = balance + 10'(vote_seen);
  assign voted_next = voted + {8'd0, vote_seen != 2'sd0};
  // the sum stays within 256 either way, so two compares replace its magnitude
  assign balanced = balance_next >= -10'(LOCK_BALANCE) && balance_next <= 10'(LOCK_BALANCE);
  assign unbalanced = balance_next > 10'(UNLOCK_BALANCE) || balance_next < -10'(UNLOCK_BALANCE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= '0;
      balance      <= '0;
      voted        <= '0;
      lock         <= 1'b0;
    end else if (!enable) begin
      window_count <= '0;
      balance      <= '0;
      voted        <= '0;
      lock         <= 1'b0;
    end else if (vote_seen_strobe && !probe && !freeze) begin
      window_count <= window_count + 8'd1;
      if (window_count == 8'(WINDOW - 1)) begin
        balance <= '0;
        voted   <= '0;
        if (balanced && voted_next >= 9'(MIN_VOTES)) lock <= 1'b1;
        else if (unbalanced || voted_next < 9'(MIN_VOTES)) lock <= 1'b0;
      end else begin
        balance <= balance_next;
        voted   <= voted_next;
      end
    end
  end

endmodule
