`timescale 1ns/1fs

// Calibrates each target of +targets=FILE in turn on the model of +parameters=FILE, with a
// reset between them, and prints one line a target: target_hz code frequency_hz at_limit lo_dead.
module cal_targets;
  localparam real REFERENCE_HZ = 4.0e6;
  localparam real REFERENCE_NS = 1.0e9 / REFERENCE_HZ;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic enable = 1'b0;
  logic [12:0] target = 13'd0;
  logic lo;
  logic [9:0] code;
  logic busy, done, at_limit, lo_dead;

  always #(REFERENCE_NS / 2.0) clk_ref = ~clk_ref;

  lo_model model (.enable, .code, .lo);

  lo_cal cal (.clk_ref, .rst_n, .lo, .start, .target, .code, .busy, .done, .at_limit, .lo_dead);

  real targets_hz [$];

  // one frequency in Hz a line; blank lines and lines starting with # are skipped
  task automatic read_targets(input string file_name);
    int fd, line_number, fields;
    reg [8*256-1:0] line;
    reg [8*64-1:0] extra;
    reg [7:0] first;
    real value, counts;

    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "cal_targets: cannot open target file %0s", file_name);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      if ($sscanf(line, " %c", first) != 1) continue;
      if (first == "#") continue;
      fields = $sscanf(line, "%f %s", value, extra);
      if (fields != 1)
        $fatal(1, "cal_targets: %0s line %0d: expected one frequency in Hz: %0s", file_name, line_number, line);
      counts = value * 2048.0 / REFERENCE_HZ;
      if (!(counts >= 0.5 && counts < 8191.5))
        $fatal(1, "cal_targets: %0s line %0d: %0g Hz does not fit the 13-bit target", file_name, line_number, value);
      targets_hz.push_back(value);
    end
    $fclose(fd);
    if (targets_hz.size() == 0) $fatal(1, "cal_targets: %0s holds no target", file_name);
  endtask

  initial begin
    reg [8*1024-1:0] file_name;
    int cycles, longest_cycles;

    // a calibration that is not done after this many reference cycles has hung
    longest_cycles = cal.POWER_UP_WAIT + 12 * cal.WINDOW + 11 * cal.CODE_WAIT + cal.LO_TIMEOUT + 64;

    if (!$value$plusargs("parameters=%s", file_name))
      $fatal(1, "cal_targets: no +parameters=FILE");
    if (!$value$plusargs("targets=%s", file_name))
      $fatal(1, "cal_targets: no +targets=FILE");
    read_targets($sformatf("%0s", file_name));

    enable = 1'b1;
    foreach (targets_hz[index]) begin
      // reset between targets
      #1.0 rst_n = 1'b0;
      repeat (4) @(negedge clk_ref);
      rst_n = 1'b1;
      repeat (4) @(negedge clk_ref);

      target = 13'($rtoi(targets_hz[index] * 2048.0 / REFERENCE_HZ + 0.5));
      start = 1'b1;
      repeat (4) @(negedge clk_ref);
      start = 1'b0;
      cycles = 4;
      while (!done && cycles < longest_cycles) begin
        @(negedge clk_ref);
        cycles++;
      end
      if (done !== 1'b1)
        $fatal(1, "cal_targets: target %0.3f Hz not done after %0d reference cycles", targets_hz[index], cycles);
      $display("%0.3f %0d %0.3f %0d %0d", targets_hz[index], code, model.frequency_hz(code), at_limit, lo_dead);
    end
    $finish;
  end

endmodule
