`timescale 1ns / 1ps

module reset_test;

  localparam int OUTPUT_BITS = 29;

  logic       ref_clk   = 1'b0;
  logic       tap       = 1'b0;
  logic       rst_n     = 1'bx;
  logic       amp_hi    = 1'bx;
  logic       late      = 1'bx;
  logic       reg_we    = 1'bx;
  logic [3:0] reg_addr  = 'x;
  logic [7:0] reg_wdata = 'x;

  logic [7:0] reg_rdata;
  logic       clk_logic;
  logic       bias_en;
  logic       settle;
  logic       park;
  logic       cp_en;
  logic [1:0] isel;
  logic [4:0] trim;
  logic [5:0] code;
  logic       dual;
  logic       lock;
  logic       cal_error;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] reset_unknown   = '0;
  logic [OUTPUT_BITS-1:0] release_unknown = '0;
  logic                   in_reset        = 1'b0;
  logic                   released        = 1'b0;
  int                     logic_edges     = 0;
  int                     stderr          = 32'h8000_0002;

  aboc_logic dut (.*);

  assign outputs = {reg_rdata, clk_logic, bias_en, settle, park, cp_en, isel, trim, code, dual,
                    lock, cal_error};

  // CLOCKS
  // TAP runs at 61 MHz so that its edges slide past the logic clock.
  always #4 ref_clk = !ref_clk;
  always #8.2 tap = !tap;

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] value);
    logic [OUTPUT_BITS-1:0] unknown;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
    return unknown;
  endfunction

  function automatic int ones(input logic [OUTPUT_BITS-1:0] value);
    int total = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      total += int'(value[i]);
    return total;
  endfunction

  // SAMPLING
  // The outputs are read half a nanosecond after the edges of both clocks.
  always @(ref_clk or tap) begin
    #0.5;
    if (in_reset)
      reset_unknown |= unknown_bits(outputs);
    if (released)
      release_unknown |= unknown_bits(outputs);
  end

  always @(posedge clk_logic)
    if (released)
      logic_edges++;

  // SEQUENCE
  initial begin
    #3 rst_n = 1'b0;
    #1 in_reset = 1'b1;
    #200;
    in_reset = 1'b0;

    reg_we    = 1'b0;
    reg_addr  = 4'h1;
    reg_wdata = 8'h00;
    amp_hi    = 1'b0;
    late      = 1'b0;
    #1.3 rst_n = 1'b1;
    released = 1'b1;
    #400;
    released = 1'b0;

    // A logic clock that never ran would leave the second check empty.
    if (logic_edges < 20) begin
      $fdisplay(stderr, "reset test: only %0d logic clock edges after release", logic_edges);
      $fatal(1);
    end
    if (reset_unknown != '0)
      $fdisplay(stderr, "reset test: unknown in reset, output bits %b", reset_unknown);
    if (release_unknown != '0)
      $fdisplay(stderr, "reset test: unknown after release, output bits %b", release_unknown);
    $display("reset_test %0d %0d %0d", ones(reset_unknown), ones(release_unknown),
             ones(reset_unknown | release_unknown));
    $finish;
  end

endmodule
