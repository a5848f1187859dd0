// Lock, loss-of-lock and acquisition timeout from the count windows and the late flag.
module aboc_lock_detect (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,            // pump on
  input  logic               active,           // ACQUIRE or LOCKED
  input  logic               locked,           // LOCKED
  input  logic               late_sync,
  input  logic [7:0]         timeout_windows,  // TIMEOUT
  input  logic               window_done,
  input  logic signed [10:0] window_error,
  output logic               window_start,
  output logic               lock_found,
  output logic               lock_lost,
  output logic               timed_out
);

  localparam int LOCK_WINDOWS = 4;

  logic       late_seen;
  logic       late_window;
  logic       clean;
  logic       off;
  logic [2:0] clean_run;
  logic       off_last;
  logic       late_last;
  logic [7:0] windows;

  assign late_window = late_seen || late_sync;
  assign clean = window_error >= -11'sd1 && window_error <= 11'sd1 && !late_window;
  assign off   = window_error > 11'sd2 || window_error < -11'sd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      late_seen    <= 1'b0;
      clean_run    <= '0;
      off_last     <= 1'b0;
      late_last    <= 1'b0;
      windows      <= '0;
      window_start <= 1'b0;
      lock_found   <= 1'b0;
      lock_lost    <= 1'b0;
      timed_out    <= 1'b0;
    end else begin
      window_start <= 1'b0;
      lock_found   <= 1'b0;
      lock_lost    <= 1'b0;
      timed_out    <= 1'b0;

      if (start) begin
        late_seen    <= 1'b0;
        clean_run    <= '0;
        off_last     <= 1'b0;
        late_last    <= 1'b0;
        windows      <= '0;
        window_start <= 1'b1;
      end else if (active && window_done) begin
        late_seen    <= 1'b0;
        window_start <= 1'b1;

        // ACQUIRE
        if (!locked) begin
          if (windows != 8'hff)
            windows <= windows + 8'd1;
          if (clean && clean_run == 3'(LOCK_WINDOWS - 1)) begin
            lock_found <= 1'b1;
            clean_run  <= '0;
            off_last   <= 1'b0;
            late_last  <= 1'b0;
          end else begin
            clean_run <= clean ? clean_run + 3'd1 : 3'd0;
            if ({1'b0, windows} + 9'd1 >= {1'b0, timeout_windows})
              timed_out <= 1'b1;
          end

        // LOCKED
        end else begin
          off_last  <= off;
          late_last <= late_window;
          if ((off && off_last) || (late_window && late_last))
            lock_lost <= 1'b1;
        end
      end else if (active) begin
        late_seen <= late_window;
      end
    end
  end

endmodule
