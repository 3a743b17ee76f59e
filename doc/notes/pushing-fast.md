# Pushing at 125 °C and 1.08 V

The push row read 0.55 %/V at tt and 0.19 %/V at slow but 1.84 %/V at fast (limit 1 %/V). At fast the frequency rose 0.22 % from 1.08 to 1.2 V and only 0.07 % from 1.2 to 1.32 V.

Cause: at the ramp top with a 1.08 V supply and 125 °C, the PMOS charge stack ran out of headroom. The cascode bias diode (2 µm by 8 µm) put the charge source at 0.24 to 0.28 V of drain at fast, more than it needs, so the cascode was left with 0.04 to 0.05 V at a ramp of 0.79 V, in triode, with the steering switch taking another 10 to 40 mV. The shortfall follows temperature, not process, so tt at 125 °C is as bad as ff. Two effects follow. The static charge current droops near the top (core_dc at fast and 1.08 V keeps 96.7 % of it at a ramp of 0.84 V). The cascode in triode also couples the charge source's drain node into the ramp, so the ramp's capacitance near its top grows as the supply falls. A whole-LO transient at fast with probes in the charge and discharge paths shows the charge current differing between the rising and the falling ramp by 1.28 µA at 0.79 V with 1.08 V (about 60 fF at 10.5 mV/ns) and by 0.54 µA with 1.2 V (about 26 fF), against 0.21 µA at mid-ramp.

| Attempt | Result |
|---|---|
| steering switches of 10 µm instead of 4 µm | charge headroom at fast and 1.08 V from 96.7 to 97.0 %, not kept |
| no charge switch: the charge source feeds the ramp all the time and the discharge side sinks twice its current | static droop cancels in the period to first order, but push at fast read 2.09 %/V, because the added capacitance near the top does not cancel |
| cascode bias diode at the cascodes' length (1 µm by 0.3 µm from a 10 µA sink), so the sources sit at 0.10 to 0.15 V | push at fast 0.52 %/V with the intermediate comparators, 0.79 %/V with the final ones (below) |

Fix: the charge source feeds the ramp without a switch, the discharge side carries two copies of its diode and sinks twice the charge current, and the PMOS cascode bias diode has the cascodes' length at about 30 times their current density. The sources then sit in or near triode at a drain voltage that the sum mirror's input copies exactly, and nearly all of the headroom goes to the cascodes. steer_op prints the charge stack at a ramp of 0.79 V and the discharge stack at 0.21 V at every corner.

| Figure (schematic) | Run | Value |
|---|---|---|
| pushing_pct_per_v | push, fast | 0.79 %/V (9.5655, 9.5746 and 9.5818 MHz at 1.08, 1.2 and 1.32 V) |
| charge stack at a ramp of 0.81 V, source and cascode Vds | steer_op, tt, slow, fast | 0.13 and 0.26 V, 0.10 and 0.17 V, 0.15 and 0.36 V |
| the same at 125 °C and 1.08 V | steer_op, ss, tt and ff each at 125 °C and 1.08 V | 0.14 and 0.13 V at every process, charge current 98.5 to 98.7 % of its value at 0.55 V |
| discharge stack at a ramp of 0.27 V, source, switch and cascode Vds | steer_op, tt, slow, fast | 0.19, 0.012 and 0.069 V; 0.17, 0.017 and 0.078 V; 0.20, 0.010 and 0.058 V |
| net discharge current at 0.27 V against 0.55 V | steer_op, tt, slow, fast | 97.9, 98.2 and 95.2 % (94.1 to 95.1 % at 125 °C and 1.08 V) |

The remaining pushing at fast follows the comparators' delay over supply (comp_delay at fast, 23 ps for lo_comp_high and 24 ps for lo_comp_low over 1.08 to 1.32 V, which counts twice a period), not the charge side. The discharge cascode is in triode at the ramp bottom at 125 °C (Vds near 0.05 V). That part does not follow the supply, but it lowers the frequency, and lowering the discharge source's drain voltage is still open. On the present circuit the push row reads 0.80, 0.50 and 0.82 %/V at tt, slow and fast with the extracted core (the CI run that the README's results name), and push gives 0.71 %/V at ss and 0.46 %/V at tt, each at 125 °C (crossings slow_hot_low and typical_hot_low, schematic). The row is met at every corner and crossing, but not with the 0.5 %/V aimed at; lo_comp_high's delay change over supply (49 ps at tt and 83 ps at ss at 125 °C, comp_push) is the next thing to reduce.
