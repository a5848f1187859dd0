// Calibration and control logic of the ABOC PLL.
module aboc_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       tap,
  input  logic       amp_hi,
  input  logic       late,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       clk_logic,
  output logic       bias_en,
  output logic       settle,
  output logic       park,
  output logic       cp_en,
  output logic [1:0] isel,
  output logic [4:0] trim,
  output logic [5:0] code,
  output logic       dual,
  output logic       lock,
  output logic       cal_error
);

  logic               ref_rst_n;
  logic               logic_rst_n;
  logic               tap_rst_n;
  logic               amp_high;
  logic               late_sync;
  logic               count_enable;
  logic [2:0]         step;
  logic               enable_tap;
  logic [9:0]         gray;
  logic               window_start;
  logic               window_abort;
  logic               window_done;
  logic [9:0]         window_count;
  logic signed [10:0] window_error;
  logic               long_window;
  logic               search_window_start;
  logic               lock_window_start;
  logic               trim_start;
  logic               trim_done;
  logic               trim_failed;
  logic               search_clear;
  logic               search_start;
  logic               coarse_done;
  logic               search_done;
  logic               search_failed;
  logic               lock_start;
  logic               lock_found;
  logic               lock_lost;
  logic               timed_out;
  logic               fell_back;
  logic [1:0]         mode_force;
  logic               restart;
  logic [1:0]         isel_dual;
  logic [1:0]         isel_single;
  logic [7:0]         fine_tolerance;
  logic [7:0]         reach;
  logic [7:0]         trim_wait;
  logic [7:0]         settle_wait;
  logic [7:0]         timeout_windows;

  // CLOCK AND RESETS
  aboc_reset_sync ref_reset (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .rst_n_sync(ref_rst_n)
  );

  // The flow defines the generated logic clock at this flop, which also drives the clk_logic pin.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      clk_logic <= 1'b0;
    else
      clk_logic <= !clk_logic;
  end

  aboc_reset_sync logic_reset (
    .clk       (clk_logic),
    .rst_n     (rst_n),
    .rst_n_sync(logic_rst_n)
  );

  aboc_reset_sync tap_reset (
    .clk       (tap),
    .rst_n     (rst_n),
    .rst_n_sync(tap_rst_n)
  );

  // ASYNCHRONOUS INPUTS
  aboc_sync amp_sync (
    .clk  (clk_logic),
    .rst_n(logic_rst_n),
    .d    (amp_hi),
    .q    (amp_high)
  );

  aboc_sync late_flag_sync (
    .clk  (clk_logic),
    .rst_n(logic_rst_n),
    .d    (late),
    .q    (late_sync)
  );

  // TAP COUNTER
  aboc_tap_counter tap_counter (
    .tap         (tap),
    .rst_n       (tap_rst_n),
    .count_enable(count_enable),
    .enable_tap  (enable_tap),
    .gray        (gray)
  );

  assign window_start = search_window_start || lock_window_start;

  aboc_count_window count_window (
    .clk         (clk_logic),
    .rst_n       (logic_rst_n),
    .start       (window_start),
    .long_window (long_window),
    .abort       (window_abort),
    .enable_tap  (enable_tap),
    .gray        (gray),
    .count_enable(count_enable),
    .done        (window_done),
    .count       (window_count),
    .error       (window_error)
  );

  // CALIBRATION
  aboc_amp_trim amp_trim (
    .clk        (clk_logic),
    .rst_n      (logic_rst_n),
    .start      (trim_start),
    .amp_high   (amp_high),
    .step_cycles(trim_wait),
    .trim       (trim),
    .done       (trim_done),
    .failed     (trim_failed)
  );

  aboc_bank_search bank_search (
    .clk           (clk_logic),
    .rst_n         (logic_rst_n),
    .clear         (search_clear),
    .start         (search_start),
    .fine_tolerance(fine_tolerance),
    .reach         (reach),
    .window_done   (window_done),
    .window_count  (window_count),
    .window_error  (window_error),
    .window_start  (search_window_start),
    .long_window   (long_window),
    .code          (code),
    .coarse_done   (coarse_done),
    .done          (search_done),
    .failed        (search_failed)
  );

  aboc_lock_detect lock_detect (
    .clk            (clk_logic),
    .rst_n          (logic_rst_n),
    .start          (lock_start),
    .active         (cp_en),
    .locked         (lock),
    .late_sync      (late_sync),
    .timeout_windows(timeout_windows),
    .window_done    (window_done),
    .window_error   (window_error),
    .window_start   (lock_window_start),
    .lock_found     (lock_found),
    .lock_lost      (lock_lost),
    .timed_out      (timed_out)
  );

  // SEQUENCER
  aboc_sequencer sequencer (
    .clk          (clk_logic),
    .rst_n        (logic_rst_n),
    .mode_force   (mode_force),
    .restart      (restart),
    .settle_wait  (settle_wait),
    .isel_dual    (isel_dual),
    .isel_single  (isel_single),
    .trim_done    (trim_done),
    .trim_failed  (trim_failed),
    .coarse_done  (coarse_done),
    .search_done  (search_done),
    .search_failed(search_failed),
    .lock_found   (lock_found),
    .lock_lost    (lock_lost),
    .timed_out    (timed_out),
    .step         (step),
    .fell_back    (fell_back),
    .bias_en      (bias_en),
    .settle       (settle),
    .park         (park),
    .cp_en        (cp_en),
    .isel         (isel),
    .dual         (dual),
    .lock         (lock),
    .cal_error    (cal_error),
    .trim_start   (trim_start),
    .search_clear (search_clear),
    .search_start (search_start),
    .lock_start   (lock_start),
    .window_abort (window_abort)
  );

  // REGISTERS
  aboc_registers registers (
    .clk            (clk_logic),
    .rst_n          (logic_rst_n),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .lock           (lock),
    .dual           (dual),
    .cal_error      (cal_error),
    .fell_back      (fell_back),
    .step           (step),
    .code           (code),
    .trim           (trim),
    .window_done    (window_done),
    .window_error   (window_error),
    .mode_force     (mode_force),
    .restart        (restart),
    .isel_dual      (isel_dual),
    .isel_single    (isel_single),
    .fine_tolerance (fine_tolerance),
    .reach          (reach),
    .trim_wait      (trim_wait),
    .settle_wait    (settle_wait),
    .timeout_windows(timeout_windows)
  );

endmodule
