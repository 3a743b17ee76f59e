`timescale 1ns/1fs

// Frequency of the model at +code=N, from its own LO edges over 100 periods after 10.
module model_frequency;
  logic enable = 1'b0;
  logic [9:0] code;
  logic lo;
  realtime first, last;
  int value;

  lo_model model (.enable, .code, .lo);

  initial begin
    if (!$value$plusargs("code=%d", value)) $fatal(1, "model_frequency: no +code=N");
    if (value < 0 || value > 1023) $fatal(1, "model_frequency: code %0d out of range", value);
    code = 10'(value);
    enable = 1'b1;
    repeat (10) @(posedge lo);
    first = $realtime;
    repeat (100) @(posedge lo);
    last = $realtime;
    $display("frequency_hz = %0.6f", 100.0 / ((last - first) * 1e-9));
    $display("table_frequency_hz = %0.6f", model.frequency_hz(code));
    $finish;
  end

  // a model that stops oscillating ends the run
  initial begin
    #1e6;
    $fatal(1, "model_frequency: fewer than 110 LO periods in 1 ms");
  end
endmodule
