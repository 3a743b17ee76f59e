# The model summed bits measured alone

The model took each bit's current as the DC current of that bit alone less code 0, and added them. With the parameters of the extracted core at tt, its step from code 511 to 512 was −10.0 kHz, while the transistors' DC currents of the same run, put through the same period equation, step +3.2 kHz there. Its worst step was −2.17 LSB of its mean step at 511 to 512, outside the 1 ± 1.5 LSB of model_dnl. A gap of the circuit at a carry could therefore read as an overlap in the model, and the residual after calibration, which searches the model's own table, could not see it.

Cause: the array's total does not pass through the sum mirror and the discharge side in proportion. A DC run at 34 codes in both directions (`signoff sim` of the characterisation's DC deck with a longer code list, extracted core) put the currents at code 1023 at −89 LSB of current in the discharge direction and +35 LSB in the charge direction at slow, against the sum of the bits alone (−29 and +6 LSB at tt). Carries stepped 0.57 to 1.28 LSB of current in both directions at every corner, so the array itself was sound, and one polynomial of the array total up to its fourth power fitted each direction within 0.44 LSB of current at all 34 codes (0.19 LSB at slow).

Fix: each direction's current is I_0·(1 + u + p_2·u² + p_3·u³ + p_4·u⁴), with u the sum of the set bits' weights (lo_cal: calibration logic, section Real-number model). The characterisation measures each bit alone and its carry pair (2^N − 1 and 2^N) in both directions, and 704, 832 and 960 above bit 9. Each bit's weight is set so that the model's step at its carry equals the DC step exactly; the powers are fitted to the currents, chiefly to the three codes above bit 9. Without those three, a curve fitted up to code 512 missed code 1023 at slow by 14 and 31 LSB of current (charge, discharge) with powers up to the third, and by 96 and 92 LSB with powers up to the fourth. The same form serves a repaired array whose bits superpose, since its powers then fit to about zero.

The carry bench checks the result on DC runs of the transistors at carries the model was not fitted at, and model_dnl holds the model's worst step. On the extracted core:

| Figure | tt | slow | fast |
|---|---|---|---|
| step 511 to 512, summed bits, kHz | −10.0 | −18.0 | −25.1 |
| step 511 to 512, DC currents, kHz | +3.2 | +3.8 | +4.5 |
| step 511 to 512, new model, kHz | +3.2 | +3.8 | +4.5 |
| model_dnl, summed bits, LSB | −2.17 | −4.29 | −4.85 |
| model_dnl, new model, LSB | 0.572 | 0.599 | 0.518 |
| model_carries, new model, LSB | 0.045 | 0.024 | 0.033 |

The steps at 511 to 512 and the summed-bit model_dnl use the currents and trip points of the carry bench's DC run at each corner, with C, overshoot and delay of the model bench at the same corner; the new model's model_dnl and model_carries are the carry bench's own figures. The DC deck now runs 23 sweeps in each direction instead of 12, and took 134 s at slow.

The planted fault that leaves one of bit 8's sixteen units out of the schematic and the layout was caught by residual in only some samples, since the gap it opens can fall outside the band. On a copy with the fault applied (`make layout`, then `signoff sim signoff/lo.toml carry --corner tt`), the carry bench gave model_dnl = −16.0 LSB at 255 to 256, against 0.572 on the clean tree, and model_carries stayed at 0.095 LSB, because the model follows the faulty array. The fault is now aimed at model_dnl, whose bench runs three DC decks in place of eighteen cal runs.
