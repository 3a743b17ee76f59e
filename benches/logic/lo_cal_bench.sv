`timescale 1ns/1fs

// Icarus 13 can't pass a string parameter on to another, so the file is a macro;
// +parameters=FILE overrides it at run time.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "tests/cases/lo_model_tt.par"
`endif

module lo_cal_bench;

  localparam real REFERENCE_HZ = 4.0e6;
  localparam real REFERENCE_NS = 1.0e9 / REFERENCE_HZ;
  // whole bench, in simulated time
  localparam real TIME_LIMIT_NS = 450.0e6;
  // counts of the LO with whole counts: lowest + step * code
  localparam int WHOLE_LOWEST = 4000;
  localparam int WHOLE_STEP = 3;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic enable = 1'b0;
  logic [12:0] target = 13'd0;
  logic lo, model_lo, whole_lo;
  logic [9:0] code;
  logic busy, done, at_limit, lo_dead;
  bit whole_counts = 1'b0;

  always #(REFERENCE_NS / 2.0) clk_ref = ~clk_ref;

  lo_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (.enable, .code, .lo(model_lo));

  whole_count_lo #(.WINDOW_NS(2048 * REFERENCE_NS), .LOWEST(WHOLE_LOWEST), .STEP(WHOLE_STEP))
    whole (.enable(whole_counts), .code, .lo(whole_lo));

  assign lo = whole_counts ? whole_lo : model_lo;

  lo_cal cal (.clk_ref, .rst_n, .lo, .start, .target, .code, .busy, .done, .at_limit, .lo_dead);

  `include "count_table.svh"

  int failures = 0;
  int cycles;

  // lo_cal's schedule, from its own waits
  // the least a calibration takes: power-up wait, twelve windows and eleven code waits
  int shortest_cycles;
  // a calibration that is not done after this many reference cycles has hung
  int longest_cycles;
  // from a rising edge of start to the first window, on a running LO
  int first_window;
  // from one window to the next
  int window_period;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %0s", $realtime / 1.0e3, what);
    end
  endtask

  function automatic int target_for(input real frequency);
    return $rtoi(frequency * cal.WINDOW / REFERENCE_HZ + 0.5);
  endfunction

  function automatic real frequency_for(input int counts);
    return counts * REFERENCE_HZ / cal.WINDOW;
  endfunction

  // the code whose frequency lies nearest
  function automatic int nearest_code(input real frequency);
    int best;
    best = 0;
    for (int k = 1; k < 1024; k++)
      if ($abs(model.frequency_hz(k) - frequency) < $abs(model.frequency_hz(best) - frequency)) best = k;
    return best;
  endfunction

  // start a calibration and count reference cycles until done
  task automatic calibrate(input int counts);
    target = 13'(counts);
    @(negedge clk_ref) start = 1'b1;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    cycles = 4;
    while (!done && cycles < longest_cycles) begin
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

  // a finished calibration on a live LO: one of the codes that the table allows
  task automatic check_result(input int counts, input string name);
    logic [1023:0] accepted;
    real reached;
    accepted = accepted_codes(counts);
    reached = model.frequency_hz(code);
    $display("case %0s: target %0d (%0.4f MHz), code %0d, %0.4f MHz, %+0.1f kHz, allowed %0s, %0d cycles",
             name, counts, frequency_for(counts) / 1.0e6, code, reached / 1.0e6,
             (reached - frequency_for(counts)) / 1.0e3, code_list(accepted), cycles);
    check(done === 1'b1, $sformatf("%0s: not done after %0d reference cycles", name, cycles));
    check(busy === 1'b0, $sformatf("%0s: busy still set when done", name));
    check(lo_dead === 1'b0, $sformatf("%0s: lo_dead set", name));
    check(!$isunknown(code) && accepted[code] === 1'b1,
          $sformatf("%0s: code %0d, where the table allows %0s", name, code, code_list(accepted)));
    check(at_limit === (code == 10'd0 || code == 10'd1023),
          $sformatf("%0s: at_limit %b at code %0d", name, at_limit, code));
  endtask

  task automatic check_in_band(input int counts, input string name);
    logic [9:0] final_code;
    calibrate(counts);
    check_result(counts, name);
    check(cycles >= shortest_cycles,
          $sformatf("%0s: done after %0d reference cycles, fewer than %0d", name, cycles, shortest_cycles));
    // the result holds until the next start
    final_code = code;
    repeat (100) @(negedge clk_ref);
    check(done === 1'b1 && code === final_code, $sformatf("%0s: result not held", name));
  endtask

  // targets at a fraction of the step between neighbouring codes near a frequency
  task automatic check_fraction(input real place, input real fraction, input int wanted, input string what);
    int counts;
    real position;
    string name;
    fraction_target(nearest_code(place), fraction, wanted, 8, counts, position);
    name = $sformatf("%0.2f MHz, %0s, at %0.2f of a step", place / 1.0e6, what, position);
    check(counts > 0, $sformatf("%0s: no such target near %0.2f MHz", what, place / 1.0e6));
    if (counts > 0) check_in_band(counts, name);
  endtask

  // a running LO stopped at a reference cycle of a window, counted from the window's first
  // cycle; lo_cal has to end with lo_dead at the end of the window that holds the stop
  task automatic check_stop(input int window, input int offset, input real stopped_ns, input string name);
    int stop_cycle, last_cycle;
    stop_cycle = first_window + window * window_period + offset;
    // the synchroniser counts a window's LO edges up to two cycles before the decision
    last_cycle = first_window + window * window_period + ((offset < cal.WINDOW - 2) ? 0 : window_period)
                 + cal.WINDOW + 2;
    fork
      calibrate(target_for(9.6e6));
      begin
        @(posedge start);
        repeat (stop_cycle) @(negedge clk_ref);
        enable = 1'b0;
        if (stopped_ns > 0.0) #(stopped_ns) enable = 1'b1;
      end
    join
    $display("case %0s: code %0d, done %b, lo_dead %b, %0d cycles", name, code, done, lo_dead, cycles);
    check(done === 1'b1 && lo_dead === 1'b1, $sformatf("%0s: done %b, lo_dead %b", name, done, lo_dead));
    check(code === 10'd512, $sformatf("%0s: code %0d, not 512", name, code));
    check(busy === 1'b0 && at_limit === 1'b0, $sformatf("%0s: busy %b, at_limit %b", name, busy, at_limit));
    check(cycles <= last_cycle, $sformatf("%0s: done after %0d reference cycles, more than %0d", name, cycles, last_cycle));
    enable = 1'b1;
    #(10.0e3);
  endtask

  // busy must stay low while start stays high after a reset
  task automatic check_idle(input int wait_cycles, input string name);
    bit started;
    started = 1'b0;
    repeat (wait_cycles) begin
      @(negedge clk_ref);
      if (busy !== 1'b0 || done !== 1'b0 || code !== 10'd512) started = 1'b1;
    end
    check(!started, $sformatf("%0s: a calibration started", name));
  endtask

  initial begin
    string problem;
    int counts;
    bit left_middle;
    real low_edge, high_edge;
    real places [4];
    int whole_codes [3];
    int windows [4], offsets [4];

    // reset
    // asserted as an edge, since an initialised variable makes no event for the asynchronous resets
    #1.0 rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    check_reset_values("in reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    check_reset_values("after reset");

    shortest_cycles = cal.POWER_UP_WAIT + 12 * cal.WINDOW + 11 * cal.CODE_WAIT;
    longest_cycles = shortest_cycles + cal.LO_TIMEOUT + 64;
    first_window = 4 + cal.POWER_UP_WAIT;
    window_period = cal.WINDOW + 1 + cal.CODE_WAIT;

    // count table of the model
    wait (model.parameters_read);
    for (int k = 0; k < 1024; k++) table_counts[k] = model.frequency_hz(k) * cal.WINDOW / REFERENCE_HZ;
    lag_fraction = model.code_tau_s / (cal.WINDOW * REFERENCE_NS * 1.0e-9);
    fill_ranges();
    problem = table_problem(cal.WINDOW);
    check(problem == "", $sformatf("count table: %0s", problem));

    // dead LO: enable never raised
    calibrate(target_for(9.5e6));
    $display("case dead: code %0d, done %b, lo_dead %b, %0d cycles", code, done, lo_dead, cycles);
    check(done === 1'b1, "dead LO: done not set");
    check(lo_dead === 1'b1, "dead LO: lo_dead not set");
    check(code === 10'd512, $sformatf("dead LO: code %0d, not 512", code));
    check(busy === 1'b0, "dead LO: busy still set");
    check(at_limit === 1'b0, "dead LO: at_limit set");

    // LO starting 10 us after start
    fork
      calibrate(target_for(9.6e6));
      #(10.0e3) enable = 1'b1;
    join
    check_result(target_for(9.6e6), "late start 9.6 MHz");

    // targets across the band and at both edges
    check_in_band(target_for(9.0e6), "band edge 9.0 MHz");
    check_in_band(target_for(9.19e6), "9.19 MHz");
    check_in_band(target_for(9.3875e6), "9.3875 MHz");
    check_in_band(target_for(9.58e6), "9.58 MHz");
    check_in_band(target_for(9.7731e6), "9.7731 MHz");
    check_in_band(target_for(9.97e6), "9.97 MHz");
    check_in_band(target_for(10.16e6), "band edge 10.16 MHz");

    // targets between neighbouring codes
    // Since each window may count one cycle more or less and ties keep c, both codes can be
    // right at 0.7 of a step; the third target lies where only c + 1 is.
    places = '{9.1e6, 9.4e6, 9.8e6, 10.1e6};
    foreach (places[k]) begin
      check_fraction(places[k], 0.3, 1, "only c right");
      check_fraction(places[k], 0.7, 0, "either");
      check_fraction(places[k], 0.7, 2, "only c + 1 right");
    end

    // one and two counts above c on the LO with whole counts, where each window counts
    // exactly and only c, or only c + 1, is right
    whole_codes = '{300, 511, 766};
    whole_counts = 1'b1;
    foreach (whole_codes[k])
      for (int above = 1; above <= 2; above++) begin
        counts = WHOLE_LOWEST + WHOLE_STEP * whole_codes[k] + above;
        calibrate(counts);
        $display("case whole counts, %0d above code %0d: target %0d, code %0d, %0d cycles",
                 above, whole_codes[k], counts, code, cycles);
        check(done === 1'b1 && busy === 1'b0 && lo_dead === 1'b0 && at_limit === 1'b0,
              $sformatf("whole counts, target %0d: done %b, busy %b, lo_dead %b, at_limit %b",
                        counts, done, busy, lo_dead, at_limit));
        check(code === 10'(whole_codes[k] + above - 1),
              $sformatf("whole counts, target %0d: code %0d, not %0d", counts, code, whole_codes[k] + above - 1));
      end
    whole_counts = 1'b0;
    #(10.0e3);

    // targets beyond each end of the trim range
    low_edge = model.frequency_hz(10'd0);
    high_edge = model.frequency_hz(10'd1023);
    calibrate(target_for(low_edge - 200.0e3));
    $display("case below range: code %0d, at_limit %b", code, at_limit);
    check(done === 1'b1 && code === 10'd0 && at_limit === 1'b1,
          $sformatf("below range: code %0d, at_limit %b, done %b", code, at_limit, done));
    calibrate(target_for(high_edge + 200.0e3));
    $display("case above range: code %0d, at_limit %b", code, at_limit);
    check(done === 1'b1 && code === 10'd1023 && at_limit === 1'b1,
          $sformatf("above range: code %0d, at_limit %b, done %b", code, at_limit, done));

    // start held high through a reset, then raised during one
    @(negedge clk_ref) start = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    check_idle(2 * cal.LO_TIMEOUT, "start held high through a reset");
    start = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk_ref);
    start = 1'b1;
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    check_idle(2 * cal.LO_TIMEOUT, "start raised during a reset");
    $display("case start high after reset: busy %b, done %b, code %0d", busy, done, code);
    @(negedge clk_ref) start = 1'b0;
    repeat (4) @(negedge clk_ref);
    check_in_band(target_for(9.85e6), "after start fell 9.85 MHz");

    // start during a search, with a new target
    target = 13'(target_for(9.3e6));
    @(negedge clk_ref) start = 1'b1;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    repeat (first_window + 3 * window_period + 700) @(negedge clk_ref);
    check(busy === 1'b1 && code !== 10'd512, $sformatf("restart case: busy %b, code %0d in the fourth window", busy, code));
    counts = target_for(9.95e6);
    fork
      calibrate(counts);
      begin
        // code back to 512 once the edge has crossed the synchroniser, and held through the first window
        left_middle = 1'b0;
        @(posedge start);
        repeat (4) @(negedge clk_ref);
        check(busy === 1'b1 && done === 1'b0, $sformatf("restart: busy %b, done %b", busy, done));
        repeat (first_window + cal.WINDOW - 8) begin
          if (code !== 10'd512) left_middle = 1'b1;
          @(negedge clk_ref);
        end
        check(!left_middle, "restart: code left 512 before the first window ended");
      end
    join
    check_result(counts, "restart during a search 9.95 MHz");
    check(cycles >= shortest_cycles,
          $sformatf("restart: done %0d reference cycles after the second start, fewer than %0d", cycles, shortest_cycles));

    // reset in the middle of a search
    target = 13'(target_for(9.3e6));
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
    check_in_band(target_for(10.05e6), "after reset 10.05 MHz");

    // LO stopping in the first, a middle and both last windows: 20 cycles in, 200 us in,
    // 20 cycles before the end and in the last cycle
    windows = '{0, 5, 10, 11};
    offsets = '{20, 800, cal.WINDOW - 20, cal.WINDOW - 3};
    foreach (windows[k])
      foreach (offsets[point])
        check_stop(windows[k], offsets[point], 0.0,
                   $sformatf("LO stops in window %0d at cycle %0d", windows[k], offsets[point]));
    // in a code wait, and for 300 us from 100 us into the last window
    check_stop(10, -cal.CODE_WAIT / 2, 0.0, "LO stops in the wait before window 10");
    check_stop(11, 400, 300.0e3, "LO stops for 300 us in window 11");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "lo_cal_bench: time limit of %0.1f ms reached", TIME_LIMIT_NS / 1.0e6);
  end

endmodule

// an LO whose every code gives a whole number of cycles in a window, lowest + step * code,
// so that lo_cal's counts carry no rounding
module whole_count_lo #(parameter real WINDOW_NS = 512.0e3, parameter int LOWEST = 4000, parameter int STEP = 3) (
  input  logic       enable,
  input  logic [9:0] code,
  output logic       lo);

  initial lo = 1'b0;

  always begin
    wait (enable === 1'b1);
    #(WINDOW_NS / (LOWEST + STEP * code) / 2.0) lo = ~lo;
  end

endmodule
