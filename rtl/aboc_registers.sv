// Register block on the synchronous register port.
module aboc_registers (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               reg_we,
  input  logic [3:0]         reg_addr,
  input  logic [7:0]         reg_wdata,
  output logic [7:0]         reg_rdata,
  input  logic               lock,
  input  logic               dual,
  input  logic               cal_error,
  input  logic               fell_back,
  input  logic [2:0]         step,
  input  logic [5:0]         code,
  input  logic [4:0]         trim,
  input  logic               window_done,
  input  logic signed [10:0] window_error,
  output logic [1:0]         mode_force,
  output logic               restart,
  output logic [1:0]         isel_dual,
  output logic [1:0]         isel_single,
  output logic [7:0]         fine_tolerance,
  output logic [7:0]         reach,
  output logic [7:0]         trim_wait,
  output logic [7:0]         settle_wait,
  output logic [7:0]         timeout_windows
);

  localparam logic [3:0] ADDR_CTRL        = 4'h0;
  localparam logic [3:0] ADDR_STATUS      = 4'h1;
  localparam logic [3:0] ADDR_CODE        = 4'h2;
  localparam logic [3:0] ADDR_TRIM        = 4'h3;
  localparam logic [3:0] ADDR_ISEL        = 4'h4;
  localparam logic [3:0] ADDR_FINE_TOL    = 4'h5;
  localparam logic [3:0] ADDR_REACH       = 4'h6;
  localparam logic [3:0] ADDR_TRIM_WAIT   = 4'h7;
  localparam logic [3:0] ADDR_SETTLE_WAIT = 4'h8;
  localparam logic [3:0] ADDR_TIMEOUT     = 4'h9;
  localparam logic [3:0] ADDR_COUNT       = 4'hA;

  logic [7:0] count_error;
  logic [7:0] read_data;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_force      <= 2'd0;
      restart         <= 1'b0;
      isel_dual       <= 2'd2;
      isel_single     <= 2'd2;
      fine_tolerance  <= 8'h01;
      reach           <= 8'h05;
      trim_wait       <= 8'h0c;
      settle_wait     <= 8'h80;
      timeout_windows <= 8'h08;
    end else begin
      restart <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[7];
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL:        mode_force      <= reg_wdata[1:0];
          ADDR_ISEL:        {isel_single, isel_dual} <= reg_wdata[3:0];
          ADDR_FINE_TOL:    fine_tolerance  <= reg_wdata;
          ADDR_REACH:       reach           <= reg_wdata;
          ADDR_TRIM_WAIT:   trim_wait       <= reg_wdata;
          ADDR_SETTLE_WAIT: settle_wait     <= reg_wdata;
          ADDR_TIMEOUT:     timeout_windows <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // LAST WINDOW ERROR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count_error <= '0;
    else if (window_done)
      count_error <= window_error > 11'sd127  ? 8'h7f :
                     window_error < -11'sd128 ? 8'h80 : window_error[7:0];
  end

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:        read_data = {6'd0, mode_force};
      ADDR_STATUS:      read_data = {1'b0, step, fell_back, cal_error, dual, lock};
      ADDR_CODE:        read_data = {2'd0, code};
      ADDR_TRIM:        read_data = {3'd0, trim};
      ADDR_ISEL:        read_data = {4'd0, isel_single, isel_dual};
      ADDR_FINE_TOL:    read_data = fine_tolerance;
      ADDR_REACH:       read_data = reach;
      ADDR_TRIM_WAIT:   read_data = trim_wait;
      ADDR_SETTLE_WAIT: read_data = settle_wait;
      ADDR_TIMEOUT:     read_data = timeout_windows;
      ADDR_COUNT:       read_data = count_error;
      default:          read_data = 8'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_data;
  end

endmodule
