# Discharge source in triode at fast

At fast the discharge source's drain sat near 0.10 V, in triode, so its diode and output differed by about 16 mV. The discharge current was 7.2 % above the charge current there, and kept only 93.8 % of its value at a ramp of 0.26 V. Wider steering switches made it worse (−9.0 %), and tying the cascode gates to the diode gate left the diode's cascode with 0.05 V at fast (−3.7 %).

Cause: the discharge cascodes shared vcn, which is 0.45 V at fast.

Fix: the mirror's discharge branch feeds the NMOS diode through two rppd resistors in series, and the middle node biases the diode's cascode and both discharge cascodes, so the source's drain sits about 0.15 V up at every corner. Source and diode are 20/4. Up and down now match within 1.7 % and the discharge keeps 97.3 % at fast.
