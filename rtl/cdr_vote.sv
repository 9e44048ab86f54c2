// Bang-bang phase detector. Each data pair (a, b) with a transition votes through the
// edge sample between them: e == b means the edge slicer already saw the new bit, so we
// sample late and vote -1, e == a votes +1. The counts of each half are registered, and
// the word's majority is combinational on them, so the loop filter takes the vote one cycle
// after the high half arrives.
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

  logic [15:0] early;
  logic [15:0] late;
  logic [4:0]  early_count;
  logic [4:0]  late_count;
  logic [4:0]  low_early;
  logic [4:0]  low_late;
  logic [5:0]  early_total;
  logic [5:0]  late_total;

  // pair votes of one half
  always_comb begin
    logic a;
    for (int i = 0; i < 16; i++) begin
      a = (i == 0) ? half_prev : half_data[(i + 15) % 16];
      early[i] = (a != half_data[i]) && (half_edge[i] == a);
      late[i]  = (a != half_data[i]) && (half_edge[i] == half_data[i]);
    end
  end

  popcount #(.WIDTH(16)) early_counter (.bits(early), .count(early_count));
  popcount #(.WIDTH(16)) late_counter (.bits(late), .count(late_count));

  assign early_total = 6'(low_early) + 6'(early_count);
  assign late_total = 6'(low_late) + 6'(late_count);

  // The vote holds between words. Only its value in the strobe cycle is used.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_early   <= '0;
      low_late    <= '0;
      vote        <= 2'sd0;
      vote_strobe <= 1'b0;
    end else begin
      vote_strobe <= half_valid && half_high;
      if (half_valid && !half_high) begin
        low_early <= early_count;
        low_late  <= late_count;
      end
      if (half_valid && half_high) begin
        if (early_total > late_total)      vote <= 2'sd1;
        else if (early_total < late_total) vote <= -2'sd1;
        else                               vote <= 2'sd0;
      end
    end
  end

endmodule
