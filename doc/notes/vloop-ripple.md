# vloop passed the 2 MHz supply ripple

With 20 mV of 2 MHz ripple on vdd, the first lo_reg let 19 to 20 mV of it through to vloop (reg_line, make review). The latch delay moves about 1.1 ps/mV at tt and 2.2 ps/mV at slow, so this ripple frequency-modulated the LO, and the supply_ripple row read −46 dBc at tt.

Cause: above the regulator's 0.5 MHz loop bandwidth the Miller capacitor tied the pass gate to vloop, and the pass device behaved as a diode from vdd. A capacitor from the pass gate to vdd alone traded rejection against loop speed one for one (27° of phase margin at light load, a 200 to 360 mV load-step dip, and no start-up with 21.6 pF).

Fix: the error amplifier drives the pass gate through cascodes, and the compensation capacitor returns vloop into the output-side cascode's source instead of the pass gate. A 1.2 pF capacitor in series with 15 kΩ from the gate to vdd makes the gate follow vdd at high frequency, and the resistor damps the inner loop. vloop now carries 1.4 mV of the 20 mV, the load-step dip is 15 to 19 mV, and the phase margin is 79 to 92° (stab row).
