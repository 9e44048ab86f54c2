// Bang-bang phase detector. Each data pair (a, b) with a transition votes through the
// edge sample between them: e == b means the edge slicer already saw the new bit, so we
// sample late and vote -1, e == a votes +1. The low half's sum is registered as it passes,
// and the word's majority is combinational on the high half, so the loop filter can take
// it in the same cycle (the loop latency is counted from here).
module cdr_vote (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       half_data,
  input  logic [15:0]       half_edge,
  input  logic              half_prev,
  input  logic              half_valid,
  input  logic              half_high,
  output logic signed [1:0] vote,
  output logic              vote_strobe
);

  logic signed [5:0] half_sum;
  logic signed [5:0] low_sum;
  logic signed [6:0] word_sum;

  // pair votes of one half
  always_comb begin
    logic a;
    half_sum = '0;
    for (int i = 0; i < 16; i++) begin
      a = (i == 0) ? half_prev : half_data[(i + 15) % 16];
      if (a != half_data[i]) begin
        if (half_edge[i] == half_data[i]) half_sum = half_sum - 6'sd1;
        else                              half_sum = half_sum + 6'sd1;
      end
    end
  end

  assign word_sum = 7'(low_sum) + 7'(half_sum);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                        low_sum <= '0;
    else if (half_valid && !half_high) low_sum <= half_sum;
  end

  assign vote_strobe = half_valid && half_high;

  always_comb begin
    if (word_sum > 0)      vote = 2'sd1;
    else if (word_sum < 0) vote = -2'sd1;
    else                   vote = 2'sd0;
  end

endmodule
