// Second-order loop filter of the CDR. The phase is 7 integer bits of interpolator steps
// and 12 fraction bits. Each word's vote adds Kp steps and updates the integral by
// 2^-ki_log2 steps, and the integral is added to the phase every word. During a margin
// probe the votes are ignored and only the integral turns the phase, so corrupted data
// samples can't drag the edge phase. freeze holds phase and integral.
// Lock is judged from the vote balance over a window of 256 words.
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

  logic        [18:0] phase;
  logic        [18:0] proportional;
  logic signed [16:0] integral_sum;
  logic signed [15:0] integral_next;
  logic signed [15:0] integral_step;
  logic        [2:0]  kp_shift;
  logic        [3:0]  ki_shift;

  // gains, Kp up to 64 steps and Ki down to one fraction LSB
  assign kp_shift = (kp_log2 > 3'd6) ? 3'd6 : kp_log2;
  assign ki_shift = (ki_log2 > 4'd12) ? 4'd0 : 4'(FRACTION) - ki_log2;
  assign integral_step = 16'sd1 <<< ki_shift;
  always_comb begin
    if (vote > 0)      proportional = 19'd1 << (5'(kp_shift) + 5'(FRACTION));
    else if (vote < 0) proportional = -(19'd1 << (5'(kp_shift) + 5'(FRACTION)));
    else               proportional = '0;
  end

  always_comb begin
    if (probe) integral_sum = 17'(integral);
    else       integral_sum = 17'(integral) + 17'(vote) * 17'(integral_step);
    if (integral_sum > 17'sd32767)       integral_next = 16'sh7fff;
    else if (integral_sum < -17'sd32768) integral_next = 16'sh8000;
    else                                 integral_next = integral_sum[15:0];
  end

  // loop update, once a word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= '0;
      integral <= '0;
    end else if (enable && vote_strobe && !freeze) begin
      integral <= integral_next;
      if (probe) phase <= phase + 19'(integral_next);
      else       phase <= phase + proportional + 19'(integral_next);
    end
  end

  assign edge_target = phase[18:12];
  assign data_target = phase[18:12] + data_offset;

  // lock detector
  logic        [7:0] window_count;
  logic signed [9:0] balance;
  logic        [8:0] voted;
  logic        [9:0] balance_size;
  logic signed [9:0] balance_next;
  logic        [8:0] voted_next;

  assign balance_next = balance + 10'(vote);
  assign voted_next = voted + {8'd0, vote != 2'sd0};
  assign balance_size = balance_next[9] ? 10'(-balance_next) : balance_next;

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
    end else if (vote_strobe && !probe && !freeze) begin
      window_count <= window_count + 8'd1;
      if (window_count == 8'(WINDOW - 1)) begin
        balance <= '0;
        voted   <= '0;
        if (balance_size <= 10'(LOCK_BALANCE) && voted_next >= 9'(MIN_VOTES)) lock <= 1'b1;
        else if (balance_size > 10'(UNLOCK_BALANCE) || voted_next < 9'(MIN_VOTES)) lock <= 1'b0;
      end else begin
        balance <= balance_next;
        voted   <= voted_next;
      end
    end
  end

endmodule
