// Reset test of piro_logic: every output bit must be known during reset and after release
`timescale 1ns / 1ps

module reset_test;

  localparam int PATTERNS = 4;
  localparam int CYCLES_AFTER = 400;
  localparam int OUTPUT_BITS = 32 + 1 + 32 + 1 + 1 + 1 + 1 + 5 + 1 + 1 + 1 + 4 + 4 + 3 + 3
                             + 4 * 4 + 16 * 2 + 4 * 4 + 16 * 2 + 40 + 8 + 8 + 10 + 2 + 7 + 7;

  logic                rst_n = 1'b0;
  logic                clk = 1'b0;
  logic [15:0]         data = '0;
  logic [15:0]         edge_bits = '0;
  logic                limit = 1'b0;
  logic                pclk = 1'b0;
  logic                psel = 1'b0;
  logic                penable = 1'b0;
  logic                pwrite = 1'b0;
  logic [7:0]          paddr = '0;
  logic [31:0]         pwdata = '0;
  wire  [31:0]         prdata;
  wire                 pready;
  wire  [31:0]         rx_word;
  wire                 word_clk;
  wire                 word_valid;
  wire                 lock;
  wire                 trained;
  wire  [4:0]          err_flags;
  wire                 ana_rst;
  wire                 fast;
  wire                 cal;
  wire  [3:0]          ctle, ctle_b;
  wire  [2:0]          vga, vga_b;
  wire  [3:0]          dsel_even, dsel_even_b, dsel_odd, dsel_odd_b;
  wire  [15:0]         dweight, dweight_b;
  wire  [3:0]          esel_even, esel_even_b, esel_odd, esel_odd_b;
  wire  [15:0]         eweight, eweight_b;
  wire  [7:0][4:0]     trim_lvl;
  wire  [7:0]          trim_sign, trim_sign_b;
  wire  [1:0][4:0]     slice_lvl;
  wire  [1:0]          slice_sign_b;
  wire  [6:0]          edge_code_o, data_code_o;

  piro_logic dut (.*);

  always #3.2 clk = ~clk;
  always #10 pclk = ~pclk;

  wire [OUTPUT_BITS-1:0] outputs = {
    prdata, pready, rx_word, word_clk, word_valid, lock, trained, err_flags, ana_rst, fast, cal,
    ctle, ctle_b, vga, vga_b, dsel_even, dsel_even_b, dsel_odd, dsel_odd_b, dweight, dweight_b,
    esel_even, esel_even_b, esel_odd, esel_odd_b, eweight, eweight_b, trim_lvl, trim_sign,
    trim_sign_b, slice_lvl, slice_sign_b, edge_code_o, data_code_o};

  logic [OUTPUT_BITS-1:0] unknown = '0;
  int seed;
  int count;

  task automatic check_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  // legal APB reads of every register address
  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= 1'b0;
    paddr   <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // random data and edge bits
  always @(negedge clk) begin
    data      <= 16'($urandom(seed));
    edge_bits <= 16'($urandom(seed));
    seed      <= seed + 1;
  end

  initial begin
    for (int pattern = 0; pattern < PATTERNS; pattern++) begin
      seed = 1000 + 17 * pattern;
      limit = pattern[0];
      rst_n = 1'b0;
      repeat (8) @(posedge pclk);
      check_outputs();
      if (pattern[1]) apb_read(8'h08);
      check_outputs();
      @(negedge pclk);
      rst_n = 1'b1;
      for (int cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
        @(negedge clk);
        check_outputs();
        if (pattern[1] && cycle % 16 == 0) begin
          fork
            apb_read(8'(4 * ((cycle / 16) % 26)));
          join_none
        end
      end
      wait fork;
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (unknown[i]) count++;
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
