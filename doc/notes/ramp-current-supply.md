# Ramp current still follows the supply

core_dc (make review) gives a change of the charge current of 0.28 % at tt, 0.43 % at slow and 0.47 % at fast over 1.08 to 1.32 V, and 0.20 to 0.36 % for the discharge current, against 0.05 % in the budget. This alone is worth about 1.2 %/V of pushing at tt.

Cause: the array's unit drains still move about 8 mV with vdd, and the PMOS charge source at L = 0.5 µm has an output resistance of only about 2 V divided by its current, so its drain-source voltage moves 4.5 mV more than the diode's. At slow the 0.24 V of headroom at a ramp of 0.84 V holds the source near its knee. A single cascode can't reach 0.017 % a term within that headroom.

Tried: array cascodes of L = 6 µm (unit drains still moved 5.6 mV); a regulated array cascode (0.23 % and 0.16 % at tt, but the code 15 to 16 step turned negative).

Fix: open. Gain-boosted cascodes on the charge and sum mirror outputs, or a bias that gives the PMOS sources more headroom, come next.
