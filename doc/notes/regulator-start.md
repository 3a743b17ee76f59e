# vloop sagged during start-up at slow

In the whole-LO start-up run at slow, vloop sagged to 0.45 V. The first lo_reg sat at 0.67 to 0.69 V there too.

Cause: vbn reaches only 0.14 V at 1.9 µs at slow, because the core's reference charges slowly, and the error amplifier's tail was mirrored from vbn, so the amplifier stayed off.

Fix: the amplifier's tail is an rppd resistor, so the regulator starts from VREF alone; lo_reg leaves its vbn port unconnected. The LO's start-up at slow (4.7 µs, limit 10 µs) is still set by vbn.
