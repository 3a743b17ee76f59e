# lo_reg's stability run measured a shorter loop than the real one

The stab bench forced the amplifier's sense gate through 1 F and fed it back from the divider tap through the 300 kΩ sense resistor. The pole of that resistor with the gate (about 7.5 MHz, near the 2 MHz crossover) was then outside the measured loop, so the margin read 12 to 15° high. A load without a 0 dB crossing printed nothing for that load, and the row was judged on the others.

Cause: the sense resistor existed only to give the bench's 1 F break a DC path.

Fix: the resistor is removed. The divider tap (feedback) and the amplifier gate (sense) are ports of lo_reg that lo_top joins, and the bench breaks the loop between them, with 1 GH closing it at DC and 1 F injecting at the gate, so every pole of the loop is inside the measurement. The bench prints phase_margin_deg, the worst of the three loads, only when all three loads have a crossing. The margin is 81.7, 84.6 and 79.7° at tt, slow and fast (stab on the schematic, `signoff sim signoff/lo.toml stab`).
