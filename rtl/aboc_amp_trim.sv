// Amplitude trim that raises the tail code one step at a time until the peak detector trips.
module aboc_amp_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,        // ramp from code 0
  input  logic       amp_high,     // synchronised peak detector
  input  logic [7:0] step_cycles,  // TRIM_WAIT
  output logic [4:0] trim,
  output logic       done,
  output logic       failed
);

  logic       running;
  logic [7:0] cycles;
  logic       step_end;

  // A TRIM_WAIT of 0 acts as 1.
  assign step_end = {1'b0, cycles} + 9'd1 >= {1'b0, step_cycles};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      cycles  <= '0;
      trim    <= '0;
      done    <= 1'b0;
      failed  <= 1'b0;
    end else begin
      done   <= 1'b0;
      failed <= 1'b0;

      if (start) begin
        running <= 1'b1;
        cycles  <= '0;
        trim    <= '0;
      end else if (running) begin
        if (step_end) begin
          cycles <= '0;
          if (amp_high) begin
            running <= 1'b0;
            done    <= 1'b1;
            if (trim != 5'd0)
              trim <= trim - 5'd1;
          end else if (trim == 5'd31) begin
            running <= 1'b0;
            failed  <= 1'b1;
            trim    <= '0;
          end else begin
            trim <= trim + 5'd1;
          end
        end else begin
          cycles <= cycles + 8'd1;
        end
      end
    end
  end

endmodule
