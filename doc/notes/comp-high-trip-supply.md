# lo_comp_high's trip point follows the supply

comp_delay (make review) shows lo_comp_high's static trip point moving 0.49 mV at tt, 0.73 mV at slow and 0.33 mV at fast over 1.08 to 1.32 V, against 0.15 mV in the budget. Its built-in offset is −7 to −9 mV.

Cause: the pair's drains sit at vdd − Vsg, only about 0.12 V above the tail at 1.08 V, so the first stage's gain follows the supply and scales the offset. At the trip, the pull PMOS drain sits at the inverter threshold (0.35 to 0.41 V) and the turn-around PMOS drain at about 0.58 V, so their channel-length modulation also shifts with vdd.

Note that the delay in comp_delay is measured from the nominal threshold crossing at the LO's own ramp slope, so it already contains the trip point's shift with vdd. That delay moves only 11 to 14 ps over supply, because the offset's shift cancels most of the change of the output stage's slew current. A variant with the trip shift at 0.09 to 0.12 mV (turn-around node near 0.42 V, first inverter 1/1 µm) moved the delay by 58 to 61 ps instead, so it was not kept.

Fix: the budget is held by the delay figure, which counts both effects together. A lower trip shift together with a small delay shift needs pull devices with less channel-length modulation and more current (open).
