# Ramp current settles slowly after a code change

core_step switched bit 9 with the ramp held at 0.55 V. Right after the bit turned on, the ramp current overshot by 160 to 190 %, and 1.6 µs later it was still 9 to 13 % off. After a 1 µs supply ramp it was 3 to 5 % off at 9 µs. A whole-LO run at tt that switched 511 to 512 while running was 0.26 % off 4 µs after the step.

Cause: an off bit's switch left its unit drains at 0 V, so its units sat in the linear region. When the bit turned on, its units moved into saturation and their channel charge, together with the overlap charge of the drains, came out of vbn. vbn carries several hundred pF of unit gates and recovers only through the 10 µA reference diode, with a time constant near 5 µs.

Fix: every bit has a small PMOS that dumps its current to vdd while the bit is off, so the units stay saturated and only their drains move (from near vdd to the array node, about 0.3 V). The overlap charge that the drains still take from vbn is returned by a cap_cmim from each coarse code line to vbn, sized in proportion to the bit, since the code line rises when the drains fall. What is left of the kick still recovers only through the reference diode, with a time constant of 5 to 9 µs over the corners, so the settling after a code change is as good as the balance between the drains and the cap_cmim. On the drawn core the drain wiring adds a kick that the cap_cmim do not return (design note Drain wiring of the drawn array kicks vbn).

## Results on the present circuit

The runs below are on lo_core with bits 5 to 9 behind cascodes of their own and the drain tracks kept off the gate lines (design note on the array's superposition), extracted from its drawn layout (capacitance only), with the other blocks as schematics: the whole LO, `signoff sim signoff/lo.toml BENCH --corner C` on commit 69f8af1. Each step comes at 1 µs. The bench's own post takes the final value over the last 2 µs of its 13 µs run; the same decks run to 41 µs give the final value over the last 2 µs of that run and show the slow tail that the shorter run hides. Errors are the frequency over four periods, 8 µs after the step.

| Bench and step | Corner | First period | 13 µs run: at 8 µs, within 0.02 % after | 41 µs run: at 8 µs, within 0.02 % after | Tail fitted on the 41 µs run |
|---|---|---|---|---|---|
| code_settle, 511 to 512 | tt | +0.086 % | +0.0015 %, 0.91 µs | not run | |
| code_settle, 511 to 512 | slow | −0.68 % | +0.0017 %, 1.12 µs | not run | |
| code_settle, 511 to 512 | fast | +0.37 % | +0.0020 %, 0.76 µs | not run | |
| code_jump, 0 to 512 | tt | +1.03 % | −0.0039 %, 2.12 µs | −0.0101 %, 3.93 µs | A −0.035 %, τ 6.7 µs |
| code_jump, 0 to 512 | slow | +1.74 % | −0.0030 %, 2.38 µs | −0.0078 %, 3.61 µs | A −0.037 %, τ 5.3 µs |
| code_jump, 0 to 512 | fast | +1.73 % | −0.0040 %, 2.37 µs | −0.0156 %, 6.41 µs | A −0.041 %, τ 8.9 µs |
| supply_step, 0.24 V in 50 ns | tt | −0.22 % | +0.0058 %, 4.64 µs | +0.0170 %, 7.51 µs | A +0.064 %, τ 6.3 µs |
| supply_step, 0.24 V in 50 ns | slow | −3.28 % | +0.0080 %, 5.37 µs | +0.0162 %, 7.16 µs | A +0.080 %, τ 5.0 µs |
| supply_step, 0.24 V in 50 ns | fast | +4.80 % | −0.0061 %, 4.18 µs | −0.0207 %, 8.74 µs | A −0.056 %, τ 8.5 µs |

The final frequencies of the 41 µs runs are 9.38732, 8.92905 and 9.65233 MHz after 0 to 512 and 9.39272, 8.94000 and 9.63978 MHz after the supply step, at tt, slow and fast. The tails start from the first microsecond (fits from 0.5, 1, 2 and 4 µs after the step agree within 0.6 µs in τ at fast), so the bench's 13 µs run, whose final value still holds a third of the tail, reads the error at 8 µs two to four times too small; its post is kept for its speed, and these runs bound the waits.

A step of the code comes within 0.02 % within 6.4 µs at every corner, so lo_cal waits 32 reference cycles (8 µs) after each code change. The model's code_tau_s is 0.88 µs, so that its whole 0 to 512 step comes within 0.02 % in the same 6.4 µs. The supply step misses 8 µs at fast by 0.7 µs (0.0207 % at 8 µs); it is listed in signoff/pending. The tails are a fifth to a tenth of those before the bit cascodes (A of 0.38 to 0.52 % for 0 to 512, below); what is left of them still settles through the reference diode's 10 µA, since vbn and vcn have no other driver.

## Results before the bit cascodes

The runs below are on the present circuit: lo_core extracted from its drawn layout (capacitance only), the other blocks as schematics, and vbn loaded by lo_comp_high with its eight tail units and by lo_bias. Where a step leaves a tail, the figures come from a least-squares fit of final + A·exp(−t/τ) to the ramp current from 0.1 µs after the step to the next event, or to the per-period LO frequency from the second period after the step; A is the tail's error extrapolated to the step, in percent of the fitted final value. The time to 0.02 % is τ·ln(|A| / 0.02 %).

Ramp current after each step, from core_step (extracted core; lo_sum_amp, lo_comp_high and lo_bias as schematics; ramp held at 0.55 V; 511 to 512 at 120 µs, back at 135 µs, code 0 at 150 µs, 0 to 512 at 165 µs, back at 180 µs):

| Corner | power-up to 0.02 % | 511 to 512 at 4 µs | 0 to 512: A | τ | at 4 µs | to 0.02 % | 512 to 0: A | τ | at 4 µs | to 0.02 % |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 53.9 µs | −0.021 % | −0.493 % | 7.15 µs | −0.282 % | 22.9 µs | +0.468 % | 6.71 µs | +0.258 % | 21.2 µs |
| slow | 43.7 µs | −0.019 % | −0.464 % | 5.56 µs | −0.226 % | 17.5 µs | +0.439 % | 5.22 µs | +0.204 % | 16.1 µs |
| fast | 71.6 µs | −0.020 % | −0.379 % | 8.42 µs | −0.236 % | 24.8 µs | +0.371 % | 8.41 µs | +0.230 % | 24.6 µs |

The power-up time runs from the start of the 1 µs supply ramp. The 511 to 512 error is taken against the mean over the last 0.5 µs before the next step, since its tail is too small for a fit at tt and fast; at slow the fit gives A = −0.044 %, τ = 5.99 µs, −0.023 % at 4 µs and 0.02 % at 4.8 µs. The 512 to 511 step leaves no tail that a fit resolves at any corner (+0.005 to +0.008 % at 4 µs against the same mean).

LO frequency after bit 9 alone, from code_jump (whole LO, extracted core, code 0 to 512 at 1 µs, 30 µs after the step):

| Corner | final frequency | first period | A | τ | at 4 µs, fit | at 4 µs, against the last 1 µs | to 0.02 %, fit |
|---|---|---|---|---|---|---|---|
| tt | 9.6817 MHz | −0.31 % | −0.517 % | 6.54 µs | −0.281 % | −0.265 % | 21.3 µs |
| fast | 10.264 MHz | +5.6 % | −0.430 % | 8.86 µs | −0.274 % | −0.252 % | 27.2 µs |

The LO frequency follows the ramp current: its tail has the current's sign, about its size, and a time constant within 10 % of it. The first period holds the switching and is left out of the fit. code_jump was not run at slow, whose ramp current settles fastest.

LO frequency after the major carry, from code_settle (whole LO, extracted core, code 511 to 512 at 1 µs and back at 6.5 µs, frequency over four periods, final value over the last 1 µs before the next step):

| Corner | 511 to 512, at 4 µs | settled | 512 to 511, at 4 µs | settled |
|---|---|---|---|---|
| tt | −0.0019 % | within 0.75 µs | +0.0003 % | within 0.54 µs |

The settled frequencies at tt are 9.6798 and 9.6791 MHz (codes 512 and 511). The 5.5 µs between the steps is shorter than the tail's time constant, so these figures are taken against a final value that the tail has not reached, and no time constant can be fitted to them; the core_step and code_jump figures above are the ones that bound the waits.

Before the core was drawn, core_step on the schematic core left the 0 to 512 step 0.007 to 0.019 % off at 4 µs. Those figures were taken against the mean over the last 0.5 µs before the next step as well; on the present circuit with the schematic core (core_step, tt, `--schematic`), the fit gives A = −0.033 %, τ = 8.85 µs, −0.021 % at 4 µs and 0.02 % at 4.5 µs.

## Waits for the calibration logic before the bit cascodes

| Event | Wait before the next window | At 0.02 % on the present circuit |
|---|---|---|
| code change | 16 reference cycles (4 µs) | does not hold: 0 to 512 is 0.23 to 0.28 % off at 4 µs, and reaches 0.02 % 27.2 µs after the step at fast (code_jump) |
| power-up | 400 reference cycles (100 µs) after the first LO edges | holds: the ramp current is within 0.02 % 43.7 to 71.6 µs after the supply ramp begins (core_step) |

With the drawn core as it is, the wait after a code change must grow to at least 28 µs (112 reference cycles) for the 0 to 512 step at fast; 128 reference cycles (32 µs) leaves 4.8 µs over the longest fitted time to 0.02 %. The steps 512 to 256 and 512 to 768 were not run; bit 8 carries half of bit 9's drain wiring, so their tails should be smaller. Removing the drain wiring's kick (design note Drain wiring of the drawn array kicks vbn) would bring the 0 to 512 step back near the schematic's 4.5 µs, which is still above 4 µs.

The power-up wait is taken from the ramp current, because a whole-LO power-up run to 0.02 % was not made. The LO period is the ramp time plus the comparator delays, and code_jump shows the LO frequency following the ramp current's tail, so the current's settling bounds the frequency's as long as the comparator delays, whose tails also hang on vbn, settle with it.
