# Comparator offsets under mismatch

Two mismatch samples at tt give trip-point offsets of 10 to 18 mV in both comparators (comp_delay with two samples), against a swing of 0.5 V.

Cause: the small load and mirror devices (a 0.5 µm by 0.2 µm NMOS has a σ(Vt) of about 12 mV) set the offset, and they are small so that the first stage stays fast.

Fix: open. A 10 mV offset moves the swing by 2 %, which calibration absorbs but which narrows the trim range (second reading of the plan, trim range and mismatch). Larger load and mirror devices, at some cost in speed, come next.
