# Carry steps of 3 to 5 LSB

core_dc gave the 15 to 16 step as 2.98 LSB, 255 to 256 as 3.91 LSB and 511 to 512 as 5.03 LSB at tt (4.6 LSB for 15 to 16 at slow), against 1 ± 1.5 LSB.

Cause: two errors added up. The fine diode and bits were narrower than the 10 µm coarse unit, so the narrow-width loss of the lv model cut the fine full scale by 13 to 23 % depending on the corner. The coarse bits each had their own cascode, sized in proportion to the bit, and the narrow cascodes of the small bits have a higher threshold, so their unit drains sat up to 60 mV lower than those of bit 9. A 10 µm by 84 µm unit's current rises about 1 % for 0.1 V of drain, which put bit 9 0.3 % above bits 4 to 8 together.

A first fix that kept single 10 µm devices and set the fine weights by length (diode L, bits 2L to 16L) failed: the long bits carried 1.19 to 1.54 times their share at L = 21 µm, and 1.5 to 2.2 times at 5 µm, moving with the corner.

Fix: the fine diode and bits are coarse units, the diode four in parallel and the small bits in series (two for bit 1, four for bit 0), and all bits join through their switches at one array cascode, so every on unit sees the same drain voltage. The feed unit of the fine diode has its own cascode so that its drain sits near the array node. core_dc now gives 0.60 to 0.92 LSB for the three steps at tt, slow and fast.

Bits 5 to 9 have since gone back to cascodes of their own, for the superposition and the kick on vbn, with widths chosen for the narrow-width shift rather than in proportion to the bit; bit 4 and the fine bits keep the shared cascode (design note on the unit drains moving with the code). core_dc on the extracted core gives the three steps as 0.69, 0.85 and 0.87 LSB at tt, 0.77, 1.10 and 1.26 LSB at slow and 0.41, 0.67 and 0.59 LSB at fast.
