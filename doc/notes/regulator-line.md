# vloop line regulation

The first lo_reg moved vloop by 10.9 mV over 1.08 to 1.32 V, and by 1.8 to 5 mV after the first fix.

Cause: at 1.08 V the input pair's drains sat only 30 mV above the tail, out of saturation. After a longer pair (1/4 µm) raised its Vgs, the amplifier's gain was only 20 to 30 dB, and the offset between the pass gate and the diode node was divided by that low gain.

Fix: the load PMOS copy the pass device's length and current density at the 40 µA mean load, so both amplifier drains sit at one level. Line regulation is 0.08 to 0.4 mV (reg_line, make review).
