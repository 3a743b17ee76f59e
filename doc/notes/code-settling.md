# Ramp current settles slowly after a code change

core_step (make review) switches bit 9 with the ramp held at 0.55 V. Right after the bit turns on, the ramp current overshoots by 160 to 190 %, and 1.6 µs later it is still 9 to 13 % off. After a 1 µs supply ramp it is 3 to 5 % off at 9 µs.

Cause: when a bit turns on, its unit drains rise from 0 V and couple into vbn through the gate-drain capacitance of the 10 µm by 84 µm units, and vbn recovers only through the 10 µA reference diode. With the earlier 5 µm by 34 µm units the error at 1.6 µs was 6.5 %.

Fix: open. The calibration logic waits 16 reference cycles (4 µs) after each code change, so this settling must be inside that wait before lo_cal is built. A follower on the reference gate, or holding the drains of an off bit near their on level, comes next.
