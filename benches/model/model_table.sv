`timescale 1ns/1fs

// The model's steady-state frequency at every code, one 'code frequency_hz' line a code.
module model_table;
  logic enable = 1'b0;
  logic [9:0] code = 10'd0;
  logic lo;

  lo_model model (.enable, .code, .lo);

  initial begin
    #1;
    for (int c = 0; c < 1024; c++)
      $display("code %0d %0.6f", c, model.frequency_hz(10'(c)));
    $finish;
  end
endmodule
