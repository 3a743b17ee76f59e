# Larger comparators load the ramp

After the comparators were enlarged for offset, the frequency at code 512 fell. Push at fast read 9.57 MHz at 1.08 V against 10.21 MHz with the earlier comparators, and the duty bench at tt (sample 1, schematic) gave about 9.07 MHz over its periods, against 9.67 MHz from osc at tt before. lo_typical allows 9.0 to 10.16 MHz at tt, and trim_high at slow loses most of its margin.

Cause: the input pairs sit on the ramp (a 12 µm by 0.8 µm NMOS pair in lo_comp_high and a 20 µm by 0.5 µm PMOS pair in lo_comp_low), the discharge cascode on the ramp is twice as wide as before, and the loop delays are longer, together about 6 % of the period.

Fix: the three base devices are 84 µm wide instead of 77 µm, which raises the ramp current at code 512 by about 6 % and moves the whole trim range with it. osc at tt gave 9.69 MHz on the schematic and 9.69 MHz with the extracted core, whose own ramp wiring (88 fF) replaced most of the 100 fF that lo_top had estimated for it; trim at tt gave 7.29 and 11.95 MHz at codes 0 and 1023 (extracted core). The README's results table has every corner.
