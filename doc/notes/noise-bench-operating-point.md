# Noise bench with the whole LO in the same deck

The noise estimate is to take the ramp slopes and the frequency from a transient at the same corner, and to bias each comparator at its own trip point from a DC sweep. A deck that held the whole LO (started from .ic on the ramp and the latch) beside the two stand-alone comparators with ideal input sources failed at tt: the transient's operating point did not converge ("timestep too small", source stepping failed), and so neither did the DC sweeps, so the bench printed nothing.

Cause: not settled. The same LO converges from the same .ic in osc and push, so the stand-alone comparators biased near their trip points, or the DC operating point of the free-running loop, are the suspects.

Fix: open. benches/noise.sp still uses the plan's slope and frequency and biases lo_comp_high at 0.8 V. The next attempt is to take the slopes and frequency from a transient with the comparators' stand-ins left out and the DC sweeps and .noise in a second circuit of the same run.
