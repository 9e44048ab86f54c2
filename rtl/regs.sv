// APB register block on pclk. Control fields, and write pulses held until the control
// crossing has taken them, go to the clk domain, and status is read from the status
// crossing's copy. Reads are registered in the setup phase and writes act in the access
// phase, so pready is always high.
module regs (
  input  logic             pclk,
  input  logic             rst_n,
  input  logic             psel,
  input  logic             penable,
  input  logic             pwrite,
  input  logic [7:0]       paddr,
  input  logic [31:0]      pwdata,
  output logic [31:0]      prdata,
  output logic             pready,

  // control, to the clk domain
  output logic [3:0]       ctle,
  output logic [2:0]       vga,
  output logic [2:0]       kp_log2,
  output logic [3:0]       ki_log2,
  output logic [6:0]       data_offset,
  output logic             probe,
  output logic             freeze,
  output logic             force_track,
  output logic             prbs31,
  output logic             check_run,
  output logic [15:0]      timeout_scale,
  output logic [31:0]      timeout_a,
  output logic [31:0]      timeout_b,
  output logic             background_enable,
  output logic [3:0]       background_gain,
  output logic [7:0][5:0]  trim_value,
  output logic [4:0]       probe_step,
  output logic [5:0]       slice_level,
  output logic             train_done,
  output logic             train_fail,
  output logic             retrain,
  output logic [4:0]       flags_clear,
  output logic             check_clear,
  output logic [7:0]       trim_write,
  input  logic             pulses_taken,
  output logic             soft_reset,

  // status, from the clk domain
  input  logic [3:0]       state,
  input  logic             lock,
  input  logic             trained,
  input  logic             train_request,
  input  logic [4:0]       err_flags,
  input  logic             cal_busy,
  input  logic             checker_synced,
  input  logic             fast,
  input  logic [6:0]       edge_code,
  input  logic [6:0]       data_code,
  input  logic [15:0]      integral,
  input  logic [31:0]      errors,
  input  logic [31:0]      bits,
  input  logic [7:0][5:0]  trim_code,
  input  logic [31:0]      retrains,
  input  logic [31:0]      bringup_cycles
);

  localparam logic [7:0] ID = 8'h00;
  localparam logic [7:0] CONTROL = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] FLAGS_CLEAR = 8'h0c;
  localparam logic [7:0] CODES = 8'h10;
  localparam logic [7:0] CDR = 8'h14;
  localparam logic [7:0] PHASE = 8'h18;
  localparam logic [7:0] CHECK_CTRL = 8'h1c;
  localparam logic [7:0] ERRORS = 8'h20;
  localparam logic [7:0] BITS = 8'h24;
  localparam logic [7:0] TIMEOUT_SCALE = 8'h28;
  localparam logic [7:0] TIMEOUT_A = 8'h2c;
  localparam logic [7:0] TIMEOUT_B = 8'h30;
  localparam logic [7:0] CAL_CTRL = 8'h34;
  localparam logic [7:0] PROBE_OFFSET = 8'h38;
  localparam logic [7:0] SLICE = 8'h3c;
  localparam logic [7:0] TRIM0 = 8'h40;
  localparam logic [7:0] TRIM7 = 8'h5c;
  localparam logic [7:0] RETRAINS = 8'h60;
  localparam logic [7:0] TIMERS = 8'h64;

  localparam logic [31:0] ID_VALUE = 32'h5049524f;

  logic write;
  logic setup_read;
  logic [2:0] trim_index;
  logic [31:0] read_value;

  assign pready = 1'b1;
  assign write = psel && penable && pwrite;
  assign setup_read = psel && !penable && !pwrite;
  assign trim_index = paddr[4:2];

  // writes
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      ctle              <= 4'd8;
      vga               <= 3'd0;
      kp_log2           <= 3'd0;
      ki_log2           <= 4'd6;
      data_offset       <= 7'd16;
      probe             <= 1'b0;
      freeze            <= 1'b0;
      force_track       <= 1'b0;
      prbs31            <= 1'b0;
      check_run         <= 1'b0;
      timeout_scale     <= 16'd156;
      timeout_a         <= {8'd40, 8'd40, 8'd20, 8'd2};
      timeout_b         <= {24'd350, 8'd10};
      background_enable <= 1'b1;
      background_gain   <= 4'd8;
      trim_value        <= '0;
      probe_step        <= 5'd4;
      slice_level       <= 6'd0;
      train_done        <= 1'b0;
      train_fail        <= 1'b0;
      retrain           <= 1'b0;
      flags_clear       <= '0;
      check_clear       <= 1'b0;
      trim_write        <= '0;
      soft_reset        <= 1'b0;
    end else begin
      // a pulse taken by the crossing is cleared unless written again now
      if (pulses_taken) begin
        train_done  <= 1'b0;
        train_fail  <= 1'b0;
        retrain     <= 1'b0;
        flags_clear <= '0;
        check_clear <= 1'b0;
        trim_write  <= '0;
      end
      soft_reset <= 1'b0;

      if (write) begin
        case (paddr)
          CONTROL: begin
            if (pwdata[0]) train_done <= 1'b1;
            if (pwdata[1]) train_fail <= 1'b1;
            if (pwdata[2]) retrain <= 1'b1;
            force_track <= pwdata[3];
            prbs31      <= pwdata[4];
            soft_reset  <= pwdata[5];
            // a soft reset ends a probe, or the CDR would come back with its votes ignored
            if (pwdata[5]) probe <= 1'b0;
          end
          FLAGS_CLEAR: flags_clear <= (pulses_taken ? 5'd0 : flags_clear) | pwdata[4:0];
          CODES: begin
            ctle <= pwdata[3:0];
            vga  <= pwdata[6:4];
          end
          CDR: begin
            kp_log2     <= pwdata[2:0];
            ki_log2     <= pwdata[6:3];
            data_offset <= pwdata[13:7];
            probe       <= pwdata[14];
            freeze      <= pwdata[15];
          end
          CHECK_CTRL: begin
            if (pwdata[0]) check_clear <= 1'b1;
            check_run <= pwdata[1];
          end
          TIMEOUT_SCALE: timeout_scale <= pwdata[15:0];
          TIMEOUT_A:     timeout_a <= pwdata;
          TIMEOUT_B:     timeout_b <= pwdata;
          CAL_CTRL: begin
            background_enable <= pwdata[0];
            background_gain   <= pwdata[7:4];
          end
          PROBE_OFFSET:  probe_step <= pwdata[4:0];
          SLICE:         slice_level <= pwdata[5:0];
          default: begin
            if (paddr >= TRIM0 && paddr <= TRIM7 && paddr[1:0] == 2'd0) begin
              trim_value[trim_index] <= pwdata[5:0];
              trim_write[trim_index] <= 1'b1;
            end
          end
        endcase
      end
    end
  end

  // readback
  always_comb begin
    read_value = '0;
    case (paddr)
      ID:            read_value = ID_VALUE;
      CONTROL:       read_value = {27'd0, prbs31, force_track, 3'd0};
      STATUS:        read_value = {17'd0, fast, checker_synced, cal_busy, err_flags,
                                   train_request, trained, lock, state};
      CODES:         read_value = {25'd0, vga, ctle};
      CDR:           read_value = {16'd0, freeze, probe, data_offset, ki_log2, kp_log2};
      PHASE:         read_value = {integral, 2'd0, data_code, edge_code};
      CHECK_CTRL:    read_value = {30'd0, check_run, 1'b0};
      ERRORS:        read_value = errors;
      BITS:          read_value = bits;
      TIMEOUT_SCALE: read_value = {16'd0, timeout_scale};
      TIMEOUT_A:     read_value = timeout_a;
      TIMEOUT_B:     read_value = timeout_b;
      CAL_CTRL:      read_value = {24'd0, background_gain, 3'd0, background_enable};
      PROBE_OFFSET:  read_value = {27'd0, probe_step};
      SLICE:         read_value = {26'd0, slice_level};
      RETRAINS:      read_value = retrains;
      TIMERS:        read_value = bringup_cycles;
      default: begin
        if (paddr >= TRIM0 && paddr <= TRIM7 && paddr[1:0] == 2'd0)
          read_value = {26'd0, trim_code[trim_index]};
      end
    endcase
  end

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n)          prdata <= '0;
    else if (setup_read) prdata <= read_value;
  end

endmodule
