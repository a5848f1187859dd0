// Count window controller that starts, stops and reads the TAP counter.
module aboc_count_window (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,         // one window, served when the last has been read
  input  logic               long_window,   // 512 cycles instead of 256
  input  logic               abort,         // drop any window in progress without a result
  input  logic               enable_tap,    // TAP domain
  input  logic [9:0]         gray,          // TAP domain
  output logic               count_enable,
  output logic               done,
  output logic [9:0]         count,
  output logic signed [10:0] error          // count minus target
);

  localparam int LEAD_CYCLES = 4;
  localparam int ACK_LIMIT   = 16;
  localparam int READ_CYCLES = 2;

  typedef enum logic [2:0] {
    IDLE,
    LEAD,
    RUN,
    DRAIN,
    READ
  } window_state_t;

  window_state_t state;
  logic       pending;
  logic       discard;
  logic       is_long;
  logic       tap_alive;
  logic [9:0] cycles;
  logic       ack;
  logic [9:0] gray_sync;
  logic [9:0] last_cycle;
  logic [9:0] result;

  function automatic logic [9:0] gray_to_binary(input logic [9:0] value);
    logic [9:0] binary;
    binary[9] = value[9];
    for (int i = 8; i >= 0; i--)
      binary[i] = binary[i + 1] ^ value[i];
    return binary;
  endfunction

  // CROSSINGS
  aboc_sync ack_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (enable_tap),
    .q    (ack)
  );

  aboc_sync #(.WIDTH(10)) count_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (gray),
    .q    (gray_sync)
  );

  assign last_cycle = is_long ? 10'd511 : 10'd255;
  assign result     = tap_alive ? gray_to_binary(gray_sync) : 10'd0;

  // WINDOW STEPS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      pending      <= 1'b0;
      discard      <= 1'b0;
      is_long      <= 1'b0;
      tap_alive    <= 1'b0;
      cycles       <= '0;
      count_enable <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
      error        <= '0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        pending      <= 1'b0;
        discard      <= 1'b1;
        count_enable <= 1'b0;
        if (state == LEAD) begin
          state <= IDLE;
        end else if (state == RUN) begin
          state  <= DRAIN;
          cycles <= '0;
        end
      end else begin
        if (start)
          pending <= 1'b1;

        case (state)
          IDLE:
            if (start || pending) begin
              state   <= LEAD;
              pending <= 1'b0;
              discard <= 1'b0;
              cycles  <= '0;
            end

          // The length is taken here, so the requester may change it with its start pulse.
          LEAD:
            if (cycles == 10'(LEAD_CYCLES - 1)) begin
              state        <= RUN;
              cycles       <= '0;
              count_enable <= 1'b1;
              is_long      <= long_window;
              tap_alive    <= !ack;
            end else begin
              cycles <= cycles + 10'd1;
            end

          RUN: begin
            if (cycles == 10'(ACK_LIMIT) && !ack)
              tap_alive <= 1'b0;
            if (cycles == last_cycle) begin
              state        <= DRAIN;
              cycles       <= '0;
              count_enable <= 1'b0;
            end else begin
              cycles <= cycles + 10'd1;
            end
          end

          // A TAP that stops with the enable high never drops the acknowledge.
          DRAIN:
            if (!ack || cycles == 10'(ACK_LIMIT - 1)) begin
              state  <= READ;
              cycles <= '0;
              if (ack)
                tap_alive <= 1'b0;
            end else begin
              cycles <= cycles + 10'd1;
            end

          READ:
            if (cycles == 10'(READ_CYCLES - 1)) begin
              state <= IDLE;
              if (!discard) begin
                done  <= 1'b1;
                count <= result;
                error <= $signed({1'b0, result}) - (is_long ? 11'sd512 : 11'sd256);
              end
            end else begin
              cycles <= cycles + 10'd1;
            end

          default:
            state <= IDLE;
        endcase
      end
    end
  end

endmodule
