`timescale 1ns/1fs

module lo_cal_reset;
  localparam real REFERENCE_NS = 250.0;
  localparam real LO_NS = 103.0;

  logic clk_ref;
  logic rst_n;
  logic lo;
  logic start;
  logic [12:0] target;
  logic [9:0] code;
  logic busy, done, at_limit, lo_dead;

  lo_cal cal (.clk_ref, .rst_n, .lo, .start, .target, .code, .busy, .done, .at_limit, .lo_dead);

  int unknown_outputs = 0;
  bit clock_on = 1'b0;
  bit lo_on = 1'b0;

  always begin
    wait (clock_on);
    #(REFERENCE_NS / 2.0) clk_ref = ~clk_ref;
  end

  always begin
    wait (lo_on);
    #(LO_NS / 2.0) lo = ~lo;
  end

  // one count for each output bit at x or z
  task automatic check_outputs(input string when);
    logic [13:0] outputs;
    int unknown;
    outputs = {code, busy, done, at_limit, lo_dead};
    unknown = 0;
    for (int k = 0; k < $bits(outputs); k++)
      if ($isunknown(outputs[k])) unknown++;
    if (unknown > 0)
      $display("unknown at %0.3f us, %0s: code %b busy %b done %b at_limit %b lo_dead %b",
               $realtime / 1.0e3, when, code, busy, done, at_limit, lo_dead);
    unknown_outputs += unknown;
  endtask

  task automatic check_cycles(input int cycles, input string when);
    repeat (cycles) begin
      @(posedge clk_ref) #1.0;
      check_outputs(when);
    end
  endtask

  initial begin
    // every input unknown and no clock; the reset alone must set the outputs
    clk_ref = 1'bx;
    rst_n = 1'bx;
    lo = 1'bx;
    start = 1'bx;
    target = 13'bx;
    #10.0 rst_n = 1'b0;
    #1.0 check_outputs("reset with no clock");

    // clock running, lo, start and target still unknown
    clk_ref = 1'b0;
    clock_on = 1'b1;
    check_cycles(5, "reset with the clock running");

    // release between clock edges; start and lo known from here, target still unknown
    start = 1'b0;
    lo = 1'b0;
    #(REFERENCE_NS / 3.0) rst_n = 1'b1;
    check_cycles(10, "after release, LO still");

    // a calibration starts on a running LO
    lo_on = 1'b1;
    target = 13'd4900;
    start = 1'b1;
    check_cycles(4, "start");
    start = 1'b0;
    check_cycles(600, "calibrating");

    // reset again in the middle, with lo and start unknown
    #(REFERENCE_NS / 5.0);
    rst_n = 1'b0;
    lo_on = 1'b0;
    lo = 1'bx;
    start = 1'bx;
    #1.0 check_outputs("reset during a calibration");
    check_cycles(5, "reset during a calibration, clock running");
    start = 1'b0;
    lo = 1'b0;
    #(REFERENCE_NS / 3.0) rst_n = 1'b1;
    check_cycles(10, "after the second release");

    // start held high through a third reset and its release
    start = 1'b1;
    #(REFERENCE_NS / 4.0) rst_n = 1'b0;
    #1.0 check_outputs("reset with start high");
    check_cycles(5, "reset with start high, clock running");
    #(REFERENCE_NS / 3.0) rst_n = 1'b1;
    check_cycles(20, "after release, start held high");

    // start falls and rises, and the LO stops in the first window
    start = 1'b0;
    check_cycles(4, "start low");
    lo_on = 1'b1;
    start = 1'b1;
    check_cycles(4, "start after it fell");
    start = 1'b0;
    check_cycles(1400, "calibrating again");
    lo_on = 1'b0;
    check_cycles(1100, "LO stopped in a window");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(2.0e6);
    $fatal(1, "lo_cal_reset: time limit of 2 ms reached");
  end

endmodule
