// 16:32 stage. The 16 data and 16 edge bits of every clk cycle are registered as a half
// word, and two halves make the 32-bit word on clk/2. The lane's first word_clk edge
// after a release carries no word, so the first half registered after reset is dropped
// and pairing starts with the next one.
module deser (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic [15:0] edge_bits,
  output logic [15:0] half_data,
  output logic [15:0] half_edge,
  output logic        half_prev,
  output logic        half_valid,
  output logic        half_high,
  output logic [31:0] word_data,
  output logic        word_strobe,
  output logic        word_valid,
  output logic        word_clk
);

  logic        seen;
  logic [15:0] low_data;

  // half words
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      half_data  <= '0;
      half_edge  <= '0;
      half_prev  <= 1'b0;
      half_valid <= 1'b0;
      half_high  <= 1'b0;
      seen       <= 1'b0;
    end else begin
      half_data  <= data;
      half_edge  <= edge_bits;
      half_prev  <= half_data[15];
      seen       <= 1'b1;
      half_valid <= seen;
      half_high  <= half_valid & ~half_high;
    end
  end

  // words, changing as word_clk falls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_data    <= '0;
      word_data   <= '0;
      word_strobe <= 1'b0;
      word_valid  <= 1'b0;
      word_clk    <= 1'b0;
    end else begin
      word_strobe <= 1'b0;
      if (half_valid && !half_high) begin
        low_data <= half_data;
        word_clk <= 1'b1;
      end
      if (half_valid && half_high) begin
        word_data   <= {half_data, low_data};
        word_strobe <= 1'b1;
        word_valid  <= 1'b1;
        word_clk    <= 1'b0;
      end
    end
  end

endmodule
