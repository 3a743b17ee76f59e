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
| model ramp (characterisation and model bench) | 1.6 µs, 4 periods from the 7th rising edge | 1.2 µs (1.4 µs below code 256), 4 periods from the 4th | both windows measured in one run at codes 0, 128, 960 and 1023 at tt, slow and fast (whole LO, extracted core) | period within 2.3e-5 of its value, the ramp's window times within 1.5e-4 | model_agreement 0.96 %, residual 6 kHz |

The periods of push settle within the second period after the start at every corner: the frequency over rises 4 to 16 and over rises 6 to 18 agree within 0.0006 % at each supply. Code 0 at slow runs at 6.75 MHz, where the ramp deck's former 1.6 µs held fewer than eleven rising edges and the model bench gave no figure; the low codes now run longer. A shift of 1.5e-4 in the window times moves the model's frequency by at most about 0.015 %, a sixtieth of model_agreement's margin, and the residual, which lo_cal's search on the model's own table sets, not at all to first order.
