// ------------------------------------------------------------------------
// cowbird_control_tb.sv
// Self-checking testbench of the control logic
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module cowbird_control_tb;

  localparam real        PERIOD               = 976562.5;
  localparam int         SYNC_STAGES          = 2;
  localparam int         RESTORE_CYCLES       = 4;
  localparam int         INPUT_SETTLE_CYCLES  = 1536;
  localparam int         OUTPUT_SETTLE_CYCLES = 1024;
  localparam int         SEQUENCE_CYCLES      = SYNC_STAGES + RESTORE_CYCLES +
                                                INPUT_SETTLE_CYCLES + OUTPUT_SETTLE_CYCLES;
  localparam logic [4:0] UNTRIMMED_CODE       = 5'd16;
  localparam int         SEED                 = 7;
  localparam int         MAX_EDGES            = 400000;
  localparam int         PRINTED_FAILURES     = 20;

  // Outputs are read 1 us after the edge or reset that moves them, so a
  // netlist with gate delays passes as the RTL does.
  localparam real        SAMPLE_DELAY         = 1000.0;

  typedef enum int {RESTORE, INPUT_SETTLE, OUTPUT_SETTLE, NORMAL} phase_t;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load;
  logic [4:0] code_in;
  logic       restore_req;
  logic [4:0] code;
  logic       restore_gp;
  logic       restore_gn;
  logic       settle_gp;
  logic       settle_gn;

  int          failures = 0;
  int          seed     = SEED;
  int          edges    = 0;
  bit          checking = 1'b0;
  realtime     last_rise;
  logic  [3:0] history [0:MAX_EDGES];

  cowbird_control dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .load        (load),
    .code_in     (code_in),
    .restore_req (restore_req),
    .code        (code),
    .restore_gp  (restore_gp),
    .restore_gn  (restore_gn),
    .settle_gp   (settle_gp),
    .settle_gn   (settle_gn)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------- expected pins and waits
  function automatic logic [3:0] pins_of(input phase_t phase);
    case (phase)
      RESTORE:       return 4'b1100;
      INPUT_SETTLE:  return 4'b0110;
      OUTPUT_SETTLE: return 4'b0001;
      default:       return 4'b0000;
    endcase
  endfunction

  function automatic int cycles_of(input phase_t phase);
    case (phase)
      RESTORE:       return RESTORE_CYCLES;
      INPUT_SETTLE:  return INPUT_SETTLE_CYCLES;
      OUTPUT_SETTLE: return OUTPUT_SETTLE_CYCLES;
      default:       return 0;
    endcase
  endfunction

  function automatic logic [3:0] pins();
    return {restore_gp, restore_gn, settle_gp, settle_gn};
  endfunction

  function automatic void fail(input string message);
    failures++;
    if (failures <= PRINTED_FAILURES)
      $error("%s at %0.3f ms, edge %0d", message, $realtime / 1e6, edges);
  endfunction

  // ---------------------------------------------------------------- reference model
  // Written from the datasheet's sequence, two-flop synchronisers included
  logic [SYNC_STAGES-1:0] model_release;
  logic [SYNC_STAGES-1:0] model_request;
  phase_t                 model_phase;
  int                     model_elapsed;
  logic [4:0]             model_code;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_release <= '0;
      model_request <= '0;
      model_phase   <= RESTORE;
      model_elapsed <= 0;
      model_code    <= UNTRIMMED_CODE;
    end else begin
      model_release <= {model_release[SYNC_STAGES-2:0], 1'b1};
      if (model_release[SYNC_STAGES-1]) begin
        model_request <= {model_request[SYNC_STAGES-2:0], restore_req};
        if (load) model_code <= code_in;
        if (model_request[SYNC_STAGES-1]) begin
          model_phase   <= RESTORE;
          model_elapsed <= 0;
        end else if (model_phase != NORMAL) begin
          if (model_elapsed == cycles_of(model_phase) - 1) begin
            model_phase   <= phase_t'(model_phase + 1);
            model_elapsed <= 0;
          end else begin
            model_elapsed <= model_elapsed + 1;
          end
        end
      end
    end
  end

  // ---------------------------------------------------------------- monitors
  always @(posedge clk) begin
    last_rise = $realtime;
    edges++;
    if (edges > MAX_EDGES) begin
      $display("edge limit of %0d reached", MAX_EDGES);
      $fatal(1);
    end
    #(SAMPLE_DELAY) history[edges] = pins();
  end

  // model against the design every cycle, away from the rising edge
  always @(negedge clk) begin
    if (checking) begin
      if (pins() !== pins_of(model_phase))
        fail($sformatf("pins %b, model %b (phase %s)", pins(), pins_of(model_phase),
                       model_phase.name()));
      if (code !== model_code)
        fail($sformatf("code %0d, model %0d", code, model_code));
    end
  end

  // registered pins change only just after a rising edge or in reset
  always @(restore_gp or restore_gn or settle_gp or settle_gn or code) begin
    if (checking && rst_n === 1'b1 && $realtime - last_rise > SAMPLE_DELAY)
      fail($sformatf("outputs changed to %b, code %0d, away from a rising edge", pins(), code));
  end

  // ---------------------------------------------------------------- checks
  task automatic expect_run(input phase_t phase, input int count, input string what);
    repeat (count) begin
      @(posedge clk);
      #(SAMPLE_DELAY);
      if (pins() !== pins_of(phase))
        fail($sformatf("%s: pins %b where %s is due", what, pins(), phase.name()));
    end
  endtask

  // From a release of rst_n or restore_req between two edges, through to normal
  task automatic expect_sequence(input string what);
    expect_run(RESTORE, SYNC_STAGES + RESTORE_CYCLES - 1, what);
    expect_run(INPUT_SETTLE, INPUT_SETTLE_CYCLES, what);
    expect_run(OUTPUT_SETTLE, OUTPUT_SETTLE_CYCLES, what);
    expect_run(NORMAL, 8, what);
  endtask

  task automatic expect_history(input int first, input int last, input phase_t phase,
                                input string what);
    for (int edge_index = first; edge_index <= last; edge_index++)
      if (history[edge_index] !== pins_of(phase))
        fail($sformatf("%s: pins %b after edge %0d where %s is due", what,
                       history[edge_index], edge_index, phase.name()));
  endtask

  task automatic expect_reset_state(input string what);
    if (pins() !== pins_of(RESTORE))
      fail($sformatf("%s: pins %b in reset", what, pins()));
    if (code !== UNTRIMMED_CODE)
      fail($sformatf("%s: code %0d in reset", what, code));
  endtask

  // ---------------------------------------------------------------- stimulus
  // A random point between rising edges, well clear of both
  task automatic wait_offset();
    #($urandom_range(int'(PERIOD - 2 * SAMPLE_DELAY), int'(2 * SAMPLE_DELAY)));
  endtask

  task automatic wait_async();
    @(posedge clk);
    wait_offset();
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic load_code(input logic [4:0] value);
    @(negedge clk);
    load    = 1'b1;
    code_in = value;
    @(negedge clk);
    load    = 1'b0;
    code_in = ~value;
  endtask

  // restore_req high for hold_ns from an asynchronous point, then the sequence
  task automatic request_pulse(input realtime hold_ns, input string what);
    int first;
    int last;
    first = edges + SYNC_STAGES + 1;
    restore_req = 1'b1;
    #(hold_ns);
    restore_req = 1'b0;
    last = edges;

    // the pins of the last edge are recorded SAMPLE_DELAY after it
    if ($realtime <= last_rise + SAMPLE_DELAY)
      #(last_rise + SAMPLE_DELAY + 1 - $realtime);
    expect_history(first, last, RESTORE, what);
    expect_sequence(what);
  endtask

  // restore_req high for two periods, leaving the sequence to run
  task automatic start_sequence();
    wait_async();
    restore_req = 1'b1;
    #(2 * PERIOD);
    restore_req = 1'b0;
  endtask

  // From the end of start_sequence to a random point inside the phase
  task automatic wait_phase(input phase_t phase, input string what);
    int start;
    int offset;
    start = 0;
    for (int earlier = RESTORE; earlier < phase; earlier++)
      start += cycles_of(phase_t'(earlier));
    case (phase)
      RESTORE: offset = $urandom_range(SYNC_STAGES + RESTORE_CYCLES - 1, SYNC_STAGES);
      NORMAL:  offset = SYNC_STAGES + start + $urandom_range(40, 0);
      default: offset = SYNC_STAGES + start + $urandom_range(cycles_of(phase) - 1, 0);
    endcase
    wait_edges(offset);
    wait_offset();
    if (pins() !== pins_of(phase))
      fail($sformatf("%s: pins %b where %s is due", what, pins(), phase.name()));
  endtask

  task automatic reset_pulse(input realtime hold_ns, input string what);
    rst_n = 1'b0;
    #(SAMPLE_DELAY);
    expect_reset_state(what);
    #(hold_ns - SAMPLE_DELAY);
    expect_reset_state(what);
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------- tests
  task automatic test_power_up();
    rst_n       = 1'bx;
    load        = 1'b0;
    code_in     = 5'd0;
    restore_req = 1'b0;
    #1 rst_n = 1'b0;
    #(SAMPLE_DELAY);
    expect_reset_state("power-up");
    checking = 1'b1;

    // a load in reset is ignored
    @(negedge clk);
    load    = 1'b1;
    code_in = 5'd3;
    repeat (4) begin
      @(posedge clk);
      #(SAMPLE_DELAY) expect_reset_state("load in reset");
    end
    @(negedge clk);
    load = 1'b0;

    wait_async();
    rst_n = 1'b1;
    expect_sequence("power-up");
    if (code !== UNTRIMMED_CODE)
      fail($sformatf("code %0d after power-up", code));
  endtask

  task automatic test_load();
    logic [4:0] order [32];
    int         swap;
    logic [4:0] value;

    for (int index = 0; index < 32; index++) order[index] = 5'(index);
    for (int index = 31; index > 0; index--) begin
      swap         = $urandom_range(index, 0);
      value        = order[index];
      order[index] = order[swap];
      order[swap]  = value;
    end

    for (int index = 0; index < 32; index++) begin
      load_code(order[index]);
      if (code !== order[index])
        fail($sformatf("code %0d after loading %0d", code, order[index]));
      // code_in moves with load low
      repeat (3) begin
        @(negedge clk) code_in = 5'($urandom_range(31, 0));
      end
      @(negedge clk);
      if (code !== order[index])
        fail($sformatf("code %0d drifted from %0d with load low", code, order[index]));
    end

    // load held over several edges follows code_in
    @(negedge clk);
    load = 1'b1;
    for (int step = 0; step < 6; step++) begin
      value   = 5'($urandom_range(31, 0));
      code_in = value;
      @(negedge clk);
      if (code !== value)
        fail($sformatf("code %0d with load held, code_in %0d", code, value));
    end
    load = 1'b0;
  endtask

  // A request lands in the given phase and is held for each length in turn
  task automatic test_request_in(input phase_t phase);
    realtime holds [6];
    string   what;

    holds[0] = 2 * PERIOD;
    holds[1] = 2 * PERIOD + $urandom_range(int'(PERIOD) - 1, 1);
    holds[2] = 3 * PERIOD;
    holds[3] = 5 * PERIOD;
    holds[4] = 40 * PERIOD;
    holds[5] = (SEQUENCE_CYCLES + 100) * PERIOD;

    for (int index = 0; index < 6; index++) begin
      what = $sformatf("request in %s held %0.2f periods", phase.name(), holds[index] / PERIOD);

      start_sequence();
      wait_phase(phase, what);
      request_pulse(holds[index], what);
    end
  endtask

  task automatic test_random_requests(input int count);
    realtime hold;
    for (int index = 0; index < count; index++) begin
      wait_edges($urandom_range(3000, 1));
      wait_offset();
      case ($urandom_range(3, 0))
        0:       hold = 2 * PERIOD + $urandom_range(int'(PERIOD), 0);
        1:       hold = $urandom_range(12, 2) * PERIOD + $urandom_range(int'(PERIOD), 0);
        2:       hold = $urandom_range(3000, 2) * PERIOD + $urandom_range(int'(PERIOD), 0);
        default: hold = $urandom_range(int'(PERIOD) * 2, int'(SAMPLE_DELAY));
      endcase
      restore_req = 1'b1;
      if ($urandom_range(3, 0) == 0)
        fork
          load_code(5'($urandom_range(31, 0)));
        join_none
      #(hold);
      restore_req = 1'b0;
    end
    wait_edges(SEQUENCE_CYCLES + 10);
  endtask

  task automatic test_reset_in_sequence();
    int first;

    // in input settle, with a loaded code
    load_code(5'd9);
    start_sequence();
    wait_phase(INPUT_SETTLE, "before reset");
    reset_pulse(3 * PERIOD, "reset in input settle");
    expect_sequence("release after input settle");

    // in output settle, restore_req held across the release
    load_code(5'd27);
    start_sequence();
    wait_phase(OUTPUT_SETTLE, "before reset");
    restore_req = 1'b1;
    reset_pulse(2.5 * PERIOD, "reset in output settle");
    first = edges + 1;
    wait_edges(50);
    wait_offset();
    restore_req = 1'b0;
    expect_history(first, edges, RESTORE, "request across the release");
    expect_sequence("request across the release");

    // in restore
    load_code(5'd30);
    start_sequence();
    wait_phase(RESTORE, "before reset");
    reset_pulse(PERIOD / 3, "reset in restore");
    expect_sequence("release after restore");

    // shorter than a period, in normal
    load_code(5'd1);
    wait_async();
    reset_pulse(PERIOD / 4, "short reset in normal");
    expect_sequence("release after a short reset");
  endtask

  // ---------------------------------------------------------------- run
  initial begin
    void'($urandom(seed));
    test_power_up();
    test_load();
    test_request_in(RESTORE);
    test_request_in(INPUT_SETTLE);
    test_request_in(OUTPUT_SETTLE);
    test_request_in(NORMAL);
    test_random_requests(40);
    test_reset_in_sequence();
    $display("edges = %0d", edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
