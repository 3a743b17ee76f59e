# Benches too short for the slowest LO

At slow the LO runs near 8 MHz, so 20 periods after two start-up periods did not fit in 2.8 µs and the osc measure found nothing; at code 0 the trim bench's 1.4 µs held fewer than 11 rising edges.

Cause: the run lengths were sized for the band centre.

Fix: osc runs 3.3 µs and counts from the second rising edge; trim runs 2.0 µs at code 0 and 1.2 µs at code 1023.

## Shorter decks for CI's time

CI's rows took 2315 s of wall time on 8 cores, most of it in push (three supplies of 3 µs at a 50 ps step, about 13 minutes a corner on the extracted core) and in duty's 18 samples. A deck was shortened only where its figure moves by less than a tenth of the row's margin.

| Bench | Before | After | Check | Figure before / after | Margin |
|---|---|---|---|---|---|
| push | 3.0 µs a supply, 12 periods from the 10th rising edge | 2.0 µs, 12 periods from the 4th | both windows measured in one run at tt, slow and fast (whole LO, extracted core) | 0.783 / 0.787, 0.514 / 0.523, 0.623 / 0.622 %/V | 0.217 %/V |
| duty | 1.5 µs | 1.1 µs | the measure takes 5 periods from the first rising edge after 0.3 µs, which end by 1.0 µs down to 7.5 MHz; ngspice's largest step is the 50 ps given in either case, so the waveform up to 1.1 µs is the same | unchanged | — |
| model ramp, codes below 256 | 1.6 µs | 2.0 µs | code 0 at slow runs near 6.5 MHz, and eleven rises took longer than 1.6 µs there, so the model bench gave no figure | — | — |

The periods of push settle within the second period after the start at every corner: the frequency over rises 4 to 16 and over rises 6 to 18 agree within 0.0006 % at each supply.
