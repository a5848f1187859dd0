// Binary bank search over six bits, followed by the fine step.
module aboc_bank_search (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,           // back to code 32, idle
  input  logic               start,
  input  logic [7:0]         fine_tolerance,  // FINE_TOL
  input  logic [7:0]         reach,           // REACH
  input  logic               window_done,
  input  logic [9:0]         window_count,
  input  logic signed [10:0] window_error,
  output logic               window_start,
  output logic               long_window,
  output logic [5:0]         code,
  output logic               coarse_done,     // six trials counted, fine step begins
  output logic               done,
  output logic               failed
);

  typedef enum logic [1:0] {
    IDLE,
    TRIAL,
    FINE_FIRST,
    FINE_SECOND
  } search_state_t;

  search_state_t state;
  logic [2:0]  bit_index;
  logic [5:0]  searched_code;
  logic [9:0]  first_magnitude;
  logic        keep_bit;
  logic signed [10:0] fine_error;
  logic [9:0]  magnitude;

  // A count under half its target comes from a divider above its limit, so it reads as fast.
  assign keep_bit   = window_error > 11'sd0 || window_count < 10'd128;
  assign fine_error = window_count < 10'd256 ? 11'sd511 : window_error;
  assign magnitude  = fine_error < 11'sd0 ? 10'(-fine_error) : 10'(fine_error);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      bit_index       <= '0;
      searched_code   <= 6'd32;
      first_magnitude <= '0;
      window_start    <= 1'b0;
      long_window     <= 1'b0;
      code            <= 6'd32;
      coarse_done     <= 1'b0;
      done            <= 1'b0;
      failed          <= 1'b0;
    end else begin
      window_start <= 1'b0;
      coarse_done  <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;

      if (clear) begin
        state       <= IDLE;
        long_window <= 1'b0;
        code        <= 6'd32;
      end else if (start) begin
        state        <= TRIAL;
        bit_index    <= 3'd5;
        long_window  <= 1'b0;
        code         <= 6'd32;
        window_start <= 1'b1;
      end else if (window_done) begin
        case (state)
          // SEARCH TRIALS
          TRIAL: begin
            window_start <= 1'b1;
            if (!keep_bit)
              code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state       <= FINE_FIRST;
              long_window <= 1'b1;
              coarse_done <= 1'b1;
            end else begin
              code[bit_index - 3'd1] <= 1'b1;
              bit_index              <= bit_index - 3'd1;
            end
          end

          // FINE STEP
          FINE_FIRST:
            if (magnitude > {2'b0, fine_tolerance} &&
                ((fine_error > 11'sd0 && code != 6'd63) || (fine_error < 11'sd0 && code != 6'd0))) begin
              state           <= FINE_SECOND;
              searched_code   <= code;
              first_magnitude <= magnitude;
              code            <= fine_error > 11'sd0 ? code + 6'd1 : code - 6'd1;
              window_start    <= 1'b1;
            end else begin
              state       <= IDLE;
              long_window <= 1'b0;
              done        <= magnitude <= {2'b0, reach};
              failed      <= magnitude > {2'b0, reach};
            end

          // Ties keep the searched code.
          FINE_SECOND: begin
            state       <= IDLE;
            long_window <= 1'b0;
            if (magnitude < first_magnitude) begin
              done   <= magnitude <= {2'b0, reach};
              failed <= magnitude > {2'b0, reach};
            end else begin
              code   <= searched_code;
              done   <= first_magnitude <= {2'b0, reach};
              failed <= first_magnitude > {2'b0, reach};
            end
          end

          default:
            state <= IDLE;
        endcase
      end
    end
  end

endmodule
