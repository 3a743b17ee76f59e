# NMOS decoupling leaks at fast

An NMOS capacitor of 4000 µm² leaks 19 µA of gate current at fast (1.32 V, 125 °C), which across the buffer's 6 kΩ filter would add over 100 mV of drop.

Cause: thin-oxide gate tunnelling in an NMOS in inversion.

Fix: the decoupling in lo_buffer and lo_reg is PMOS capacitors, which leak about 2 µA.
