# Mirror drain followed the current

The discharge bias put the mirror drain at the mirror current times 12 kΩ of rppd above the discharge diode, and lo_sum_amp made the sum node follow it. At slow the mirror drain moved from 0.61 V at code 0 to 0.81 V at code 1023, so the PMOS sum and mirror cascodes kept only 0.36 to 0.19 V and the amplifier's output device 63 mV. Over 1.08 to 1.32 V at slow the ramp-averaged currents moved −0.28 % (charge) and +0.36 % (discharge) at code 512 and −1.17 % and +1.68 % at code 1023, and a bit's discharge-to-charge ratio fell from 0.959 for the small bits to 0.913 for bit 9. The comments of lo_core gave the mirror drain as near the ramp mean and the bias diode as 30 times the cascodes' density, where the runs showed 0.61 to 0.81 V and 7 to 11 times.

Cause: a diode and a resistor carrying the mirror current give a node whose voltage grows with that current. Every PMOS drain in the mirror followed it, and the squeezed cascodes let the mirror's ratio follow the code.

## Fix

The mirror drain and the sum node are held at a fixed ground-referred level, the new `level` tap of lo_ladder at 0.55 V (the ladder's middle segment is split in halves). The level sits near the ramp mean, so that the charge cascode, whose drain is the ramp, sees on average the drain voltage of the sum and mirror cascodes.

| Part | Change |
|---|---|
| lo_ladder | middle segment split into two 21 µm halves; the tap between them is the port `level`, decoupled by a 1 pF cap_cmim |
| lo_sum_amp, sum amplifier | compares the sum node with `level` instead of the mirror drain; resistor tail |
| lo_sum_amp, hold amplifier | new: a PMOS pair with an NMOS mirror compares the mirror drain with `level` and drives the discharge diode's gate (port `discharge_gate` of lo_core), with a 1.5 pF Miller capacitor from that gate to the mirror drain |
| lo_core, discharge diode | no longer diode-connected; cascoded by a device whose drain is the mirror drain, so the hold amplifier's loop fixes the mirror drain and the diode's gate follows the current |
| lo_core, discharge cascode bias | a 1 µm by 1.2 µm PMOS copy of the bias diode feeds a narrow NMOS diode over 40 µm of rppd; the discharge diode and sources then sit at 0.18 to 0.25 V of drain at slow and 0.24 to 0.3 V at fast |

A PMOS pair is needed for the hold amplifier because the discharge diode's gate sits at 0.15 to 0.2 V at fast, below what an NMOS pair's output can reach with its inputs at 0.55 V. A series NMOS between the mirror drain and a self-biased diode was tried first (schematic): its gate had to swing from 0.38 V at fast to 1.03 V at slow, beyond the amplifier's range at both ends, and the diode and sources ran 3 to 6 % apart because the diode's cascode was in triode at fast.

## Results

Extracted core, core_dc (ramp swept between the ladder's thresholds, each current the harmonic mean over the ramp, lo_sum_amp and lo_ladder as schematics):

| Corner | mirror drain, codes 0 and 1023 | net discharge over charge, code 512 |
|---|---|---|
| tt | 0.548 and 0.550 V | −0.39 % |
| slow | 0.549 and 0.551 V | −0.50 % |
| fast | 0.544 and 0.549 V | −0.41 % |

The mirror drain figures are from the schematic core (op points of core_dc's circuit); the supply sensitivity and superposition that follow from them are in the design note on the array's superposition. sum_amp_start at slow (extracted) has the sum amplifier out of its rails 3.7 µs after the start of the supply ramp and the hold amplifier 4.7 µs after it, ending 2.2 and 1.0 mV from the level. Both loops' phase margins are in the design note on the hold loop's stability.
