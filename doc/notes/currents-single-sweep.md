# One DC sweep for every code and ramp level

benches/model/currents.sp spends most of its time at the start of each of its 24 DC sweeps, where ngspice solves the operating point from scratch and falls back to gmin stepping (54 times at tt): six points a sweep took 2.6 CPU-minutes and two points 2.3.

Tried: one sweep of an index source, with behavioural sources setting the code lines, the steering and the ramp from the index, so that each point starts from the last solution. It took 9.7 CPU-minutes at tt and gave wrong currents (codes 1 and 2 drew less than code 0), because the code lines jump between neighbouring points and the solution it started from was far from the next one.

Kept: one sweep a code and direction, with six points, and the trip points found by a 5 mV sweep followed by a 0.5 mV sweep across 10 mV, which gave trip points within 0.25 mV of those of a 0.5 mV sweep over 200 mV.
