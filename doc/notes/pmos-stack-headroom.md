# PMOS stacks short of their saturation margins

The plan asks for each device of the PMOS sum and mirror stacks to keep 0.1 V beyond its saturation voltage, and each device of the charge stack 25 mV beyond it at the ramp peak (0.835 V at slow and code 1023, which leaves 0.245 V for the two). The sg13_lv_pmos model's saturation voltage (vdss) does not fall below about 0.09 V at −40 °C however wide the device: at 32 µA, 20 µm by 0.5 µm gives 0.143 V, 40 µm by 1 µm 0.138 V, 80 µm by 0.3 µm 0.099 V and 160 µm by 0.3 µm 0.092 V at slow, and 0.15 to 0.2 V at fast. The charge stack would need 0.25 to 0.3 V at slow with fingers of at most 20 µm, and at fast with 1.08 V it needs about 0.37 V. The margins are therefore out of reach together.

The charge and mirror sources cannot simply sit at different drain voltages either. Near their knee a 20 µm by 1 µm source's current moves by 2 to 7 % for 0.05 V of drain (+1.6 to −4.4 % at slow, −2.6 to −9.6 % at tt, −6.9 to −20 % at fast, between 0.15 and 0.25 V), so the mirror and charge sources, whose ratio sets the duty cycle and the discharge superposition, must share one drain voltage. That voltage is set for all three sources by one cascode gate.

The test of the margins is the ramp current over supply, so the bias was chosen for it. Three attempts, schematic core, core_dc at codes 0 and 1023, charge current over 1.08 to 1.32 V:

| Attempt | Source drain voltage, slow / fast | slow | tt | fast |
|---|---|---|---|---|
| bias diode 1 µm by 0.3 µm alone, sources in triode | 0.09 / 0.14 V | 0.05 / 0.17 % | 0.04 / 0.15 % | 0.05 / 0.16 % |
| bias diode 0.5 µm by 0.6 µm, sources saturated with 0.1 V to spare | 0.25 / 0.35 V | 0.050 / 0.065 % | 0.108 / 0.107 % | 0.192 / 0.179 % |
| bias diode 1 µm by 0.3 µm with rppd under it carrying its 10 µA, 10 to 55 µm long | 0.12 to 0.22 / 0.16 to 0.24 V | best at 30 µm: 0.017 / 0.047 % | 0.020 / 0.046 % | 0.046 / 0.077 % |

The first leaves the sources in triode, where the cascodes' finite gain moves them with the ramp and the supply. The second puts the charge cascode in triode over the top of the ramp at 1.08 V, most at fast. The third sets the sources' drain voltage by the resistor's drop, which does not grow with temperature as a strong-inversion diode's does, and keeps it just above the knee; the circuit uses it with 30 µm (about 8 kΩ).

On the extracted core this gives the figures of the design note on the array's superposition: within 0.05 % at tt and slow for both directions and every code, and at fast 0.045 % and −0.051 % at code 512 and 0.070 % and −0.059 % at code 1023, missed. What remains at fast is the charge cascode entering triode over the top 0.1 V of the ramp at 1.08 V, where its gate sits a fixed voltage below vdd.

Margins at code 1023 and the ramp peak of 0.835 V, at the corner's own supply (schematic, vds − vdss):

| Device | slow | fast |
|---|---|---|
| sum and mirror sources | +0.024 V | 0.000 V |
| sum and mirror cascodes | +0.24 V | +0.38 V |
| charge source | +0.011 V | −0.004 V |
| charge cascode | −0.037 V | +0.109 V |
| bit 9 cascode, NMOS array | +0.058 V | +0.063 V |
| bit 9 unit | +0.21 V | +0.067 V |

Only the cascodes keep the 0.1 V asked of them. A ground-referred cascode gate would make the squeeze at the ramp top the same at both supply ends and so remove it from the supply figure, but it must sit near 0.3 V at slow and 0.5 V at fast, and no node of lo_core gives that without two more devices than the MOS limit of 230 leaves.
