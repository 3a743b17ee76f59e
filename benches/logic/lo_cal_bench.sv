`timescale 1ns/1fs

// Icarus 13 can't pass a string parameter on to another, so the file is a macro;
// +parameters=FILE overrides it at run time.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "tests/cases/lo_model_tt.par"
`endif

module lo_cal_bench;

  localparam real REFERENCE_HZ = 4.0e6;
  localparam real REFERENCE_NS = 1.0e9 / REFERENCE_HZ;
  localparam real TOLERANCE_HZ = 10.0e3;
  // power-up wait, twelve windows of 2048 cycles and eleven code waits of 128, the least a calibration can take
  localparam int SHORTEST_CYCLES = 400 + 12 * 2048 + 11 * 128;
  // a calibration that is not done after this many reference cycles has hung
  localparam int LONGEST_CYCLES = 30000;
  // whole bench, in simulated time
  localparam real TIME_LIMIT_NS = 200.0e6;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic enable = 1'b0;
  logic [12:0] target = 13'd0;
  logic lo;
  logic [9:0] code;
  logic busy, done, at_limit, lo_dead;

  always #(REFERENCE_NS / 2.0) clk_ref = ~clk_ref;

  lo_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (.enable, .code, .lo);

  lo_cal cal (.clk_ref, .rst_n, .lo, .start, .target, .code, .busy, .done, .at_limit, .lo_dead);

  int failures = 0;
  int cycles;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %0s", $realtime / 1.0e3, what);
    end
  endtask

  function automatic logic [12:0] target_for(input real frequency);
    return 13'($rtoi(frequency * 2048.0 / REFERENCE_HZ + 0.5));
  endfunction

  // start a calibration and count reference cycles until done
  task automatic calibrate(input real frequency);
    target = target_for(frequency);
    @(negedge clk_ref) start = 1'b1;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    cycles = 4;
    while (!done && cycles < LONGEST_CYCLES) begin
      @(negedge clk_ref);
      cycles++;
    end
  endtask

  task automatic check_reset_values(input string when);
    check(code === 10'd512, $sformatf("%0s: code %0d, not 512", when, code));
    check(busy === 1'b0, $sformatf("%0s: busy %b", when, busy));
    check(done === 1'b0, $sformatf("%0s: done %b", when, done));
    check(at_limit === 1'b0, $sformatf("%0s: at_limit %b", when, at_limit));
    check(lo_dead === 1'b0, $sformatf("%0s: lo_dead %b", when, lo_dead));
  endtask

  // result within TOLERANCE_HZ of the target, by the model's frequency at the final code
  task automatic check_in_band(input real frequency, input string name);
    real reached;
    logic [9:0] final_code;
    calibrate(frequency);
    final_code = code;
    reached = model.frequency_hz(final_code);
    $display("case %0s: target %0.4f MHz, code %0d, %0.4f MHz, %0d cycles",
             name, frequency / 1.0e6, final_code, reached / 1.0e6, cycles);
    check(done === 1'b1, $sformatf("%0s: not done after %0d reference cycles", name, cycles));
    check(cycles >= SHORTEST_CYCLES,
          $sformatf("%0s: done after %0d reference cycles, fewer than %0d", name, cycles, SHORTEST_CYCLES));
    check(busy === 1'b0, $sformatf("%0s: busy still set when done", name));
    check(lo_dead === 1'b0, $sformatf("%0s: lo_dead set", name));
    check(at_limit === (final_code == 10'd0 || final_code == 10'd1023),
          $sformatf("%0s: at_limit %b at code %0d", name, at_limit, final_code));
    check(reached - frequency <= TOLERANCE_HZ && frequency - reached <= TOLERANCE_HZ,
          $sformatf("%0s: %0.4f MHz at code %0d, target %0.4f MHz", name,
                    reached / 1.0e6, final_code, frequency / 1.0e6));
    // the result holds until the next start
    repeat (100) @(negedge clk_ref);
    check(done === 1'b1 && code === final_code, $sformatf("%0s: result not held", name));
  endtask

  initial begin
    real low_edge, high_edge;

    // reset
    // asserted as an edge, since an initialised variable makes no event for the asynchronous resets
    #1.0 rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    check_reset_values("in reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    check_reset_values("after reset");

    // dead LO: enable never raised
    calibrate(9.5e6);
    $display("case dead: code %0d, done %b, lo_dead %b, %0d cycles", code, done, lo_dead, cycles);
    check(done === 1'b1, "dead LO: done not set");
    check(lo_dead === 1'b1, "dead LO: lo_dead not set");
    check(code === 10'd512, $sformatf("dead LO: code %0d, not 512", code));
    check(busy === 1'b0, "dead LO: busy still set");
    check(at_limit === 1'b0, "dead LO: at_limit set");

    // LO starting 10 us after start
    fork
      calibrate(9.6e6);
      #(10.0e3) enable = 1'b1;
    join
    $display("case late start: target 9.6000 MHz, code %0d, %0.4f MHz, %0d cycles",
             code, model.frequency_hz(code) / 1.0e6, cycles);
    check(done === 1'b1 && lo_dead === 1'b0, "late start: not done or lo_dead set");
    check(model.frequency_hz(code) - 9.6e6 <= TOLERANCE_HZ && 9.6e6 - model.frequency_hz(code) <= TOLERANCE_HZ,
          $sformatf("late start: %0.4f MHz at code %0d, target 9.6000 MHz", model.frequency_hz(code) / 1.0e6, code));

    // targets across the band and at both edges
    check_in_band(9.0e6, "band edge 9.0 MHz");
    check_in_band(9.19e6, "9.19 MHz");
    check_in_band(9.3875e6, "9.3875 MHz");
    check_in_band(9.58e6, "9.58 MHz");
    check_in_band(9.7731e6, "9.7731 MHz");
    check_in_band(9.97e6, "9.97 MHz");
    check_in_band(10.16e6, "band edge 10.16 MHz");

    // targets beyond each end of the trim range
    low_edge = model.frequency_hz(10'd0);
    high_edge = model.frequency_hz(10'd1023);
    calibrate(low_edge - 200.0e3);
    $display("case below range: code %0d, at_limit %b", code, at_limit);
    check(done === 1'b1 && code === 10'd0 && at_limit === 1'b1,
          $sformatf("below range: code %0d, at_limit %b, done %b", code, at_limit, done));
    calibrate(high_edge + 200.0e3);
    $display("case above range: code %0d, at_limit %b", code, at_limit);
    check(done === 1'b1 && code === 10'd1023 && at_limit === 1'b1,
          $sformatf("above range: code %0d, at_limit %b, done %b", code, at_limit, done));

    // reset in the middle of a search
    target = target_for(9.3e6);
    @(negedge clk_ref) start = 1'b1;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    #(2.0e6 + 37.0);
    check(busy === 1'b1, "reset case: not busy 2 ms after start");
    rst_n = 1'b0;
    #1.0;
    check_reset_values("reset during a search");
    repeat (5) @(negedge clk_ref);
    #(REFERENCE_NS / 3.0) rst_n = 1'b1;
    repeat (5) @(negedge clk_ref);
    check_reset_values("after a reset during a search");
    check_in_band(10.05e6, "after reset 10.05 MHz");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "lo_cal_bench: time limit of %0.1f ms reached", TIME_LIMIT_NS / 1.0e6);
  end

endmodule
