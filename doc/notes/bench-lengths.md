# Benches too short for the slowest LO

At slow the LO runs near 8 MHz, so 20 periods after two start-up periods did not fit in 2.8 µs and the osc measure found nothing; at code 0 the trim bench's 1.4 µs held fewer than 11 rising edges.

Cause: the run lengths were sized for the band centre.

Fix: osc runs 3.3 µs and counts from the second rising edge; trim runs 2.0 µs at code 0 and 1.2 µs at code 1023.
