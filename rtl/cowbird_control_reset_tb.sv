// ------------------------------------------------------------------------
// cowbird_control_reset_tb.sv
// Known outputs through reset, clock running or stopped
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module cowbird_control_reset_tb;

  localparam real PERIOD          = 976562.5;
  localparam int  CASES           = 3;
  localparam int  OUTPUT_BITS     = 9;
  localparam int  SEQUENCE_CYCLES = 2 + 4 + 1536 + 1024;

  // outputs are read this long after a reset edge, room for gate delays
  localparam real SAMPLE_DELAY    = 1000.0;

  // copy 0 runs its clock throughout, copy 1 stops it low and copy 2 high
  logic [CASES-1:0]             clk     = 3'b100;
  logic [CASES-1:0]             enable  = 3'b001;
  logic                         rst_n   = 1'bx;
  logic                         load    = 1'bx;
  logic [4:0]                   code_in = 5'bx;
  logic                         restore_req = 1'bx;
  wire  [CASES*OUTPUT_BITS-1:0] observed;

  int unknown_outputs = 0;
  int samples         = 0;
  bit must_know       = 1'b0;

  for (genvar index = 0; index < CASES; index++) begin : copies
    cowbird_control dut (
      .clk         (clk[index]),
      .rst_n       (rst_n),
      .load        (load),
      .code_in     (code_in),
      .restore_req (restore_req),
      .code        (observed[index*OUTPUT_BITS+4 -: 5]),
      .restore_gp  (observed[index*OUTPUT_BITS+5]),
      .restore_gn  (observed[index*OUTPUT_BITS+6]),
      .settle_gp   (observed[index*OUTPUT_BITS+7]),
      .settle_gn   (observed[index*OUTPUT_BITS+8])
    );
  end

  // ---------------------------------------------------------------- clocks
  // A disabled clock runs on to its stop level and stays there
  always #(PERIOD / 2) clk[0] = ~clk[0];
  always #(PERIOD / 2) if (enable[1] || clk[1] == 1'b1) clk[1] = ~clk[1];
  always #(PERIOD / 2) if (enable[2] || clk[2] == 1'b0) clk[2] = ~clk[2];

  // ---------------------------------------------------------------- counting
  function automatic int unknown_bits(input logic [CASES*OUTPUT_BITS-1:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < CASES * OUTPUT_BITS; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  task automatic sample(input string what);
    int count;
    count = unknown_bits(observed);
    samples++;
    if (count > 0) begin
      if (unknown_outputs == 0)
        $error("%s: outputs %b at %0.3f ms", what, observed, $realtime / 1e6);
      unknown_outputs += count;
    end
  endtask

  // every quarter period, midway between edges
  initial begin
    #(PERIOD / 8);
    forever begin
      if (must_know) sample("periodic");
      #(PERIOD / 4);
    end
  end

  always @(observed) if (must_know) sample("change");

  // ---------------------------------------------------------------- stimulus
  task automatic inputs_unknown();
    load        = 1'bx;
    code_in     = 5'bx;
    restore_req = 1'bx;
  endtask

  task automatic inputs_known();
    load        = 1'b0;
    code_in     = 5'd0;
    restore_req = 1'b0;
  endtask

  initial begin
    // from power-up, every input unknown
    #(2.3 * PERIOD);
    rst_n = 1'b0;
    #(SAMPLE_DELAY);
    must_know = 1'b1;
    sample("reset from power-up");
    #(6 * PERIOD);
    inputs_known();
    #(0.3 * PERIOD);
    rst_n = 1'b1;
    #(SAMPLE_DELAY) sample("release");
    #(2.2 * PERIOD);
    enable = 3'b111;
    #((SEQUENCE_CYCLES + 20) * PERIOD);

    // from a running sequence, clocks stopped first
    enable = 3'b001;
    #(1.6 * PERIOD);
    rst_n = 1'b0;
    inputs_unknown();
    #(SAMPLE_DELAY) sample("reset with clocks stopped");
    #(5 * PERIOD);
    inputs_known();
    #(0.4 * PERIOD);
    rst_n = 1'b1;
    #(SAMPLE_DELAY) sample("release with clocks stopped");
    #(3.1 * PERIOD);
    enable = 3'b111;
    #((SEQUENCE_CYCLES + 20) * PERIOD);

    // from normal, clocks running
    #(0.3 * PERIOD);
    rst_n = 1'b0;
    inputs_unknown();
    #(SAMPLE_DELAY) sample("reset with clocks running");
    #(4 * PERIOD);
    inputs_known();
    #(0.5 * PERIOD);
    rst_n = 1'b1;
    #((SEQUENCE_CYCLES + 20) * PERIOD);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
