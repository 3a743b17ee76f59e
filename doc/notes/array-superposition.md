# Unit drains moved with the code

With every bit behind one shared array cascode, the array node sat at the cascode's gate voltage less a gate-source voltage that grew with the array current. A unit's current rises about 1 % for 0.1 V of drain (gds/I of 0.1 to 0.14 /V for a 10 µm by 84 µm unit at every corner), so each bit carried a little less with the other bits on than alone, and the model, which adds bits measured alone, saw a different step at each carry. An off bit's drains also sat near vdd through its dump, so they swung by about 0.9 V whenever the bit turned on and pulled charge out of vbn through the drawn drain wiring (design note on the drain wiring's kick).

## Fix

Bits 5 to 9 each have a cascode of their own between their units and their switch, with its gate on vcn. The unit drains then sit at one level whatever the code and the supply, and only the switch and the dump above the cascode move when the bit changes. Bit 4 and the fine bits keep the shared cascode (now 7.5 µm by 0.5 µm), whose current moves by at most two units; the cancel capacitors of bits 5 to 9 are gone, and the one on code4 stays.

The cascodes are not sized in proportion to their bits. At one current density a narrower sg13_lv_nmos needs about 16 mV more gate-source voltage for each halving of its width at L = 0.5 µm (15 to 16 mV at tt, slow and fast), which in an earlier circuit put the small bits' unit drains up to 60 mV lower (design note on carry steps). Widths that go as the 0.62th power of the bit's current (55, 35.8, 23.3, 15.2 and 9.9 µm for bits 9 to 5) keep every unit drain within 6 mV of bit 9's at tt, slow and fast. The switches of bits 5 to 9 are twice their former width, so that bit 9's switch drops 18 mV rather than 42 mV at slow and the cascodes keep their room.

The fine bits lost their dumps, which saves four MOS devices for the cascodes. An off fine bit's drain falls towards vss, and what its turning on takes from fine_gate moves the ramp current by less than 0.002 %, since the fine bits together carry one coarse unit.

## Results

Extracted core with the 10 µm PMOS cascode bias (design note on the PMOS stacks' headroom), core_dc at each corner: superposition error at each carry 2^b − 1 to 2^b (the DC step against the step that the bits measured alone against code 0 predict), in LSB, charge / discharge:

| Carry | tt | slow | fast |
|---|---|---|---|
| 15 to 16 | 0.05 / 0.05 | 0.05 / 0.05 | −0.02 / −0.02 |
| 31 to 32 | 0.13 / 0.15 | 0.13 / 0.12 | 0.07 / 0.06 |
| 63 to 64 | 0.13 / 0.15 | 0.13 / 0.11 | 0.07 / 0.07 |
| 127 to 128 | 0.13 / 0.16 | 0.14 / 0.11 | 0.08 / 0.08 |
| 255 to 256 | 0.14 / 0.19 | 0.16 / 0.13 | 0.08 / 0.14 |
| 511 to 512 | 0.19 / 0.33 | 0.30 / 0.21 | 0.12 / 0.40 |

The carry steps themselves are 0.68 to 0.87 LSB at tt, 0.78 to 1.26 LSB at slow and 0.41 to 0.67 LSB at fast (charge; discharge within 0.01 LSB of them).

Ramp-averaged current over 1.08 to 1.32 V, in percent, charge / discharge (budget 0.05 %):

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | +0.020 / −0.024 | +0.020 / −0.031 | +0.030 / −0.033 |
| 512 | +0.039 / −0.035 | +0.041 / −0.042 | +0.049 / −0.049 |
| 1023 | +0.074 / −0.047 | +0.079 / −0.054 | +0.087 / −0.063 |

The budget is met at codes 0 and 512 and missed at code 1023 at every corner, charging, and at slow and fast discharging; the design note on the PMOS stacks' headroom gives the cause, the attempts and why the bias was chosen by the pushing. The row is listed in signoff/pending.
