# Sum-node regulator latched at 1.08 V

The first amplifier that holds lo_core's sum node sat with the sum node at vdd and the PMOS mirror fully on, a stable wrong state, at 1.08 V.

Cause: its diode load also made the cascode bias vcp, and that diode's 0.79 V drop left the sense transistor with about 0 V across it.

Fix: a separate branch for vcp and a wide, low-drop 4/1 load. core_step (make review) shows that the sum node no longer sticks at a rail during a 1 µs supply ramp.
