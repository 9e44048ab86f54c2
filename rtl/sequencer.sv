// Bring-up sequencer. It steps from reset through bias wait, DCOC settling, offset
// calibration, CDR acquisition and checker sync to training by software, then switches
// the DCOC to its tracking setting and tracks. Every step has its own time-out in units
// of timeout_scale clk cycles. A step that times out sets its error flag, and the
// sequencer goes on where the lane can still work and stops in FAILED where it can't.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        config_valid,
  input  logic [15:0] timeout_scale,
  input  logic [31:0] timeout_a,
  input  logic [31:0] timeout_b,
  input  logic        force_track,
  input  logic        cal_done,
  input  logic        cal_saturated,
  input  logic        lock,
  input  logic        synced,
  input  logic        limit,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic        retrain,
  input  logic [4:0]  flags_clear,
  output logic [3:0]  state,
  output logic        fast,
  output logic        cal,
  output logic        cal_start,
  output logic        cdr_enable,
  output logic        check_force,
  output logic        background,
  output logic        train_request,
  output logic        trained,
  output logic [4:0]  err_flags,
  output logic [15:0] retrains,
  output logic [23:0] bringup_cycles
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] DCOC_SETTLE = 4'd2;
  localparam logic [3:0] OFFSET_CAL = 4'd3;
  localparam logic [3:0] CDR_ACQUIRE = 4'd4;
  localparam logic [3:0] CHECK_SYNC = 4'd5;
  localparam logic [3:0] TRAIN = 4'd6;
  localparam logic [3:0] DCOC_TRACK = 4'd7;
  localparam logic [3:0] TRACK = 4'd8;
  localparam logic [3:0] FAILED = 4'd9;

  localparam int CAL_FLAG = 0;
  localparam int LOCK_FLAG = 1;
  localparam int SYNC_FLAG = 2;
  localparam int TRAIN_FLAG = 3;
  localparam int LIMIT_FLAG = 4;

  logic [15:0] prescale;
  logic        tick;
  logic [23:0] wait_ticks;
  logic        entered;
  logic        adjusting;
  logic        expired;
  logic [3:0]  next_state;
  logic        training_passed;
  logic [4:0]  raise;
  logic        timing_bringup;
  logic [23:0] bringup_count;

  // time-out unit, counted down so that no compare with the scale is needed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prescale <= '0;
      tick     <= 1'b0;
    end else if (prescale <= 16'd1) begin
      prescale <= timeout_scale;
      tick     <= 1'b1;
    end else begin
      prescale <= prescale - 16'd1;
      tick     <= 1'b0;
    end
  end

  // time allowed in each state
  always_comb begin
    case (state)
      BIAS:        wait_ticks = {16'd0, timeout_a[7:0]};
      DCOC_SETTLE: wait_ticks = {16'd0, timeout_a[15:8]};
      OFFSET_CAL:  wait_ticks = {16'd0, timeout_a[23:16]};
      CDR_ACQUIRE: wait_ticks = {16'd0, timeout_a[31:24]};
      CHECK_SYNC:  wait_ticks = {16'd0, timeout_b[7:0]};
      TRAIN:       wait_ticks = timeout_b[31:8];
      DCOC_TRACK:  wait_ticks = {16'd0, timeout_a[7:0]};
      default:     wait_ticks = '1;
    endcase
  end

  // The time allowed is loaded in the first cycle of a state, the second cycle takes one
  // off, and the ticks then count it down past zero, so the sign bit is the time-out and no
  // wide compare is needed. The count is split in two halves with a registered borrow, so a
  // state lasts up to three cycles longer than its time-out.
  logic [11:0] remaining_low;
  logic [12:0] remaining_high;
  logic        borrow;
  logic        count_down;

  assign count_down = adjusting || (tick && !remaining_high[12]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      entered        <= 1'b1;
      adjusting      <= 1'b0;
      remaining_low  <= '0;
      remaining_high <= '0;
      borrow         <= 1'b0;
    end else begin
      entered   <= (next_state != state);
      adjusting <= entered;
      if (entered) begin
        remaining_low  <= wait_ticks[11:0];
        remaining_high <= {1'b0, wait_ticks[23:12]};
        borrow         <= 1'b0;
      end else begin
        borrow <= count_down && remaining_low == 12'd0;
        if (count_down) remaining_low <= remaining_low - 12'd1;
        if (borrow) remaining_high <= remaining_high - 13'd1;
      end
    end
  end

  assign expired = !entered && !adjusting && !borrow && remaining_high[12];

  // transitions
  always_comb begin
    next_state = state;
    raise = '0;
    case (state)
      RESET:       if (config_valid) next_state = BIAS;
      BIAS:        if (expired) next_state = DCOC_SETTLE;
      DCOC_SETTLE: if (expired) begin
                     next_state = OFFSET_CAL;
                     raise[LIMIT_FLAG] = limit;
                   end
      OFFSET_CAL:  if (cal_done) next_state = CDR_ACQUIRE;
                   else if (expired) begin
                     next_state = CDR_ACQUIRE;
                     raise[CAL_FLAG] = 1'b1;
                   end
      CDR_ACQUIRE: if (lock) next_state = CHECK_SYNC;
                   else if (expired) begin
                     next_state = FAILED;
                     raise[LOCK_FLAG] = 1'b1;
                   end
      CHECK_SYNC:  if (synced) next_state = TRAIN;
                   else if (expired) begin
                     next_state = FAILED;
                     raise[SYNC_FLAG] = 1'b1;
                   end
      TRAIN:       if (train_done) next_state = DCOC_TRACK;
                   else if (train_fail || expired) begin
                     next_state = DCOC_TRACK;
                     raise[TRAIN_FLAG] = 1'b1;
                   end
      DCOC_TRACK:  if (expired) begin
                     next_state = TRACK;
                     raise[LIMIT_FLAG] = limit;
                   end
      TRACK:       if (retrain) next_state = TRAIN;
      FAILED:      next_state = FAILED;
      default:     next_state = FAILED;
    endcase
    if (cal_saturated) raise[CAL_FLAG] = 1'b1;
    if (limit && (state == OFFSET_CAL || state == CDR_ACQUIRE || state == CHECK_SYNC ||
                  state == TRAIN || state == TRACK)) raise[LIMIT_FLAG] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= RESET;
      err_flags       <= '0;
      training_passed <= 1'b0;
      trained         <= 1'b0;
      retrains        <= '0;
      bringup_count   <= '0;
      timing_bringup  <= 1'b1;
      cal_start       <= 1'b0;
    end else begin
      state     <= next_state;
      cal_start <= (state == DCOC_SETTLE) && (next_state == OFFSET_CAL);

      err_flags <= (err_flags & ~flags_clear) | raise;

      if (state == TRAIN && next_state != TRAIN) training_passed <= train_done;
      if (state == TRACK && next_state == TRAIN) begin
        trained         <= 1'b0;
        training_passed <= 1'b0;
        if (retrains != 16'hffff) retrains <= retrains + 16'd1;
      end else if (next_state == TRACK) begin
        trained <= training_passed;
      end

      // reset release to the first trained
      if (timing_bringup) begin
        if (trained) begin
          timing_bringup <= 1'b0;
        end else if (bringup_count != 24'hffffff) begin
          bringup_count <= bringup_count + 24'd1;
        end
      end
    end
  end

  assign bringup_cycles = timing_bringup ? 24'd0 : bringup_count;

  // lane controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast          <= 1'b0;
      cal           <= 1'b0;
      cdr_enable    <= 1'b0;
      check_force   <= 1'b0;
      background    <= 1'b0;
      train_request <= 1'b0;
    end else begin
      fast          <= !force_track && (next_state >= DCOC_SETTLE && next_state <= TRAIN);
      cal           <= (next_state == OFFSET_CAL);
      cdr_enable    <= (next_state >= CDR_ACQUIRE);
      check_force   <= (next_state == CHECK_SYNC);
      background    <= (next_state >= CHECK_SYNC && next_state <= TRACK);
      train_request <= (next_state == TRAIN);
    end
  end

endmodule
