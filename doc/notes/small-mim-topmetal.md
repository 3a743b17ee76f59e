# Small code line capacitors broke TopMetal1 width

The first layout with the code line capacitors failed DRC with six TM1.a markers (TopMetal1 narrower than 1.64 µm) at the smallest cap_cmim parts.

Cause: the PCell's top plate of a 1.64 to 3.28 µm cap_cmim is narrower than 1.64 µm, and the 2 µm TopMetal1 tab that reaches the plate left narrow steps where the two joined.

Fix: below 6 µm of side, the tab covers the whole top plate, so plate and tab are one TopMetal1 rectangle at least 2 µm wide.
