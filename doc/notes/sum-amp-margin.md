# Sum-node loop margin of 3° at fast, code 0

core_stab gave 52 and 57° at tt but 3° at fast and code 0 (unity gain at 11.4 MHz) with the 0.3 pF Miller capacitor.

Cause: at code 0 only the base current flows through the PMOS sum mirror, and at 125 °C its transconductance is lowest, so the pole at the sum node fell to near 6 MHz, inside the loop's unity-gain frequency.

Fix: the Miller capacitor is 1 pF (26 µm square), which brings unity gain to 4.6 to 6.3 MHz. core_stab now gives 70 and 73° at tt, 70 and 71° at slow, and 53 and 71° at fast (codes 0 and 1023), and 53° at fast with 1.08 V.

The larger capacitor costs supply rejection. ripple at tt gives −42.8 dBc (f0 + 2 MHz) with 1 pF against −49.5 dBc with 0.3 pF in the same circuit, because the capacitor holds pgate to the ground-referred sum node while it should follow vdd, and the slower loop corrects less at 2 MHz. The row still holds with 2.8 dB to spare. A 0.6 pF capacitor with 2 or 5 kΩ of rppd in series gave only 35 and 38° at fast and code 0, so the margin at fast needs another fix (a faster sum-node pole) before the capacitor can shrink.

sum_amp_start ramps the supply in 1 µs at slow and code 1023. The amplifier's inputs are up to 292 mV apart while it sits at a rail, stay within 20 mV from 5.1 µs on, and end 4.0 mV apart at 40 µs with the charge current at 29.75 µA.
