# Noise bench with the whole LO in the same deck

The noise estimate is to take the ramp slopes and the frequency from a transient at the same corner, and to bias each comparator at its own trip point from a DC sweep. A deck that held the whole LO (started from .ic on the ramp and the latch) beside the two stand-alone comparators with ideal input sources failed at tt: the transient's operating point did not converge ("timestep too small", source stepping failed), and so neither did the DC sweeps, so the bench printed nothing.

Cause: not settled. The same LO converges from the same .ic in osc and push, so the stand-alone comparators biased near their trip points, or the DC operating point of the free-running loop, are the suspects.

Fix: the noise bench is a command bench (scripts/phase_noise.py) that runs two decks with the corner's models and cells. The first is a transient of the whole LO from .ic, which gives the frequency and the ramp slope over the last 60 mV before each threshold. The second holds only the two comparators with their stand-ins, finds each trip point by a DC sweep and runs .noise there. The script refers each comparator's noise through its own slope. At tt it gives −71.8 dBc/Hz at 9.69 MHz, with trip points 5.8 and 6.7 mV early and input noise of 373 and 258 µV (noise, schematic).
