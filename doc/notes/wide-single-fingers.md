# Wide single fingers lose drive

A 100 µm single-finger PMOS pass device in lo_reg gave 10 µA where ten 10 µm fingers give 720 µA, so the error amplifier railed and vloop sat 30 to 145 mV low. PMOS single fingers wider than about 20 µm also showed about 0.1 V more threshold in lo_core.

Cause: the SG13G2 lv models lose drive on single fingers wider than about 16 µm.

Fix: every PMOS finger is at most 10 to 20 µm wide, and wide devices are split into fingers (the pass device is six 10 µm fingers).
