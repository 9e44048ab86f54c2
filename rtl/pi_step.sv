// Direction of one walker step: towards the target along the shorter way round the
// 128-step circle, a tie at 64 steps going up.
module pi_step (
  input  logic [6:0] target,
  input  logic [6:0] code,
  output logic       up,
  output logic       down
);

  logic [6:0] distance;

  assign distance = target - code;
  assign down = distance[6];
  assign up = !distance[6] && distance != 7'd0;

endmodule
