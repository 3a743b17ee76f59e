# Pushing at fast

The push row reads 0.55 %/V at tt and 0.19 %/V at slow but 1.84 %/V at fast (limit 1 %/V). At fast the frequency rises 0.22 % from 1.08 to 1.2 V and only 0.07 % from 1.2 to 1.32 V.

Cause: in a run of the whole LO at fast, the ramp's rise from 0.4 to 0.7 V takes 27.79 ns at 1.08 V and 27.72 ns at 1.2 V, while its fall does not change, so the charge current droops at 1.08 V. core_dc at fast keeps 99.3 % of the charge current at a ramp of 0.84 V with a 1.2 V supply but only 96.7 % with 1.08 V. At 125 °C the charge source, its cascode and the PMOS steering switch each sit in weak or moderate inversion and need about 4kT/q (0.14 V) or more, which 1.08 V less the ramp's top does not leave. The core's own supply figure (0.04 % between 1.08 and 1.32 V at a ramp of 0.55 V) does not show it, since it is taken at mid-ramp.

Tried: steering switches of 10 µm instead of 4 µm, for a lower Vsg (headroom at fast and 1.08 V from 96.7 to 97.0 %; not kept).

Fix: open. The charge side needs more headroom at the top of the ramp, for example a lower current density in the charge source at the cost of fingers (the LO has 199 of its 200 MOS), or a lower high threshold.
