// Logic of the lane. The recovered clk domain holds the 16:32 stage, CDR, interpolator
// walkers, offset calibration, sequencer and checker, and pclk holds the registers.
// Two bundle crossings connect them, one for control and one for status. A soft reset
// from the registers resets the clk domain, both crossings and the analog divider
// together, so the toggles of the crossings always restart from a common state.
module piro_logic (
  input  logic                rst_n,
  input  logic                clk,
  input  logic [15:0]         data,
  input  logic [15:0]         edge_bits,
  input  logic                limit,
  input  logic                pclk,
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [31:0]         prdata,
  output logic                pready,
  output logic [31:0]         rx_word,
  output logic                word_clk,
  output logic                word_valid,
  output logic                lock,
  output logic                trained,
  output logic [4:0]          err_flags,
  output logic                ana_rst,
  output logic                fast,
  output logic                cal,
  output logic [3:0]          ctle,
  output logic [3:0]          ctle_b,
  output logic [2:0]          vga,
  output logic [2:0]          vga_b,
  output logic [3:0]          dsel_even,
  output logic [3:0]          dsel_even_b,
  output logic [3:0]          dsel_odd,
  output logic [3:0]          dsel_odd_b,
  output logic [15:0]         dweight,
  output logic [15:0]         dweight_b,
  output logic [3:0]          esel_even,
  output logic [3:0]          esel_even_b,
  output logic [3:0]          esel_odd,
  output logic [3:0]          esel_odd_b,
  output logic [15:0]         eweight,
  output logic [15:0]         eweight_b,
  output logic [7:0][4:0]     trim_lvl,
  output logic [7:0]          trim_sign,
  output logic [7:0]          trim_sign_b,
  output logic [1:0][4:0]     slice_lvl,
  output logic [1:0]          slice_sign_b,
  output logic [6:0]          edge_code_o,
  output logic [6:0]          data_code_o
);

  localparam int SOFT_RESET_CYCLES = 16;

  // resets
  logic       prst_n;
  logic       pcore_rst_n;
  logic       crst_n;
  logic       core_rst_n;
  logic [4:0] soft_count;
  logic       soft_hold;
  logic       soft_reset;

  reset_sync pclk_reset (.clk(pclk), .rst_n_in(rst_n), .rst_n_out(prst_n));

  // soft reset holds the core in reset for a few pclk cycles
  always_ff @(posedge pclk or negedge prst_n) begin
    if (!prst_n) begin
      soft_count <= '0;
      soft_hold  <= 1'b0;
    end else begin
      if (soft_reset) soft_count <= 5'(SOFT_RESET_CYCLES);
      else if (soft_count != 5'd0) soft_count <= soft_count - 5'd1;
      soft_hold <= soft_reset || soft_count > 5'd1;
    end
  end

  assign core_rst_n = rst_n & ~soft_hold;

  reset_sync pclk_core_reset (.clk(pclk), .rst_n_in(core_rst_n), .rst_n_out(pcore_rst_n));
  reset_sync clk_core_reset (.clk(clk), .rst_n_in(core_rst_n), .rst_n_out(crst_n));

  // the divider stays in reset until pclk has seen the release
  assign ana_rst = ~pcore_rst_n;

  // registers
  logic [3:0]      reg_ctle;
  logic [2:0]      reg_vga;
  logic [2:0]      reg_kp;
  logic [3:0]      reg_ki;
  logic [6:0]      reg_offset;
  logic            reg_probe;
  logic            reg_freeze;
  logic            reg_force_track;
  logic            reg_prbs31;
  logic            reg_check_run;
  logic [15:0]     reg_scale;
  logic [31:0]     reg_timeout_a;
  logic [31:0]     reg_timeout_b;
  logic            reg_background;
  logic [3:0]      reg_gain;
  logic [7:0][5:0] reg_trim;
  logic [4:0]      reg_probe_step;
  logic [5:0]      reg_slice;
  logic            reg_train_done;
  logic            reg_train_fail;
  logic            reg_retrain;
  logic [4:0]      reg_flags_clear;
  logic            reg_check_clear;
  logic [7:0]      reg_trim_write;
  logic            pulses_taken;

  logic [3:0]      st_state;
  logic            st_lock;
  logic            st_trained;
  logic            st_train_request;
  logic [4:0]      st_err_flags;
  logic            st_cal_busy;
  logic            st_synced;
  logic            st_fast;
  logic [6:0]      st_edge_code;
  logic [6:0]      st_data_code;
  logic [15:0]     st_integral;
  logic [31:0]     st_errors;
  logic [31:0]     st_bits;
  logic [7:0][5:0] st_trim;
  logic [31:0]     st_retrains;
  logic [31:0]     st_bringup;

  regs registers (
    .pclk             (pclk),
    .rst_n            (prst_n),
    .psel             (psel),
    .penable          (penable),
    .pwrite           (pwrite),
    .paddr            (paddr),
    .pwdata           (pwdata),
    .prdata           (prdata),
    .pready           (pready),
    .ctle             (reg_ctle),
    .vga              (reg_vga),
    .kp_log2          (reg_kp),
    .ki_log2          (reg_ki),
    .data_offset      (reg_offset),
    .probe            (reg_probe),
    .freeze           (reg_freeze),
    .force_track      (reg_force_track),
    .prbs31           (reg_prbs31),
    .check_run        (reg_check_run),
    .timeout_scale    (reg_scale),
    .timeout_a        (reg_timeout_a),
    .timeout_b        (reg_timeout_b),
    .background_enable(reg_background),
    .background_gain  (reg_gain),
    .trim_value       (reg_trim),
    .probe_step       (reg_probe_step),
    .slice_level      (reg_slice),
    .train_done       (reg_train_done),
    .train_fail       (reg_train_fail),
    .retrain          (reg_retrain),
    .flags_clear      (reg_flags_clear),
    .check_clear      (reg_check_clear),
    .trim_write       (reg_trim_write),
    .pulses_taken     (pulses_taken),
    .soft_reset       (soft_reset),
    .state            (st_state),
    .lock             (st_lock),
    .trained          (st_trained),
    .train_request    (st_train_request),
    .err_flags        (st_err_flags),
    .cal_busy         (st_cal_busy),
    .checker_synced   (st_synced),
    .fast             (st_fast),
    .edge_code        (st_edge_code),
    .data_code        (st_data_code),
    .integral         (st_integral),
    .errors           (st_errors),
    .bits             (st_bits),
    .trim_code        (st_trim),
    .retrains         (st_retrains),
    .bringup_cycles   (st_bringup)
  );

  // control crossing, pclk to clk
  localparam int CONTROL_WIDTH = 4 + 3 + 3 + 4 + 7 + 5 + 16 + 32 + 32 + 1 + 4 + 48 + 5 + 6 + 3 + 5 + 1 + 8;
  localparam logic [CONTROL_WIDTH-1:0] CONTROL_RESET = {
    4'd8, 3'd0, 3'd0, 4'd6, 7'd16, 5'd0, 16'd156, 8'd40, 8'd40, 8'd20, 8'd2, 24'd350, 8'd10,
    1'b1, 4'd8, 48'd0, 5'd4, 6'd0, 3'd0, 5'd0, 1'b0, 8'd0};

  logic [CONTROL_WIDTH-1:0] control_in;
  logic [CONTROL_WIDTH-1:0] control;
  logic                     control_load;
  logic                     control_valid;

  assign control_in = {
    reg_ctle, reg_vga, reg_kp, reg_ki, reg_offset,
    reg_probe, reg_freeze, reg_force_track, reg_prbs31, reg_check_run,
    reg_scale, reg_timeout_a, reg_timeout_b, reg_background, reg_gain, reg_trim, reg_probe_step,
    reg_slice, reg_train_done, reg_train_fail, reg_retrain, reg_flags_clear, reg_check_clear, reg_trim_write};

  bundle_sync #(.WIDTH(CONTROL_WIDTH), .RESET(CONTROL_RESET)) control_crossing (
    .src_clk  (pclk),
    .src_rst_n(pcore_rst_n),
    .src_data (control_in),
    .src_taken(pulses_taken),
    .dst_clk  (clk),
    .dst_rst_n(crst_n),
    .dst_data (control),
    .dst_load (control_load),
    .dst_valid(control_valid)
  );

  logic [3:0]      c_ctle;
  logic [2:0]      c_vga;
  logic [2:0]      c_kp;
  logic [3:0]      c_ki;
  logic [6:0]      c_offset;
  logic            c_probe;
  logic            c_freeze;
  logic            c_force_track;
  logic            c_prbs31;
  logic            c_check_run;
  logic [15:0]     c_scale;
  logic [31:0]     c_timeout_a;
  logic [31:0]     c_timeout_b;
  logic            c_background;
  logic [3:0]      c_gain;
  logic [7:0][5:0] c_trim;
  logic [4:0]      c_probe_step;
  logic [5:0]      c_slice;
  logic            c_train_done;
  logic            c_train_fail;
  logic            c_retrain;
  logic [4:0]      c_flags_clear;
  logic            c_check_clear;
  logic [7:0]      c_trim_write;
  logic [16:0]     control_pulses;

  assign {c_ctle, c_vga, c_kp, c_ki, c_offset,
          c_probe, c_freeze, c_force_track, c_prbs31, c_check_run,
          c_scale, c_timeout_a, c_timeout_b, c_background, c_gain, c_trim, c_probe_step,
          c_slice, control_pulses} = control;

  // pulses act once, in the cycle the crossing loads them
  assign {c_train_done, c_train_fail, c_retrain, c_flags_clear, c_check_clear, c_trim_write} =
         control_load ? control_pulses : 17'd0;

  // limit comparator
  logic limit_sync;
  bit_sync limit_synchroniser (.clk(clk), .rst_n(crst_n), .in(limit), .out(limit_sync));

  // 16:32 stage
  logic [15:0] half_data;
  logic [15:0] half_edge;
  logic        half_prev;
  logic        half_valid;
  logic        half_high;
  logic [31:0] word_data;
  logic        word_strobe;

  deser deserializer (
    .clk        (clk),
    .rst_n      (crst_n),
    .data       (data),
    .edge_bits  (edge_bits),
    .half_data  (half_data),
    .half_edge  (half_edge),
    .half_prev  (half_prev),
    .half_valid (half_valid),
    .half_high  (half_high),
    .word_data  (word_data),
    .word_strobe(word_strobe),
    .word_valid (word_valid),
    .word_clk   (word_clk)
  );

  assign rx_word = word_data;

  // CDR
  logic signed [1:0]  vote;
  logic               vote_strobe;
  logic               cdr_enable;
  logic [6:0]         edge_target;
  logic               edge_up;
  logic               edge_down;
  logic [6:0]         data_target;
  logic               data_up;
  logic               data_down;
  logic signed [15:0] integral;

  cdr_vote phase_detector (
    .clk        (clk),
    .rst_n      (crst_n),
    .half_data  (half_data),
    .half_edge  (half_edge),
    .half_prev  (half_prev),
    .half_valid (half_valid),
    .half_high  (half_high),
    .vote       (vote),
    .vote_strobe(vote_strobe)
  );

  cdr_filter loop_filter (
    .clk        (clk),
    .rst_n      (crst_n),
    .enable     (cdr_enable),
    .vote       (vote),
    .vote_strobe(vote_strobe),
    .kp_log2    (c_kp),
    .ki_log2    (c_ki),
    .data_offset(c_offset),
    .probe      (c_probe),
    .freeze     (c_freeze),
    .edge_code  (edge_code_o),
    .edge_target(edge_target),
    .data_target(data_target),
    .integral   (integral),
    .lock       (lock)
  );

  // interpolator codes
  pi_step #(.RESET_CODE(7'd0)) edge_step (
    .clk   (clk),
    .rst_n (crst_n),
    .target(edge_target),
    .code  (edge_code_o),
    .up    (edge_up),
    .down  (edge_down)
  );

  pi_decode #(.RESET_CODE(7'd0)) edge_interpolators (
    .clk       (clk),
    .rst_n     (crst_n),
    .step_up   (edge_up),
    .step_down (edge_down),
    .code      (edge_code_o),
    .sel_even  (esel_even),
    .sel_even_b(esel_even_b),
    .sel_odd   (esel_odd),
    .sel_odd_b (esel_odd_b),
    .weight    (eweight),
    .weight_b  (eweight_b)
  );

  pi_step #(.RESET_CODE(7'd16)) data_step (
    .clk   (clk),
    .rst_n (crst_n),
    .target(data_target),
    .code  (data_code_o),
    .up    (data_up),
    .down  (data_down)
  );

  pi_decode #(.RESET_CODE(7'd16)) data_interpolators (
    .clk       (clk),
    .rst_n     (crst_n),
    .step_up   (data_up),
    .step_down (data_down),
    .code      (data_code_o),
    .sel_even  (dsel_even),
    .sel_even_b(dsel_even_b),
    .sel_odd   (dsel_odd),
    .sel_odd_b (dsel_odd_b),
    .weight    (dweight),
    .weight_b  (dweight_b)
  );

  // slicer trims
  logic            cal_start;
  logic            cal_busy;
  logic            cal_done;
  logic            cal_saturated;
  logic            sequencer_background;
  logic [7:0][5:0] level;
  logic            train_request;
  logic [7:0][5:0] trim_code;

  offset_cal calibration (
    .clk       (clk),
    .rst_n     (crst_n),
    .start     (cal_start),
    .half_data (half_data),
    .half_edge (half_edge),
    .half_prev (half_prev),
    .half_valid(half_valid),
    .half_high (half_high),
    .background(sequencer_background && c_background && lock && !c_probe && !c_freeze),
    .gain      (c_gain),
    .trim_write(c_trim_write),
    .trim_value(c_trim),
    .level     (level),
    .busy      (cal_busy),
    .done      (cal_done),
    .saturated (cal_saturated)
  );

  for (genvar k = 0; k < 8; k++) begin : trim_lines
    assign trim_lvl[k]    = level[k][4:0];
    assign trim_sign[k]   = ~level[k][5];
    assign trim_sign_b[k] = level[k][5];
    assign trim_code[k]   = {~level[k][5], level[k][4:0] ^ {5{~level[k][5]}}};
  end

  // The probe offset acts in training only, so a probe bit left set after a time-out can't
  // hold it. The slice codes take the offset; the trims are calibration's alone.
  probe_offset slice_codes (
    .clk         (clk),
    .rst_n       (crst_n),
    .active      (c_probe && train_request),
    .hold        (cal),
    .step        (c_probe_step),
    .slice       (c_slice),
    .slice_lvl   (slice_lvl),
    .slice_sign_b(slice_sign_b)
  );

  // checker
  logic synced;
  logic check_force;
  logic [31:0] errors;
  logic [31:0] bits;

  prbs pattern_checker (
    .clk        (clk),
    .rst_n      (crst_n),
    .word       (word_data),
    .word_strobe(word_strobe),
    .prbs31     (c_prbs31),
    .active     (c_check_run || check_force),
    .clear      (c_check_clear),
    .synced     (synced),
    .errors     (errors),
    .bits       (bits)
  );

  // bring-up
  logic [3:0]  state;
  logic [15:0] retrains;
  logic [23:0] bringup_cycles;

  sequencer bringup (
    .clk           (clk),
    .rst_n         (crst_n),
    .config_valid  (control_valid),
    .timeout_scale (c_scale),
    .timeout_a     (c_timeout_a),
    .timeout_b     (c_timeout_b),
    .force_track   (c_force_track),
    .cal_done      (cal_done),
    .cal_saturated (cal_saturated),
    .lock          (lock),
    .synced        (synced),
    .limit         (limit_sync),
    .train_done    (c_train_done),
    .train_fail    (c_train_fail),
    .retrain       (c_retrain),
    .flags_clear   (c_flags_clear),
    .state         (state),
    .fast          (fast),
    .cal           (cal),
    .cal_start     (cal_start),
    .cdr_enable    (cdr_enable),
    .check_force   (check_force),
    .background    (sequencer_background),
    .train_request (train_request),
    .trained       (trained),
    .err_flags     (err_flags),
    .retrains      (retrains),
    .bringup_cycles(bringup_cycles)
  );

  // analog codes
  always_ff @(posedge clk or negedge crst_n) begin
    if (!crst_n) begin
      ctle   <= 4'd8;
      ctle_b <= ~4'd8;
      vga    <= 3'd0;
      vga_b  <= ~3'd0;
    end else begin
      ctle   <= c_ctle;
      ctle_b <= ~c_ctle;
      vga    <= c_vga;
      vga_b  <= ~c_vga;
    end
  end

  // status crossing, clk to pclk
  localparam int STATUS_WIDTH = 4 + 3 + 5 + 3 + 7 + 7 + 16 + 32 + 32 + 48 + 16 + 24;

  logic [STATUS_WIDTH-1:0] status_in;
  logic [STATUS_WIDTH-1:0] status;

  // the status copy is read whenever software asks, so its strobes go unused
  /* verilator lint_off UNUSEDSIGNAL */
  logic                    status_taken;
  logic                    status_load;
  logic                    status_valid;
  /* verilator lint_on UNUSEDSIGNAL */

  assign status_in = {
    state, lock, trained, train_request, err_flags, cal_busy, synced, fast,
    edge_code_o, data_code_o, integral, errors, bits, trim_code, retrains, bringup_cycles};

  bundle_sync #(.WIDTH(STATUS_WIDTH)) status_crossing (
    .src_clk  (clk),
    .src_rst_n(crst_n),
    .src_data (status_in),
    .src_taken(status_taken),
    .dst_clk  (pclk),
    .dst_rst_n(pcore_rst_n),
    .dst_data (status),
    .dst_load (status_load),
    .dst_valid(status_valid)
  );

  // the retrain count saturates at 16 bits and the bring-up time at 24 bits (107 ms)
  assign {st_state, st_lock, st_trained, st_train_request, st_err_flags, st_cal_busy, st_synced,
          st_fast, st_edge_code, st_data_code, st_integral, st_errors, st_bits, st_trim,
          st_retrains[15:0], st_bringup[23:0]} = status;
  assign st_retrains[31:16] = '0;
  assign st_bringup[31:24] = '0;

endmodule
