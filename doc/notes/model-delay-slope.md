# The model's loop delay is fitted at one ramp slope

The first model, with its capacitance taken from the ramp time across 0.45 to 0.65 V, ran 1.09 % slow against the transistors at code 768 at tt (`signoff sim signoff/lo.toml model --corner tt`, extracted core), over the 1 % of model_agreement.

Cause: the comparators' delays fall as the ramp grows steeper. In the code-256 and code-768 transients at tt the time from the ramp crossing a trip point to its turn-around was 2.82 and 2.54 ns at the high threshold and 3.38 and 3.18 ns at the low one. The model adds the delay fitted at code 256 to every code, so at code 768 it counts about 0.95 ns a period too many. A capacitance taken from the middle of the ramp also leaves out what the comparators' inputs add near the trip points, and so puts that time into the delay as well.

Fix: the capacitance now comes from the ramp time across a window 10 mV inside the DC trip points, so that the capacitance that moves with the ramp is in C·ΔV, where it scales with the current. The same run then gave 0.92 % at tt; the slow and fast runs gave 0.89 and 0.81 %. The part of the delay that follows the slope is still left in the fitted delay, which the model's equations (one delay a half period) can't separate from one transient, so the margin stays below 0.1 %.

Against the transistor points of the CI run (trim at codes 0 and 1023, osc at 512, the model bench at 768), the model is +0.5 % at code 0 and −0.6, −0.9 and −1.2 % at codes 512, 768 and 1023 at tt, and within 0.4 % of that at slow and fast. The residual after calibration does not depend on it, since lo_cal searches the model's own frequencies; the model's frequency at a code does.

The model now carries the slope term as a ramp overshoot fitted from a second transient, and is judged at codes 0, 512, 768 and 1023 (design note on the model judged at one code where two errors cancelled).
