# One DC sweep for every code and ramp level

benches/model/currents.sp spends most of its time at the start of each of its 24 DC sweeps, where ngspice solves the operating point from scratch and falls back to gmin stepping (54 times at tt): six points a sweep took 2.6 CPU-minutes and two points 2.3.

Tried: one sweep of an index source, with behavioural sources setting the code lines, the steering and the ramp from the index, so that each point starts from the last solution. It took 9.7 CPU-minutes at tt and gave wrong currents (codes 1 and 2 drew less than code 0), because the code lines jump between neighbouring points and the solution it started from was far from the next one.

Kept: one sweep a code and direction, with six points, and the trip points found by a 5 mV sweep followed by a 0.5 mV sweep across 10 mV, which gave trip points within 0.25 mV of those of a 0.5 mV sweep over 200 mV.

## Comparators held during the current sweeps

Each of the current sweeps crossed both trip points, since it runs from the lower trip point to the upper one with the comparators' inputs on the ramp; a comparator crossing its trip point inside a sweep sent ngspice back to gmin stepping at nearly every point (147 to 150 times a deck at slow, against 48 sweeps). At slow, sample 3, on the circuit before the 10 µm PMOS bias, two sweeps aborted at the upper trip point ("Timestep too small; vramp = 0.794749: trouble with node iref"), ngspice exited with 1 and the cal run gave no value.

Fix: the characterisation brings the comparators' ramp inputs out as a port of the open top, and the deck ties it to the ramp through a unit-gain source for the trip-point sweeps and holds it at the middle of the ramp for the current sweeps. The comparators' inputs are gates, so the ramp current does not depend on them. On the present circuit at slow, samples 1 to 4, gmin stepping fell to 53 or 54 times a deck and the 48 mean inverse currents moved by at most 1.8e-5 of their value (0.02 LSB), with a median of 2.5e-6; on the earlier circuit, sample 3 ran through with every sweep complete.
