# Mirror ratio depends on finger width

Mirrored from vbn at L = 34 µm, an sg13_lv_nmos finger carries a current per µm of width that grows with the finger's width: relative to the 40 µm reference, a 5 µm finger gives 0.60 at tt (0.51 at slow, 0.69 at fast), a 20 µm finger 0.85 and an 80 µm finger 1.13. A 3 µm unit therefore carried 0.41 µA where the width ratio promised 0.75 µA. Scaling by length at a fixed width is no better (1.31 times at tt and 1.60 times at slow for L = 272 µm against 34 µm).

Cause: the narrow-width and length dependence of the SG13G2 lv model's threshold.

Fix: the coarse units are 5 µm wide, and the comparator tails and lo_bias use whole 40 µm by 34 µm copies of the reference. The base source (72 µm fingers) against the 5 µm units still moves the array's full scale from 0.66 of the base at slow to 0.95 at fast, and the fine bits (narrower fingers) give a code 15 to 16 step of 1 to 5 LSB. Both stay open until every ratio in the core is built from identical fingers.
