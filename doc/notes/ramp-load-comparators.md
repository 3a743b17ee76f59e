# Larger comparators load the ramp

After the comparators were enlarged for offset, the frequency at code 512 fell. Push at fast read 9.57 MHz at 1.08 V against 10.21 MHz with the earlier comparators, and the duty bench at tt (sample 1, schematic) gave about 9.07 MHz over its periods, against 9.67 MHz from osc at tt before. lo_typical allows 9.0 to 10.16 MHz at tt, and trim_high at slow loses most of its margin.

Cause: the input pairs sit on the ramp (a 12 µm by 0.8 µm NMOS pair in lo_comp_high and a 20 µm by 0.5 µm PMOS pair in lo_comp_low), the discharge cascode on the ramp is twice as wide as before, and the loop delays are longer, together about 6 % of the period.

Fix: open. The ramp capacitor or the ramp current must be set again so that code 512 sits in the middle of the band at tt, and osc and trim must be rerun at every corner.
