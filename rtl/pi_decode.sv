// Interpolator code walker and decoder. The code moves one step a clk cycle towards its
// target along the shorter way round the 128-step circle, and the selects and weights
// are registered from the next code. A select therefore changes only at a segment
// boundary, where the unit weights have all left that select's input.
module pi_decode #(
  parameter logic [6:0] RESET_CODE = 7'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  target,
  output logic [6:0]  code,
  output logic [3:0]  sel_even,
  output logic [3:0]  sel_even_b,
  output logic [3:0]  sel_odd,
  output logic [3:0]  sel_odd_b,
  output logic [15:0] weight,
  output logic [15:0] weight_b
);

  logic [6:0]  distance;
  logic [6:0]  code_next;
  logic [3:0]  even_next;
  logic [3:0]  odd_next;
  logic [15:0] weight_next;

  // one step the shorter way
  assign distance = target - code;
  always_comb begin
    if (distance == 7'd0)  code_next = code;
    else if (distance[6])  code_next = code - 7'd1;
    else                   code_next = code + 7'd1;
  end

  // decode
  always_comb begin
    logic [2:0] segment;
    logic [1:0] low;
    logic [4:0] on_odd;
    segment = code_next[6:4];
    low = segment[2:1];
    if (!segment[0]) begin
      even_next = 4'b0001 << low;
      odd_next  = 4'b0001 << low;
      on_odd    = {1'b0, code_next[3:0]};
    end else begin
      even_next = 4'b0001 << (low + 2'd1);
      odd_next  = 4'b0001 << low;
      on_odd    = 5'd16 - {1'b0, code_next[3:0]};
    end
    for (int i = 0; i < 16; i++) weight_next[i] = (5'(i) < on_odd);
  end

  function automatic logic [15:0] reset_weight(input logic [4:0] value);
    logic [4:0] units;
    units = value[4] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
    for (int i = 0; i < 16; i++) reset_weight[i] = (5'(i) < units);
  endfunction

  localparam logic [1:0]  RESET_LOW = RESET_CODE[6:5];
  localparam logic [3:0]  RESET_ODD = 4'b0001 << RESET_LOW;
  localparam logic [3:0]  RESET_EVEN = RESET_CODE[4] ? 4'b0001 << (RESET_LOW + 2'd1) : RESET_ODD;
  localparam logic [15:0] RESET_WEIGHT = reset_weight(RESET_CODE[4:0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= RESET_CODE;
      sel_even   <= RESET_EVEN;
      sel_even_b <= ~RESET_EVEN;
      sel_odd    <= RESET_ODD;
      sel_odd_b  <= ~RESET_ODD;
      weight     <= RESET_WEIGHT;
      weight_b   <= ~RESET_WEIGHT;
    end else begin
      code       <= code_next;
      sel_even   <= even_next;
      sel_even_b <= ~even_next;
      sel_odd    <= odd_next;
      sel_odd_b  <= ~odd_next;
      weight     <= weight_next;
      weight_b   <= ~weight_next;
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
