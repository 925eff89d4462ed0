// ------------------------------------------------------------------------
// cowbird_control.sv
// Trim register and restore sequence of the channel
// ------------------------------------------------------------------------

`timescale 1us / 1ns

module cowbird_control #(
  parameter int unsigned RESTORE_CYCLES       = 4,
  parameter int unsigned INPUT_SETTLE_CYCLES  = 1536,
  parameter int unsigned OUTPUT_SETTLE_CYCLES = 1024,
  parameter logic [4:0]  UNTRIMMED_CODE       = 5'd16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] code_in,
  input  logic       restore_req,
  output logic [4:0] code,
  output logic       restore_gp,
  output logic       restore_gn,
  output logic       settle_gp,
  output logic       settle_gn
);

  typedef enum logic [1:0] {
    RESTORE,
    INPUT_SETTLE,
    OUTPUT_SETTLE,
    NORMAL
  } state_t;

  localparam int unsigned COUNT_BITS = $clog2(INPUT_SETTLE_CYCLES > OUTPUT_SETTLE_CYCLES ?
                                              INPUT_SETTLE_CYCLES : OUTPUT_SETTLE_CYCLES);

  state_t                state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [COUNT_BITS-1:0] last;
  logic [1:0]            reset_sync;
  logic [1:0]            request_sync;
  logic                  reset_synced_n;
  logic                  request;

  // ---------------------------------------------------------------- reset
  // rst_n is asserted at once and released on the clock, so the first
  // restore cycle is a whole one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_synced_n = reset_sync[1];

  // ---------------------------------------------------------------- restore request
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) request_sync <= 2'b00;
    else        request_sync <= {request_sync[0], restore_req};
  end

  assign request = request_sync[1];

  // ---------------------------------------------------------------- trim register
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n)    code <= UNTRIMMED_CODE;
    else if (load) code <= code_in;
  end

  // ---------------------------------------------------------------- sequence
  always_comb begin
    case (state)
      RESTORE:       last = COUNT_BITS'(RESTORE_CYCLES - 1);
      INPUT_SETTLE:  last = COUNT_BITS'(INPUT_SETTLE_CYCLES - 1);
      OUTPUT_SETTLE: last = COUNT_BITS'(OUTPUT_SETTLE_CYCLES - 1);
      default:       last = '0;
    endcase
  end

  // A request held high keeps the channel in restore, and the count starts
  // once it is released.
  always_comb begin
    state_next = state;
    count_next = count;
    if (request) begin
      state_next = RESTORE;
      count_next = '0;
    end else if (state != NORMAL) begin
      if (count == last) begin
        state_next = state_t'(state + 2'd1);
        count_next = '0;
      end else begin
        count_next = count + 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) begin
      state <= RESTORE;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // ---------------------------------------------------------------- control pins
  // Registered from the next state, so no decode glitch reaches the switches
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) begin
      {restore_gp, restore_gn, settle_gp, settle_gn} <= 4'b1100;
    end else begin
      case (state_next)
        RESTORE:       {restore_gp, restore_gn, settle_gp, settle_gn} <= 4'b1100;
        INPUT_SETTLE:  {restore_gp, restore_gn, settle_gp, settle_gn} <= 4'b0110;
        OUTPUT_SETTLE: {restore_gp, restore_gn, settle_gp, settle_gn} <= 4'b0001;
        default:       {restore_gp, restore_gn, settle_gp, settle_gn} <= 4'b0000;
      endcase
    end
  end

endmodule
