// Calibration sequencer with mode control and the analog control outputs.
module aboc_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode_force,        // CTRL[1:0]
  input  logic       restart,           // CTRL[7] written
  input  logic [7:0] settle_wait,       // SETTLE_WAIT
  input  logic [1:0] isel_dual,
  input  logic [1:0] isel_single,
  input  logic       trim_done,
  input  logic       trim_failed,
  input  logic       coarse_done,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       lock_found,
  input  logic       lock_lost,
  input  logic       timed_out,
  output logic [2:0] step,              // STATUS[7:4]
  output logic       fell_back,         // STATUS[3]
  output logic       bias_en,
  output logic       settle,
  output logic       park,
  output logic       cp_en,
  output logic [1:0] isel,
  output logic       dual,
  output logic       lock,
  output logic       cal_error,
  output logic       trim_start,
  output logic       search_clear,
  output logic       search_start,
  output logic       lock_start,
  output logic       window_abort
);

  typedef enum logic [2:0] {
    RESET       = 3'd0,
    COARSE_TRIM = 3'd1,
    SEARCH      = 3'd2,
    FINE        = 3'd3,
    FINAL_TRIM  = 3'd4,
    ACQUIRE     = 3'd5,
    LOCKED      = 3'd6,
    ERROR       = 3'd7
  } step_t;

  typedef enum logic [1:0] {
    AUTOMATIC,
    FORCED_DUAL,
    FORCED_SINGLE
  } mode_t;

  step_t      state;
  step_t      state_next;
  mode_t      mode;
  mode_t      mode_seen;
  logic       dual_next;
  logic       fell_back_next;
  logic       timed_out_once;
  logic       timed_out_once_next;
  logic       calibrate;
  logic       mode_failed;
  logic       trim_passed;
  logic       trim_missed;
  logic [7:0] settle_count;

  assign step = state;

  // A trim result in the cycle that restarts the ramp belongs to the ramp before it.
  assign trim_passed = trim_done && !trim_start;
  assign trim_missed = trim_failed && !trim_start;

  always_comb begin
    case (mode_force)
      2'd1:    mode = FORCED_DUAL;
      2'd2:    mode = FORCED_SINGLE;
      default: mode = AUTOMATIC;
    endcase
  end

  // STEP TRANSITIONS
  always_comb begin
    state_next          = state;
    dual_next           = dual;
    fell_back_next      = fell_back;
    timed_out_once_next = timed_out_once;
    calibrate           = 1'b0;
    mode_failed         = 1'b0;

    case (state)
      RESET: begin
        dual_next = mode != FORCED_SINGLE;
        if ({1'b0, settle_count} + 9'd1 >= {1'b0, settle_wait}) begin
          state_next = COARSE_TRIM;
          calibrate  = 1'b1;
        end
      end

      COARSE_TRIM:
        if (trim_missed)
          mode_failed = 1'b1;
        else if (trim_passed)
          state_next = SEARCH;

      SEARCH:
        if (coarse_done)
          state_next = FINE;

      FINE:
        if (search_failed)
          mode_failed = 1'b1;
        else if (search_done)
          state_next = FINAL_TRIM;

      FINAL_TRIM:
        if (trim_missed)
          mode_failed = 1'b1;
        else if (trim_passed)
          state_next = ACQUIRE;

      ACQUIRE:
        if (lock_found) begin
          state_next          = LOCKED;
          timed_out_once_next = 1'b0;
        end else if (timed_out) begin
          if (timed_out_once) begin
            mode_failed = 1'b1;
          end else begin
            timed_out_once_next = 1'b1;
            state_next          = COARSE_TRIM;
            calibrate           = 1'b1;
          end
        end

      LOCKED:
        if (lock_lost) begin
          state_next = COARSE_TRIM;
          calibrate  = 1'b1;
        end

      default: ;
    endcase

    // MODE FAILURE
    if (mode_failed) begin
      if (dual && mode == AUTOMATIC) begin
        dual_next           = 1'b0;
        fell_back_next      = 1'b1;
        timed_out_once_next = 1'b0;
        state_next          = COARSE_TRIM;
        calibrate           = 1'b1;
      end else begin
        state_next = ERROR;
      end
    end

    // RESTART AND MODE WRITES
    if (state == ERROR) begin
      if (restart || mode != mode_seen) begin
        dual_next           = mode != FORCED_SINGLE;
        fell_back_next      = 1'b0;
        timed_out_once_next = 1'b0;
        state_next          = COARSE_TRIM;
        calibrate           = 1'b1;
      end
    end else if (state != RESET) begin
      if ((mode == FORCED_DUAL && !dual) || (mode == FORCED_SINGLE && dual)) begin
        dual_next           = mode == FORCED_DUAL;
        fell_back_next      = 1'b0;
        timed_out_once_next = 1'b0;
        state_next          = COARSE_TRIM;
        calibrate           = 1'b1;
      end else if (restart) begin
        timed_out_once_next = 1'b0;
        state_next          = COARSE_TRIM;
        calibrate           = 1'b1;
      end
    end
  end

  // REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= RESET;
      mode_seen      <= AUTOMATIC;
      settle_count   <= '0;
      timed_out_once <= 1'b0;
      fell_back      <= 1'b0;
      bias_en        <= 1'b0;
      settle         <= 1'b1;
      park           <= 1'b1;
      cp_en          <= 1'b0;
      isel           <= 2'd2;
      dual           <= 1'b0;
      lock           <= 1'b0;
      cal_error      <= 1'b0;
      trim_start     <= 1'b0;
      search_clear   <= 1'b0;
      search_start   <= 1'b0;
      lock_start     <= 1'b0;
      window_abort   <= 1'b0;
    end else begin
      state          <= state_next;
      mode_seen      <= mode;
      settle_count   <= state == RESET ? settle_count + 8'd1 : 8'd0;
      timed_out_once <= timed_out_once_next;
      fell_back      <= fell_back_next;
      bias_en        <= 1'b1;
      settle         <= state_next == RESET;
      park           <= state_next != ACQUIRE && state_next != LOCKED;
      cp_en          <= state_next == ACQUIRE || state_next == LOCKED;
      isel           <= dual_next ? isel_dual : isel_single;
      dual           <= dual_next;
      lock           <= state_next == LOCKED;
      cal_error      <= state_next == ERROR;
      trim_start     <= calibrate || (state_next == FINAL_TRIM && state != FINAL_TRIM);
      search_clear   <= calibrate;
      search_start   <= state_next == SEARCH && state != SEARCH;
      lock_start     <= state_next == ACQUIRE && state != ACQUIRE;
      window_abort   <= calibrate || (state_next == ERROR && state != ERROR);
    end
  end

endmodule
