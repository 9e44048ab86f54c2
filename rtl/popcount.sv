// Number of ones in a vector, as a balanced adder tree (WIDTH a power of two)
module popcount #(
  parameter int WIDTH = 16,
  parameter int COUNT_BITS = $clog2(WIDTH) + 1
) (
  input  logic [WIDTH-1:0]      bits,
  output logic [COUNT_BITS-1:0] count
);

  localparam int LEVELS = $clog2(WIDTH);

  for (genvar level = 0; level <= LEVELS; level++) begin : tree
    logic [(WIDTH >> level) * COUNT_BITS - 1:0] sums;
    if (level == 0) begin : leaves
      for (genvar i = 0; i < WIDTH; i++) begin : leaf
        assign sums[i * COUNT_BITS +: COUNT_BITS] = COUNT_BITS'(bits[i]);
      end
    end else begin : adders
      for (genvar i = 0; i < (WIDTH >> level); i++) begin : adder
        assign sums[i * COUNT_BITS +: COUNT_BITS] = tree[level - 1].sums[2 * i * COUNT_BITS +: COUNT_BITS]
                                                  + tree[level - 1].sums[(2 * i + 1) * COUNT_BITS +: COUNT_BITS];
      end
    end
  end

  assign count = tree[LEVELS].sums;

endmodule
