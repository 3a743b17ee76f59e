# Discharge source in triode at fast

At fast the discharge source's drain sits near 0.10 V, in triode, so its diode and output differ by about 16 mV. The discharge current is 7.2 % above the charge current there, and it keeps only 93.8 % of its value at a ramp of 0.26 V. Making the steering switches four times wider made it worse (−9.0 %).

Cause: the discharge cascodes share vcn, which is 0.45 V at fast, too low for the source below them and the steering switch.

Fix: open. A separate, higher gate bias for the discharge cascodes, or a copy of the steering switch in the diode branch, comes next.
