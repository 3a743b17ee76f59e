# vloop impedance peaked near 5 to 8 MHz

After the ripple fix, vloop's output impedance peaked at 1.7 to 2.0 times that of its 39 pF decoupling between 5 and 8 MHz.

Cause: the inner loop through the output cascode crossed over near the cascode's own pole.

Fix: 15 kΩ in series with the capacitor from the pass gate to vdd. The impedance is now 1.08 to 1.15 times the decoupling's, and the load-step dip fell from 23 to 16 mV.
