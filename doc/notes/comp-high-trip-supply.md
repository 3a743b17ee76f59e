# lo_comp_high's trip point follows the supply

comp_delay (make review) shows lo_comp_high's trip point moving 0.49 mV at tt, 0.73 mV at slow and 0.33 mV at fast over 1.08 to 1.32 V, against 0.15 mV. Its built-in offset is −7 to −9 mV.

Cause: the pair's drains sit at vdd − Vsg, only about 0.12 V above the tail at 1.08 V, so the first stage's gain follows the supply and scales the offset. The offset itself comes from the output stage, whose turn-around diode sits near 0.58 V while the inverter switches near 0.37 V. Wider loads removed the trip shift (0.05 mV at tt) but raised the delay to 1.9 ns and its change over supply to 50 to 75 ps.

Fix: open. A cascode referred to vdd on the output mirrors, or a turn-around diode matched to the inverter threshold, comes next.
