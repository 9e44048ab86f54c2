// Probe offset on the data slicers' trims. While a margin probe runs in training, d0 and d2
// are raised by step trim steps and d1 and d3 lowered by as many, each clamped to the trim
// range, so a probe sees the eye's width at that height instead of on its centre line. The
// calibrated levels are never written, so the trims come back as soon as active falls, and
// the edge slicers' levels pass straight through.
module probe_offset (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            active,
  input  logic [4:0]      step,
  input  logic [7:0][5:0] level,
  output logic [7:0][5:0] level_out
);

  logic [3:0][6:0] sum;
  logic [3:0][5:0] shifted;
  logic [3:0][5:0] data_level;

  // clamped sums, d0 and d2 up, d1 and d3 down
  for (genvar k = 0; k < 4; k++) begin : sums
    if (k % 2 == 0) begin : up
      assign sum[k]     = {1'b0, level[k]} + {2'b0, step};
      assign shifted[k] = sum[k][6] ? 6'd63 : sum[k][5:0];
    end else begin : down
      assign sum[k]     = {1'b0, level[k]} - {2'b0, step};
      assign shifted[k] = sum[k][6] ? 6'd0 : sum[k][5:0];
    end
  end

  // The data trims are registered, so the ladder lines never see the adder settle. Their sign
  // bit is stored inverted, as in the calibration, so the trim lines come from reset flip-flops.
  logic [3:0][5:0] stored;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stored <= '0;
    end else begin
      for (int k = 0; k < 4; k++) stored[k] <= (active ? shifted[k] : level[k]) ^ 6'd32;
    end
  end

  for (genvar k = 0; k < 4; k++) begin : data_levels
    assign data_level[k] = stored[k] ^ 6'd32;
  end

  assign level_out = {level[7:4], data_level};

endmodule
