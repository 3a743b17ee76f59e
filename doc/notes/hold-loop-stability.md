# Mirror-drain loop margin of 5.5° at fast

The first hold amplifier had a 52 kΩ rppd tail from vdd and a 0.5 pF Miller capacitor. core_stab (schematic) gave its loop 51 to 57° at slow, 23 to 31° at tt and 5.5 to 11° at fast, with unity gain at 12 to 15 MHz.

Cause: the discharge diode's gate carries the diode and both sources, about 4 pF, so the pole that the Miller capacitor splits off lies near gm/(C_gate + C_drain) of the diode, 10 to 15 MHz. The resistor tail passed 1.3 µA at 1.08 V and up to 9 µA at fast with 1.32 V, so the amplifier's transconductance, and with it the unity-gain frequency, grew past that pole at fast.

Fix: the tail is a 1 µm by 1 µm PMOS on the sum mirror's gate line, which carries 0.7 to 1.1 µA at every corner and supply, and the Miller capacitor is 1.5 pF (35 µm square). The loop now crosses at 0.7 to 1.5 MHz, well below that pole. The sum amplifier's tail became a 230 µm rppd to vss at the same time, to free a device for the hold amplifier; its loop keeps its margin.

core_stab breaks each loop between its amplifier's output and the gate line it drives (drive to pgate, hold to discharge_gate) with the other loop closed, and takes the loop gain from a voltage and a current injection. The row is the worst of the two loops and the two codes. Extracted core, lo_sum_amp, lo_ladder, lo_comp_high and lo_bias as schematics:

| Corner | sum loop, code 0 / 1023 | unity gain | hold loop, code 0 / 1023 | unity gain | phase_margin_deg |
|---|---|---|---|---|---|
| tt | 72.9 / 72.8° | 8.4 MHz | 82.4 / 80.7° | 0.90 / 1.46 MHz | 72.8 |
| slow | 76.4 / 77.4° | 7.4 MHz | 82.8 / 81.8° | 1.03 / 1.54 MHz | 76.4 |
| fast | 66.8 / 65.9° | 8.6 / 8.7 MHz | 82.5 / 80.2° | 0.67 / 1.18 MHz | 65.9 |
