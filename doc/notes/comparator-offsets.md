# Comparator offsets under mismatch

Two mismatch samples at tt gave trip-point offsets of 10 to 18 mV in both comparators, and over six samples comp_delay gave a σ of 4.6 mV for lo_comp_high and 12.1 mV for lo_comp_low, against a swing of 0.5 V.

Cause: the load and mirror devices were small so that the first stage stayed fast (0.5 µm by 0.2 µm NMOS loads in lo_comp_low, σ(Vt) of about 12 mV each, and 0.5 µm by 0.5 µm NMOS turn-around devices in lo_comp_high, about 8 mV each). A gate-offset sweep of every device at the trip point (1 mV on one gate at a time, trip point from a DC sweep) put the estimate at 7.5 mV for lo_comp_high, with its NMOS pair (3 µm by 0.3 µm) alone at 5.8 mV, and at 9.9 mV for lo_comp_low, mostly from its loads.

| Attempt | Offset σ estimate | Delay tt and slow | Result |
|---|---|---|---|
| lo_comp_high with a 12 µm by 1 µm pair and loads and mirrors of L = 0.5 to 1.5 µm at the old 20 µA tail | 2.2 mV | 2.9 and 3.0 ns | too slow |
| the same at a 40 µA tail | 2.2 mV | 1.9 ns at tt | the pair's drains sat 0.09 V above its tail at 1.08 V, so the trip point moved 3.8 mV over supply |
| a sink narrower than the turn-around device in both comparators, to trip early | 3.0 mV high | 1.9 and 2.2 ns | the trip point of lo_comp_high moved 1.9 mV and its delay 140 ps over supply at fast, and push read 1.27 %/V at tt and 125 °C |
| lo_comp_high at an 80 µA tail with 4 µm by 1 µm turn-around devices | 2.6 to 2.8 mV | 1.9 and 2.1 ns | the delay moved 63 to 80 ps over supply |

Fix: lo_comp_high keeps the first cut's current densities at four times the current (eight tail units, 80 µA), with a 12 µm by 0.8 µm pair and 3 µm by 0.75 µm turn-around devices. lo_comp_low has a 60 µA tail, a 20 µm by 0.5 µm pair, loads and output mirrors of L = 1 µm, a cross-coupled ratio of 0.5 and a larger second inverter. Both comparators now draw about 265 µA together at tt, against 83 µA before, and their input pairs add to the ramp's capacitance.

| Figure (comp_delay, six seeds, schematic) | tt | slow |
|---|---|---|
| lo_comp_high trip point, σ | 2.61 mV | 2.81 mV |
| lo_comp_low trip point, σ | 2.03 mV | 2.03 mV |
| lo_comp_high delay, range | 0.95 to 1.55 ns | 1.15 to 1.80 ns |
| lo_comp_low delay, range | 1.28 to 1.80 ns | 1.48 to 2.00 ns |
| lo_comp_high delay change over 1.08 to 1.32 V | 10 to 50 ps | 27 to 59 ps |
| lo_comp_low delay change over 1.08 to 1.32 V | 23 to 26 ps | 29 to 33 ps |

The delay change over supply exceeds the budget of 25 ps a threshold in some samples and at slow, and comp_push puts the path from lo_comp_low to chg at 2.19 ns at tt and 2.54 ns at slow (open).
