// TAP edge counter in the TAP clock domain, read out as saturating Gray code.
module aboc_tap_counter (
  input  logic       tap,
  input  logic       rst_n,         // TAP-domain reset
  input  logic       count_enable,  // logic domain
  output logic       enable_tap,    // returned to the logic domain as the acknowledge
  output logic [9:0] gray
);

  logic       enable_last;
  logic [9:0] count;

  aboc_sync enable_sync (
    .clk  (tap),
    .rst_n(rst_n),
    .d    (count_enable),
    .q    (enable_tap)
  );

  // The edge that sees the enable rise restarts the count at 1, so a window counts every
  // TAP edge at which the synchronised enable is high.
  always_ff @(posedge tap or negedge rst_n) begin
    if (!rst_n) begin
      enable_last <= 1'b0;
      count       <= '0;
      gray        <= '0;
    end else begin
      enable_last <= enable_tap;
      if (enable_tap && !enable_last)
        count <= 10'd1;
      else if (enable_tap && count != 10'h3ff)
        count <= count + 10'd1;
      gray <= count ^ (count >> 1);
    end
  end

endmodule
