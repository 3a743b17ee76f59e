# Tall NMOS fingers far from a substrate tie

With a ptap1 strip only below each NMOS row, the upper parts of the taller fingers lay up to 60.70 µm from a p tie: `scripts/tie_distance.py` found 20 parts of N+ active beyond the 20 µm of the kit's rule LU.b, in the reference, bias sink and base fingers of the centre band (39 to 116 µm tall) and in the switch, cascode and discharge rows (20 to 60 µm tall). signoff's drc passed, since the kit's deck flags a diffusion under LU.b only when all of it lies beyond 20 µm.

Cause: a strip below a row reaches 20 µm up, less the 0.8 µm gap to the diffusion, and a strip above as well would still leave the middle of a 40 µm finger 20.8 µm away.

Fix: a 1 µm ptap1 runs up each end of those rows and up each side of every centre device, 0.8 µm from the diffusion, and rises on Metal2 to the row's vss track. The largest distance is now 18.14 µm, across the 34.68 µm of a centre finger; one tie in the middle of the 8 µm gap between the centre devices, instead of one beside each, left 19.49 µm. `make test` runs the script on the built layout and stops on any part beyond 20 µm.
