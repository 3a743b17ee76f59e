# Mirror ratio depends on finger width

Mirrored from vbn at L = 34 µm, an sg13_lv_nmos finger carries a current per µm of width that grows with the finger's width: relative to the 40 µm reference, a 5 µm finger gives 0.60 at tt (0.51 at slow, 0.69 at fast), a 20 µm finger 0.85 and an 80 µm finger 1.13. A 3 µm unit therefore carried 0.41 µA where the width ratio promised 0.75 µA, and 5 µm units against the 72 µm base fingers moved the array's full scale from 0.66 of the base at slow to 0.95 at fast.

Cause: the narrow-width and length dependence of the SG13G2 lv model's threshold.

Fix: the comparator tails and lo_bias use whole 40 µm by 34 µm copies of the reference, and the coarse units are 10 µm by 84 µm, whose current per µm stays within −1.6 and +3.4 % of tt, so the full scale is 0.77 to 0.89 of the base over the corners. The fine bits are now coarse units as well (see the note on carry steps).
