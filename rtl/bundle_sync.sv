// Carries a bundle of bits from one clock domain to another with a toggle request and
// acknowledge. The source captures its input whenever the previous transfer has been
// acknowledged and holds it until the next acknowledge, so the destination loads a
// stable word. The bundle is resent continuously, so the destination always follows
// the source within one round trip (about three cycles of each clock).
module bundle_sync #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  output logic             src_taken,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_load,
  output logic             dst_valid
);

  logic [WIDTH-1:0] hold;
  logic             request;
  logic             ack_sync;
  logic             request_sync;
  logic             request_seen;

  // source side
  bit_sync ack_synchroniser (
    .clk  (src_clk),
    .rst_n(src_rst_n),
    .in   (request_seen),
    .out  (ack_sync)
  );

  assign src_taken = (ack_sync == request);

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      hold    <= '0;
      request <= 1'b0;
    end else if (src_taken) begin
      hold    <= src_data;
      request <= ~request;
    end
  end

  // destination side
  bit_sync request_synchroniser (
    .clk  (dst_clk),
    .rst_n(dst_rst_n),
    .in   (request),
    .out  (request_sync)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data     <= RESET;
      dst_load     <= 1'b0;
      dst_valid    <= 1'b0;
      request_seen <= 1'b0;
    end else begin
      dst_load <= 1'b0;
      if (request_sync != request_seen) begin
        dst_data     <= hold;
        dst_load     <= 1'b1;
        dst_valid    <= 1'b1;
        request_seen <= request_sync;
      end
    end
  end

endmodule
