# Ramp current followed the supply

The first core moved its charge current by 0.28 % at tt, 0.43 % at slow and 0.47 % at fast over 1.08 to 1.32 V, and its discharge current by 0.20 to 0.36 %, against 0.05 % in the budget (core_dc, make review). The LO's pushing was 1.24 %/V at tt.

Cause: the array's unit drains, below the sum node, moved about 8 mV with vdd, and the PMOS charge source's drain-source voltage moved 4.5 mV more than the diode's, because the diode's drain (the sum node) followed vdd while the outputs face the ramp, which doesn't. Longer array cascodes and a regulated array cascode gained little. Holding the sum node at vcn (0.45 to 0.72 V over the corners) left the mirror's input and output drains up to 0.2 V apart.

Fix: a five-transistor amplifier holds the sum node at the level of the mirror's own discharge-side drain, near the ramp's mean, and drives the PMOS gate line in place of the diode connection. Every drain in the mirror then sits at a level referred to ground. The currents now move 0.04 % or less at every corner, and pushing at tt fell to 0.49 %/V.
