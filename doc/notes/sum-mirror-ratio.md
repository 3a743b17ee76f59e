# Sum mirror ratio followed the current

With a single short diode, the 4:1 PMOS sum mirror's ratio moved from 3.5 to 4.7 across the codes, and an uncascoded diode at the knee gave 2.5 % of current change over 1.08 to 1.32 V.

Cause: the diode and the outputs differed in finger geometry and in drain voltage.

Fix: the diode is four fingers of exactly the output device, with a wide-swing cascode that copies the output cascodes, and the mains run at L = 0.5 µm. The change over supply fell to 0.28 % at tt.
