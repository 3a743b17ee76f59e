# Sum-node loop margin of 3° at fast, code 0

core_stab gave 52 and 57° at tt but 3° at fast and code 0 (unity gain at 11.4 MHz) with the 0.3 pF Miller capacitor.

Cause: at code 0 only the base current flows through the PMOS sum mirror, and at 125 °C its transconductance is lowest, so the pole at the sum node fell to near 6 MHz, inside the loop's unity-gain frequency.

Fix: the Miller capacitor is 1 pF (26 µm square), which brings unity gain to 4.6 to 6.3 MHz. core_stab now gives 70 and 73° at tt, 70 and 71° at slow, and 53 and 71° at fast (codes 0 and 1023), and 53° at fast with 1.08 V.
