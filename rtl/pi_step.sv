// Direction of one walker step: towards the target along the shorter way round the
// 128-step circle, a tie at 64 steps going up. A target within two steps of the code is
// found by comparing it with the code's neighbours, which are registered beside the
// walker's code. A farther target takes the direction registered from the distance in the
// cycle before, which has the same sign unless the target has just moved, so a jump of
// three steps or more starts a cycle late.
module pi_step #(
  parameter logic [6:0] RESET_CODE = 7'd0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] target,
  input  logic [6:0] code,
  output logic       up,
  output logic       down
);

  logic [6:0]      distance;
  logic            far_up;
  logic            far_down;
  logic [3:0][6:0] near;
  logic [3:0][6:0] near_next;
  logic            here;
  logic            near_up;
  logic            near_down;

  assign distance = target - code;

  // near holds code - 2, code - 1, code + 1 and code + 2
  for (genvar k = 0; k < 4; k++) begin : neighbours
    localparam logic [6:0] OFFSET = (k < 2) ? 7'(k - 2) : 7'(k - 1);
    assign near_next[k] = up ? code + OFFSET + 7'd1 : down ? code + OFFSET - 7'd1 : code + OFFSET;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      far_up   <= 1'b0;
      far_down <= 1'b0;
      for (int k = 0; k < 4; k++) near[k] <= RESET_CODE + ((k < 2) ? 7'(k - 2) : 7'(k - 1));
    end else begin
      far_up   <= !distance[6] && distance != 7'd0;
      far_down <= distance[6];
      near     <= near_next;
    end
  end

  assign here = (target == code);
  assign near_up = (target == near[2]) || (target == near[3]);
  assign near_down = (target == near[0]) || (target == near[1]);

  assign up = near_up || (!here && !near_down && far_up);
  assign down = near_down || (!here && !near_up && far_down);

endmodule
