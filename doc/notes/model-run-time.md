# The real-number model made the logic bench slow

lo_cal_bench took 150 s of wall time in Icarus for 71 ms of simulated time, most of it in the model.

Cause: each half period summed the ten bit currents for both directions and took an exponential for the code lag, although the code changes only once a window.

Fix: the model keeps the settled currents of the present code and recomputes them only when the code changes, and takes the currents as settled once they are within 1e-12 of the settled values, which spares the exponential. The bench now takes 15 s, with the same codes and frequencies.
