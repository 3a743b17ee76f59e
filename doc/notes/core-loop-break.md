# Sum-node loop gain read with a rising phase

The first core_stab broke the loop in the pgate line between lo_sum_amp and lo_core. Its loop gain fell from 93 dB while its phase rose from 0 to +270° at the crossing, and the voltage and current injections disagreed (phase +78° and −114° at 100 kHz).

Cause: the Miller capacitor joins the amplifier's output to the sum node, which is also its non-inverting input. With the pgate line cut, the amplifier and the Miller capacitor formed a positive feedback loop of their own that did not cross the break, so the measured gain had a right-half-plane pole.

Fix: lo_sum_amp has its output (drive) and the Miller capacitor's plate (pgate) on separate ports, joined in lo_top. The bench breaks between them, where the main loop, the Miller path and the mirror-drain path all pass, and takes the loop gain from a voltage and a current injection (T = (Tv·Ti − 1)/(Tv + Ti + 2)).
