// Slice codes of the two slice DACs. DAC A sets the threshold of d0 and d2 and DAC B that of
// d1 and d3, both at the slice level s from the SLICE register. While a training probe runs, A
// is raised and B lowered by the probe offset, each clamped to -32..31, so a probe sees the
// eye's width at that height about the slice level. With cal high both codes are held at 0, so
// calibration never sees the slice level and a code s moves the threshold exactly s steps.
module probe_offset (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            active,
  input  logic            hold,
  input  logic [4:0]      step,
  input  logic [5:0]      slice,
  output logic [1:0][4:0] slice_lvl,
  output logic [1:0]      slice_sign_b
);

  localparam logic signed [6:0] HIGHEST = 7'sd31;
  localparam logic signed [6:0] LOWEST = -7'sd32;

  logic signed [6:0] level;
  logic signed [6:0] offset;
  logic signed [6:0] raised;
  logic signed [6:0] lowered;
  logic [1:0][5:0]   next_code;

  assign level = {slice[5], slice};
  assign offset = {2'b00, step};
  assign raised = level + offset;
  assign lowered = level - offset;

  // clamped sums, A up and B down
  always_comb begin
    if (hold) begin
      next_code = '0;
    end else if (active) begin
      next_code[0] = raised > HIGHEST ? 6'd31 : raised[5:0];
      next_code[1] = lowered < LOWEST ? 6'd32 : lowered[5:0];
    end else begin
      next_code = {slice, slice};
    end
  end

  // The codes are registered, so the ladder lines never see the adder settle.
  logic [1:0][5:0] code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= next_code;
  end

  for (genvar k = 0; k < 2; k++) begin : lines
    assign slice_lvl[k]    = code[k][4:0];
    assign slice_sign_b[k] = ~code[k][5];
  end

endmodule
