# The model was judged at one code where two errors cancelled

model_agreement compared the model with a transistor transient at code 768 only, where bits 0 to 7 are off, so an error in any of them could not show. In the CI run of commit 7ad4764 it read 0.92, 0.88 and 0.82 % at tt, slow and fast, close to the 1 % limit, with a loop delay fitted at code 256.

Cause: the comparators' delays fall as the ramp steepens (design note on the model's loop delay), and the model added the delay fitted at one slope to every code. Its summed bits (design note on the model summing bits measured alone) made the currents at code 768 too high in the discharge direction and too low in the charge direction, and that error happened to pull the frequency back towards the transistors. With the runs below, a single delay fitted at code 128 and the DC currents of each code put the model −0.88 to −0.95 % off at code 512 and −1.41 to −1.59 % off at code 768; with the summed bits in place of the DC currents, code 768 read −1.19 to −1.29 %.

Fix: each half period is now C·(ΔV + V_overshoot)/I + t_delay, in which the part of the delay that goes as 1/slope appears as a fixed overshoot of the ramp past its trip point. A second transient gives it: the periods at codes 128 and 960, with the DC currents of those codes, give the swing plus overshoot and the fixed delay, and C still comes from the code-128 ramp window. The model bench now judges transistor transients at codes 0, 512, 768 and 1023, none of them a transient fit code, and prints each code's signed error beside error_pct, the largest magnitude.

`signoff sim signoff/lo.toml model` on the extracted core, one run a corner:

| Corner | Overshoot, mV | Delay, ns | Code 0, % | Code 512, % | Code 768, % | Code 1023, % | error_pct | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 19.8 | 4.06 | −0.020 | −0.016 | −0.001 | −0.017 | 0.020 | 450 s |
| slow | 23.2 | 3.99 | −0.038 | +0.021 | +0.006 | +0.015 | 0.038 | 628 s |
| fast | 17.9 | 4.27 | −0.057 | +0.003 | +0.003 | −0.017 | 0.057 | 458 s |

The bench's six transients (two fit, four judged) take 48 to 61 s each and most of its time; the DC deck took 134 s at slow.
