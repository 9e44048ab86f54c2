// Bang-bang phase detector. Each data pair (a, b) with a transition votes through the
// edge sample between them: e == b means the edge slicer already saw the new bit, so we
// sample late and vote -1, e == a votes +1. The early and late counts of each eight pairs
// are registered once a word, and the loop filter takes the word's majority from them two
// cycles later, in the strobe cycle, as a two-cycle path.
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

  logic [15:0]      early;
  logic [15:0]      late;
  logic [1:0][3:0]  early_count;
  logic [1:0][3:0]  late_count;
  logic [1:0][3:0]  low_early;
  logic [1:0][3:0]  low_late;
  logic [3:0][3:0]  word_early;
  logic [3:0][3:0]  word_late;
  logic             counted;
  logic signed [6:0] balance;

  // pair votes of one half
  always_comb begin
    logic a;
    for (int i = 0; i < 16; i++) begin
      a = (i == 0) ? half_prev : half_data[(i + 15) % 16];
      early[i] = (a != half_data[i]) && (half_edge[i] == a);
      late[i]  = (a != half_data[i]) && (half_edge[i] == half_data[i]);
    end
  end

  // counts of each eight pairs
  for (genvar g = 0; g < 2; g++) begin : groups
    popcount #(.WIDTH(8)) early_counter (.bits(early[8 * g +: 8]), .count(early_count[g]));
    popcount #(.WIDTH(8)) late_counter (.bits(late[8 * g +: 8]), .count(late_count[g]));
  end

  // The low half's counts wait for the high half's, and both load the word's counts at the
  // end of the high half's cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_early   <= '0;
      low_late    <= '0;
      word_early  <= '0;
      word_late   <= '0;
      counted     <= 1'b0;
      vote_strobe <= 1'b0;
    end else begin
      counted     <= half_valid && half_high;
      vote_strobe <= counted;
      if (half_valid && !half_high) begin
        low_early <= early_count;
        low_late  <= late_count;
      end
      if (half_valid && half_high) begin
        word_early <= {early_count, low_early};
        word_late  <= {late_count, low_late};
      end
    end
  end

  // The vote is taken from the counts in the strobe cycle, two cycles after they load.
  assign balance = 7'(word_early[0]) + 7'(word_early[1]) + 7'(word_early[2]) + 7'(word_early[3])
                 - 7'(word_late[0]) - 7'(word_late[1]) - 7'(word_late[2]) - 7'(word_late[3]);
  assign vote = (balance > 7'sd0) ? 2'sd1 : (balance < 7'sd0) ? -2'sd1 : 2'sd0;

endmodule
