// Second-order loop filter of the CDR, with 7 integer and 12 fraction bits of phase. Each
// word's vote adds Kp steps to the integer phase and moves the integral by 2^-ki_log2 steps,
// and the integral is added to the fraction, whose carry reaches the integer phase a word
// later. Every register of the filter loads once a word, in the vote's strobe cycle, and the
// flow times the paths between them over two cycles. During a margin probe the votes are
// ignored and the phase turns by the integral's running mean alone, and freeze holds
// everything. Lock comes from the vote balance over windows of 256 words.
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
  output logic [6:0]         edge_target,
  output logic [6:0]         data_target,
  output logic signed [15:0] integral,
  output logic               lock
);

  localparam int FRACTION = 12;
  localparam int WINDOW = 256;
  localparam int LOCK_BALANCE = 32;
  localparam int UNLOCK_BALANCE = 96;
  localparam int MIN_VOTES = 128;
  localparam int RELOCK_WORDS = 32;

  // word-rate state
  logic [6:0]         phase;
  logic [11:0]        fraction;
  logic signed [4:0]  drift;
  logic signed [23:0] integral_mean;
  logic [10:0]        centre;
  logic               probing;
  logic [6:0]         kp_steps;
  logic [12:0]        integral_step;
  logic               active;
  logic               held;
  logic               probe_word;
  logic [5:0]         relock;
  logic               relocking;

  // The walker lags the phase by up to two steps a word, so the backlog is registered
  // every cycle, outside the word-rate set.
  logic signed [6:0]  backlog;
  logic               ahead;
  logic               behind;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      backlog     <= '0;
      data_target <= 7'd16;
    end else begin
      backlog     <= phase - edge_code;
      data_target <= phase + data_offset;
    end
  end

  assign ahead = (backlog >= 7'sd2);
  assign behind = (backlog <= -7'sd2);
  assign edge_target = phase;

  // gains and controls, taken once a word, Kp up to 64 steps and Ki down to one fraction LSB
  logic [2:0] kp_shift;
  logic [3:0] ki_shift;

  assign kp_shift = (kp_log2 > 3'd6) ? 3'd6 : kp_log2;
  assign ki_shift = (ki_log2 > 4'd12) ? 4'd0 : 4'(FRACTION) - ki_log2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_steps      <= 7'd1;
      integral_step <= 13'd64;
      active        <= 1'b0;
      held          <= 1'b0;
      probe_word    <= 1'b0;
    end else if (vote_strobe) begin
      kp_steps      <= 7'd1 << kp_shift;
      integral_step <= 13'd1 << ki_shift;
      active        <= enable;
      held          <= freeze;
      probe_word    <= probe;
    end
  end

  // loop sums, each from word-rate registers
  logic signed [16:0] integral_raised;
  logic signed [16:0] integral_lowered;
  logic signed [15:0] integral_next;
  logic signed [15:0] step_source;
  logic        [12:0] fraction_sum;
  logic        [6:0]  phase_drifted;
  logic        [6:0]  phase_next;
  logic signed [23:0] mean_step;
  logic signed [10:0] centre_error;
  logic               vote_up;
  logic               vote_down;
  logic               update;

  function automatic logic signed [15:0] saturate(input logic signed [16:0] value);
    if (value > 17'sd32767)       return 16'sh7fff;
    else if (value < -17'sd32768) return 16'sh8000;
    else                          return value[15:0];
  endfunction

  assign integral_raised = 17'(integral) + {4'd0, integral_step};
  assign integral_lowered = 17'(integral) - {4'd0, integral_step};

  // The skip keeps the phase from running ahead of a walker two or more steps behind,
  // which at Kp = 4 and above would wind the integral up.
  assign vote_up = (vote > 0) && !ahead;
  assign vote_down = (vote < 0) && !behind;
  assign integral_next = vote_up ? saturate(integral_raised) : vote_down ? saturate(integral_lowered) : integral;

  // a probe turns the phase by the integral's mean
  assign step_source = probing ? integral_mean[23:8] : integral;
  assign fraction_sum = 13'(fraction) + 13'(step_source[11:0]);
  assign phase_drifted = phase + {{2{drift[4]}}, drift};

  always_comb begin
    if (probing)        phase_next = phase_drifted;
    else if (vote_up)   phase_next = phase_drifted + kp_steps;
    else if (vote_down) phase_next = phase_drifted - kp_steps;
    else                phase_next = phase_drifted;
  end

  assign mean_step = lock ? 24'(integral) - (integral_mean >>> 8) : (24'(integral) <<< 4) - (integral_mean >>> 4);
  assign centre_error = {phase, fraction[11:8]} - centre;
  assign update = vote_strobe && active && !held;

  // After a probe the phase can be several steps off, and every vote then goes one way. The
  // integral is held while the proportional path relocks, because integrating that error wound
  // the loop up over a training's probes.
  assign relocking = (probing && !probe_word) || relock != '0;

  // Loop update, once a word. The integral swings with the limit cycle, so a probe turns the
  // phase by the integral's mean over about 256 words (16 until lock) and starts from the
  // phase's mean over about 8 words, the middle of the swing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= '0;
      fraction      <= '0;
      drift         <= '0;
      integral      <= '0;
      integral_mean <= '0;
      centre        <= '0;
      probing       <= 1'b0;
      relock        <= '0;
    end else if (update) begin
      probing <= probe_word;
      if (probing && !probe_word) relock <= 6'(RELOCK_WORDS - 1);
      else if (relock != '0)      relock <= relock - 6'd1;
      if (probe_word && !probing) begin
        phase    <= centre[10:4];
        fraction <= {centre[3:0], fraction[7:0]};
        drift    <= '0;
      end else begin
        phase    <= phase_next;
        fraction <= fraction_sum[11:0];
        drift    <= {step_source[15], step_source[15:12]} + {4'd0, fraction_sum[12]};
      end
      if (!probe_word && !relocking) begin
        integral      <= integral_next;
        integral_mean <= integral_mean + mean_step;
      end
      if (!probe_word) centre <= centre + 11'(centre_error >>> 3);
    end
  end

  // lock detector, a word behind the filter
  logic        [7:0] window_count;
  logic signed [9:0] balance;
  logic        [8:0] voted;
  logic              balanced;
  logic              unbalanced;
  logic signed [9:0] balance_next;
  logic        [8:0] voted_next;
  logic signed [1:0] vote_seen;
  logic              vote_counted;

  assign balance_next = balance + 10'(vote_seen);
  assign voted_next = voted + {8'd0, vote_seen != 2'sd0};
  // the sum stays within 256 either way, so two compares replace its magnitude
  assign balanced = balance_next >= -10'(LOCK_BALANCE) && balance_next <= 10'(LOCK_BALANCE);
  assign unbalanced = balance_next > 10'(UNLOCK_BALANCE) || balance_next < -10'(UNLOCK_BALANCE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vote_seen    <= '0;
      vote_counted <= 1'b0;
      window_count <= '0;
      balance      <= '0;
      voted        <= '0;
      lock         <= 1'b0;
    end else if (vote_strobe) begin
      vote_seen    <= vote;
      vote_counted <= active && !probe_word && !held;
      if (!active) begin
        window_count <= '0;
        balance      <= '0;
        voted        <= '0;
        lock         <= 1'b0;
      end else if (vote_counted) begin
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
  end

endmodule
