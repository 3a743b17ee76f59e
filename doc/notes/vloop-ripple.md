# vloop passes the 2 MHz supply ripple

With 20 mV of 2 MHz ripple on vdd, vloop carries 19 to 20 mV of it (reg_line, make review). The latch delay moves about 1.1 ps/mV at tt and 2.2 ps/mV at slow, so this ripple frequency-modulates the LO.

Cause: above the regulator's 0.5 MHz loop bandwidth the Miller capacitor ties the pass gate to vloop, and the pass device behaves as a diode from vdd.

Tried: a 21.6 pF capacitor from the pass gate to vdd (ripple down to 0.23 to 0.35 of vdd's, but start-up failed within 4 µs and a load step dipped 480 mV); a 117 pF load capacitor (half the ripple, but vloop reached only 0.81 V at slow by 4 µs).

Fix: open. Either option needs a start-up or slew aid; the supply_ripple row measures the effect on the LO.
