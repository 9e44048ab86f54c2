// Interpolator code walker and decoder. The code moves one step a clk cycle, up or down as
// pi_step decides, and the selects and weights are registered from the next code. A select
// therefore changes only at a segment boundary, where the unit weights have all left that
// select's input. The decodes of both neighbours of the code are kept in registers, so a
// step only picks one of three words.
module pi_decode #(
  parameter logic [6:0] RESET_CODE = 7'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        step_up,
  input  logic        step_down,
  output logic [6:0]  code,
  output logic [3:0]  sel_even,
  output logic [3:0]  sel_even_b,
  output logic [3:0]  sel_odd,
  output logic [3:0]  sel_odd_b,
  output logic [15:0] weight,
  output logic [15:0] weight_b
);

  // sel_even, sel_odd and weight of one code
  function automatic logic [23:0] decode(input logic [6:0] value);
    logic [2:0]  segment;
    logic [1:0]  low;
    logic [4:0]  on_odd;
    logic [3:0]  even;
    logic [3:0]  odd;
    logic [15:0] units;
    segment = value[6:4];
    low = segment[2:1];
    if (!segment[0]) begin
      even   = 4'b0001 << low;
      odd    = 4'b0001 << low;
      on_odd = {1'b0, value[3:0]};
    end else begin
      even   = 4'b0001 << (low + 2'd1);
      odd    = 4'b0001 << low;
      on_odd = 5'd16 - {1'b0, value[3:0]};
    end
    for (int i = 0; i < 16; i++) units[i] = (5'(i) < on_odd);
    return {even, odd, units};
  endfunction

  localparam logic [23:0] RESET_DECODE = decode(RESET_CODE);
  localparam logic [23:0] RESET_ABOVE = decode(RESET_CODE + 7'd1);
  localparam logic [23:0] RESET_BELOW = decode(RESET_CODE - 7'd1);

  logic [6:0]  code_next;
  logic [23:0] current;
  logic [23:0] above;
  logic [23:0] below;
  logic [23:0] current_next;
  logic [23:0] above_next;
  logic [23:0] below_next;

  assign current = {sel_even, sel_odd, weight};

  // one step, neighbours two away decoded ahead
  always_comb begin
    if (step_up) begin
      code_next    = code + 7'd1;
      current_next = above;
      above_next   = decode(code + 7'd2);
      below_next   = current;
    end else if (step_down) begin
      code_next    = code - 7'd1;
      current_next = below;
      above_next   = current;
      below_next   = decode(code - 7'd2);
    end else begin
      code_next    = code;
      current_next = current;
      above_next   = above;
      below_next   = below;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= RESET_CODE;
      above      <= RESET_ABOVE;
      below      <= RESET_BELOW;
      sel_even   <= RESET_DECODE[23:20];
      sel_even_b <= ~RESET_DECODE[23:20];
      sel_odd    <= RESET_DECODE[19:16];
      sel_odd_b  <= ~RESET_DECODE[19:16];
      weight     <= RESET_DECODE[15:0];
      weight_b   <= ~RESET_DECODE[15:0];
    end else begin
      code       <= code_next;
      above      <= above_next;
      below      <= below_next;
      sel_even   <= current_next[23:20];
      sel_even_b <= ~current_next[23:20];
      sel_odd    <= current_next[19:16];
      sel_odd_b  <= ~current_next[19:16];
      weight     <= current_next[15:0];
      weight_b   <= ~current_next[15:0];
    end
  end

`ifndef SYNTHESIS
  // walk rule: one step at most, an even select changes only next to an all-ones weight
  // and an odd select only next to a zero weight
  logic        checked;
  logic [6:0]  code_before;
  logic [3:0]  even_before;
  logic [3:0]  odd_before;
  logic [15:0] weight_before;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checked <= 1'b0;
    end else begin
      checked       <= 1'b1;
      code_before   <= code;
      even_before   <= sel_even;
      odd_before    <= sel_odd;
      weight_before <= weight;
    end
  end

  always @(posedge clk) begin
    if (checked) begin
      assert (code - code_before == 7'd0 || code - code_before == 7'd1 || code_before - code == 7'd1)
        else $error("pi_decode: code jumped from %0d to %0d", code_before, code);
      assert (sel_even == even_before || weight == 16'hffff || weight_before == 16'hffff)
        else $error("pi_decode: sel_even changed at weight %h", weight);
      assert (sel_odd == odd_before || weight == 16'h0000 || weight_before == 16'h0000)
        else $error("pi_decode: sel_odd changed at weight %h", weight);
    end
  end
`endif

endmodule
