# Ramp current settles slowly after a code change

core_step switched bit 9 with the ramp held at 0.55 V. Right after the bit turned on, the ramp current overshot by 160 to 190 %, and 1.6 µs later it was still 9 to 13 % off. After a 1 µs supply ramp it was 3 to 5 % off at 9 µs. A whole-LO run at tt that switched 511 to 512 while running was 0.26 % off 4 µs after the step.

Cause: an off bit's switch left its unit drains at 0 V, so its units sat in the linear region. When the bit turned on, its units moved into saturation and their channel charge, together with the overlap charge of the drains, came out of vbn. vbn carries several hundred pF of unit gates and recovers only through the 10 µA reference diode, with a time constant near 5 µs.

Fix: every bit has a small PMOS that dumps its current to vdd while the bit is off, so the units stay saturated and only their drains move (from near vdd to the array node, about 0.3 V). The overlap charge that the drains still take from vbn is returned by a cap_cmim from each coarse code line to vbn, sized in proportion to the bit, since the code line rises when the drains fall. With the kick gone, the settling after a code change no longer depends on the reference diode.

## Results

Ramp current error at 4 µs from core_step (lo_core with lo_sum_amp on the schematic, ramp held at 0.55 V), in percent of the settled current, and the time after the 1 µs supply ramp begins at which the current stays within 0.02 %:

| Corner | 511 to 512 | 512 to 511 | 0 to 512 | 512 to 0 | power-up to 0.02 % |
|---|---|---|---|---|---|
| tt | −0.0013 | −0.0056 | −0.0129 | +0.0121 | 45.8 µs |
| slow | −0.0001 | −0.0059 | +0.0069 | −0.0066 | 36.4 µs |
| fast | −0.0024 | −0.0048 | +0.0186 | −0.0189 | 61.7 µs |

The steps 0 to 512 and back are the search's first trial, the largest step without a balancing bit. Their residue comes from the spread between the overlap capacitance of the units and the cap_cmim over the corners.

LO frequency error 4 µs after each step and the time after the step from which it stays within 0.02 %, from code_settle (whole LO on the schematic, code 511 to 512 at 1 µs and back at 6.5 µs, frequency over four periods, final value over the last 1 µs before the next step):

| Corner | 511 to 512, at 4 µs | settled | 512 to 511, at 4 µs | settled |
|---|---|---|---|---|
| tt | −0.0002 % | within 0.55 µs | −0.0005 % | within 0.52 µs |
| slow | −0.00001 % | within 0.56 µs | −0.0005 % | within 0.54 µs |
| fast | −0.0003 % | within 0.53 µs | −0.0003 % | within 0.47 µs |

The settled frequencies are 9.6923 and 9.6961 MHz at tt, 8.9409 and 8.9455 MHz at slow, and 10.482 and 10.487 MHz at fast (codes 511 and 512). Each settling time is the end of the first four-period window, so the frequency was already within 0.02 % there.

## Waits for the calibration logic

| Event | Wait before the next window |
|---|---|
| code change | 16 reference cycles (4 µs) |
| power-up | 400 reference cycles (100 µs) after the first LO edges |

The power-up wait is taken from the ramp current in core_step, whose slowest corner (fast) settles 61.7 µs after the supply ramp begins, because a whole-LO power-up run to 0.02 % takes about 70 CPU-minutes a corner and was not run. The LO period is the ramp time plus the comparator delays, so the frequency error is no larger than the ramp current's error as long as the comparator delays, whose tails also hang on vbn, settle with it.

These runs were made before lo_comp_high grew to eight tail units on vbn and before the core was drawn, whose extraction adds about 7 pF on vbn. A larger vbn capacitance makes a residual kick smaller and its recovery slower; code_settle and core_step have not been run on the present circuit, so the waits above stand until they are.
