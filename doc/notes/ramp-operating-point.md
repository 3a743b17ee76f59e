# Transient start without an operating point at slow, code 768

The first model run at slow gave 9.04 % against the transistors at code 768: the transistor transient read 9.18 MHz where the model said 10.01 MHz.

Cause: ngspice found no operating point for benches/model/ramp.sp at slow and code 768 with the ramp held at 0.32 V (gmin and source stepping both failed) and fell back to its transient op. The run then started from a state far from the loop's own, and its period was still drifting 1.6 µs later (108.9, 107.9, 107.2 and 106.5 ns over successive groups of four periods in a 3 µs run). Starting the same run from 0.34 V, or at code 767 or 1023, or with the supply 0.1 % lower, found the operating point.

Fix: scripts/characterise.py runs a 1 ns probe of the deck first and takes a fallback to the transient op as a failed start (OperatingPointError in scripts/ngspice_deck.py); it then starts again with the ramp at 0.34 V and then 0.36 V, and fails if none converges. At slow the rerun from 0.34 V gave 10.099 MHz at code 768, 0.89 % from the model.
