# lo_comp_low too slow at slow

At slow lo_comp_low took 2.16 ns from the threshold crossing to its output, and 3.05 ns to chg with the latch (comp_push, make review), against 2 ns for the whole path.

Cause: the gain from the input to the output-stage node was only about 24 V/V, so that node followed the 10.5 mV/ns ramp at about 0.2 V/ns and needed about 0.65 ns to climb from 0.4 V to the first inverter's threshold.

Fix: a 30 µA tail, a cross-coupled ratio of 0.7 and output mirrors at about three times the diode current. The comparator alone now takes 1.71 ns at slow and 2.59 ns to chg with the latch, which is still over 2 ns (open).
