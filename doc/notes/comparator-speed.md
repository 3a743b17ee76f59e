# Comparator first stage too slow

The first comparator cut took 4.2 ns from the threshold crossing to its output.

Cause: loads of L = 0.5 µm with a cross-coupled ratio of 0.75 put about 80 fF on the first-stage nodes, a time constant near 3 ns. The first vloop inverter (NMOS 0.5/0.13) then crossed 0.45 V only when its input reached about 0.6 V.

Fix: loads at L = 0.2 µm, small widths and a cross ratio of 0.24 to 0.5, and a first inverter skewed to a threshold near 0.37 V (NMOS 2/0.2 against PMOS 0.3/0.13). PMOS of L = 0.15 µm in lo_comp_high had moved the delay 90 to 150 ps over supply; L = 0.2 µm brought it to 11 to 14 ps.
