# Drain wiring of the drawn array kicks vbn

On the extracted core, a code step that turns bit 9 on alone (0 to 512) left the ramp current 0.38 to 0.49 % low after the switching, and the error decayed with a time constant of 5.6 to 8.4 µs, so it was still 0.23 to 0.28 % off 4 µs after the step (core_step, tt, slow and fast). The LO frequency followed it (code_jump, tt and fast). On the schematic core the same step left 0.03 %. The lo_cal wait of 4 µs after a code change no longer holds at 0.02 % for such a step.

Cause: Magic's extraction puts coupling capacitance between each coarse bit's drain net and vbn, roughly in proportion to the bit from bit 6 up, which the schematic does not have:

| Net | Coupling to vbn | cap_cmim from the code line to vbn |
|---|---|---|
| unit9 | 452 fF | 131 fF (9.3 × 9.3 µm) |
| unit8 | 227 fF | 65 fF (6.58 × 6.58 µm) |
| unit7 | 111 fF | 33 fF (4.65 × 4.65 µm) |
| unit6 | 59 fF | 16 fF (3.28 × 3.28 µm) |
| unit5 | 7 fF | 8 fF (2.32 × 2.32 µm) |
| unit4 | 17 fF | 4 fF (1.64 × 1.64 µm) |

The coupling is taken from the netlist that signoff extracted for core_step; the cap_cmim values are from the kit's area and perimeter capacitance at tt. When a bit turns on, its drains fall about 0.9 V, from the dump's level near vdd to the array node, and the wiring pulls that charge out of vbn. The cap_cmim on the code line returns only the overlap charge of the unit drains that it was sized for, so the wiring charge is left, and vbn recovers from it only through the 10 µA reference diode, as the power-up does.

Three runs of core_step at tt tell the causes apart (0 to 512, fitted tail A·exp(−t/τ) as in the design note on code settling):

| Core | Loads on vbn | A | τ | at 4 µs |
|---|---|---|---|---|
| extracted | lo_comp_high and lo_bias | −0.493 % | 7.15 µs | −0.282 % |
| extracted | the bench's earlier three stand-in gates | −0.561 % | 6.31 µs | −0.297 % |
| schematic (`--schematic`) | lo_comp_high and lo_bias | −0.033 % | 8.85 µs | −0.021 % |

The larger load on vbn makes the kick a little smaller and its recovery a little slower; the drawn wiring sets its size.

Fix: bits 5 to 9 each have a cascode of their own between their units and their switch (design note on the array's superposition), so the unit drains no longer move when a bit changes and the wiring that moves, between the cascode and the switch, no longer runs beside vbn; the layout script keeps the drain tracks off the gate lines. On the redrawn core the LO comes within 0.02 % of its final frequency 3.6 to 6.4 µs after 0 to 512 at tt, slow and fast, with a tail of 0.035 to 0.041 % (against 0.38 to 0.52 % before) (code_jump, whole LO, extracted core; design note on code settling), and lo_cal's wait after a code change is back to 8 µs.
