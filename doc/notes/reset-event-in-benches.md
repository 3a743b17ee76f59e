# A reset held from time zero left the LO counter unknown

The first run of lo_cal_bench ended every calibration with lo_dead set, after the 256-cycle time-out, and code 512, although the model's LO was running.

Cause: the bench declared rst_n with an initial value of 0, which makes no event in simulation, so the Gray counter's asynchronous reset (always_ff on posedge lo or negedge rst_n) never ran. lo stayed low until rst_n had been released, so the counter's first clock found an unknown state and kept it, and the clk_ref domain saw no LO edge. The clk_ref flip-flops were reset only because the clock kept running through the reset.

Fix: the benches start rst_n unknown and drive it low 1 ns later, so that the reset is an edge as it is on silicon. lo_cal_reset starts every input unknown and asserts rst_n with no clock running, so a flip-flop that leaves reset unknown shows on the outputs.
