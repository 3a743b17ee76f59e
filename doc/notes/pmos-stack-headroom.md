# PMOS stacks short of their saturation margins

The plan asks for each device of the PMOS sum and mirror stacks to keep 0.1 V beyond its saturation voltage, and each device of the charge stack 25 mV beyond it at the ramp peak (0.835 V at slow and code 1023, which leaves 0.245 V for the two). The sg13_lv_pmos model's saturation voltage (vdss) does not fall below about 0.09 V at −40 °C however wide the device: at 32 µA, 20 µm by 0.5 µm gives 0.143 V, 40 µm by 1 µm 0.138 V, 80 µm by 0.3 µm 0.099 V and 160 µm by 0.3 µm 0.092 V at slow, and 0.15 to 0.2 V at fast. The charge stack would need 0.25 to 0.3 V at slow with fingers of at most 20 µm, and at fast with 1.08 V it needs about 0.37 V. The margins are therefore out of reach together.

The charge and mirror sources cannot simply sit at different drain voltages either. Near their knee a 20 µm by 1 µm source's current moves by 2 to 7 % for 0.05 V of drain (+1.6 to −4.4 % at slow, −2.6 to −9.6 % at tt, −6.9 to −20 % at fast, between 0.15 and 0.25 V), so the mirror and charge sources, whose ratio sets the duty cycle and the discharge superposition, must share one drain voltage. That voltage is set for all three sources by one cascode gate.

The test of the margins is the ramp current over supply, so the bias was chosen for it. Three attempts, schematic core, core_dc at codes 0 and 1023, charge current over 1.08 to 1.32 V:

| Attempt | Source drain voltage, slow / fast | slow | tt | fast |
|---|---|---|---|---|
| bias diode 1 µm by 0.3 µm alone, sources in triode | 0.09 / 0.14 V | 0.05 / 0.17 % | 0.04 / 0.15 % | 0.05 / 0.16 % |
| bias diode 0.5 µm by 0.6 µm, sources saturated with 0.1 V to spare | 0.25 / 0.35 V | 0.050 / 0.065 % | 0.108 / 0.107 % | 0.192 / 0.179 % |
| bias diode 1 µm by 0.3 µm with rppd under it carrying its 10 µA, 10 to 55 µm long | 0.12 to 0.22 / 0.16 to 0.24 V | best at 30 µm: 0.017 / 0.047 % | 0.020 / 0.046 % | 0.046 / 0.077 % |

The first leaves the sources in triode, where the cascodes' finite gain moves them with the ramp and the supply. The second puts the charge cascode in triode over the top of the ramp at 1.08 V, most at fast. The third sets the sources' drain voltage by the resistor's drop, which does not grow with temperature as a strong-inversion diode's does, and keeps it just above the knee; its length is set below.

The figures of the design note on the array's superposition came from this bias with 30 µm: within 0.05 % at tt and slow for both directions and every code, and at fast 0.045 % and −0.051 % at code 512 and 0.070 % and −0.059 % at code 1023. The LO's pushing then failed its row: 1.09, 0.69 and 1.14 %/V at tt, slow and fast (push, whole LO, extracted core), against 0.80, 0.50 and 0.82 %/V before the mirror drain was held. core_dc averages the current between the trip points only, while the LO's ramp overshoots them by the comparators' delay, and over that top the charge cascode of the 30 µm bias is in triode at 1.08 V; the frequency at 1.08 V falls, and the pushing between 1.08 and 1.2 V grows, while that between 1.2 and 1.32 V stays near 0.5 %/V.

A fourth attempt set the resistor by the pushing itself (push on the schematic core, the other blocks as schematics; %/V between 1.08 and 1.2 V, then between 1.2 and 1.32 V):

| Resistor | tt | fast |
|---|---|---|
| none, diode on the cascode gates | 0.673 / 0.450 | 0.444 / 0.433 |
| 10 µm | 0.798 / 0.490 | 0.602 / 0.467 |
| 20 µm | 0.918 / 0.529 | 0.796 / 0.500 |
| 30 µm | 1.075 / 0.546 | 1.049 / 0.534 |

The ramp-averaged current over 1.08 to 1.32 V on the schematic core (core_dc, charge / discharge, %):

| Resistor | Code | tt | slow | fast |
|---|---|---|---|---|
| none | 0 | +0.026 / −0.029 | +0.031 / −0.039 | +0.034 / −0.031 |
| none | 512 | +0.057 / −0.047 | +0.069 / −0.061 | +0.059 / −0.052 |
| none | 1023 | +0.100 / −0.060 | +0.120 / −0.075 | +0.101 / −0.065 |
| 10 µm | 0 | +0.020 / −0.024 | +0.020 / −0.031 | +0.031 / −0.031 |
| 10 µm | 512 | +0.039 / −0.035 | +0.041 / −0.042 | +0.050 / −0.049 |
| 10 µm | 1023 | +0.074 / −0.047 | +0.079 / −0.054 | +0.087 / −0.063 |

The circuit uses 10 µm (about 2.7 kΩ). The two directions move in opposite senses, so their effects on the period largely cancel; the pushing, which is the specification's row, is the figure that the bias is chosen by. On the extracted core (core_dc, every corner) the current stays within 0.05 % at codes 0 and 512 (at most +0.049 % and −0.049 %, fast), and at code 1023 it moves +0.074 / −0.047 % at tt, +0.079 / −0.054 % at slow and +0.087 / −0.063 % at fast, which misses the plan's 0.05 % and is listed in signoff/pending. The pushing on the extracted core is 0.783, 0.514 and 0.623 %/V at tt, slow and fast (push, whole LO, extracted core).

Margins at code 1023 and the ramp peak of 0.835 V, at the corner's own supply, with the 30 µm bias (schematic, vds − vdss); the 10 µm bias raises the cascode gates by about 55 mV, which moves that much margin from the sources to the cascodes:

| Device | slow | fast |
|---|---|---|
| sum and mirror sources | +0.024 V | 0.000 V |
| sum and mirror cascodes | +0.24 V | +0.38 V |
| charge source | +0.011 V | −0.004 V |
| charge cascode | −0.037 V | +0.109 V |
| bit 9 cascode, NMOS array | +0.058 V | +0.063 V |
| bit 9 unit | +0.21 V | +0.067 V |

Only the cascodes keep the 0.1 V asked of them. A ground-referred cascode gate would make the squeeze at the ramp top the same at both supply ends and so remove it from the supply figure, but it must sit near 0.3 V at slow and 0.5 V at fast, and no node of lo_core gives that without two more devices than the MOS limit of 230 leaves.
