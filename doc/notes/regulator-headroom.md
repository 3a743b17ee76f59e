# Regulator cascodes without headroom at slow

With the error amplifier's pair comparing at 0.9 V, only 80 mV was left between its tail and the pass gate at 1.08 V and slow, too little for the cascodes that the ripple fix needs. With a cascode on one side only, vloop sat about 11 mV off.

Cause: the pair's common mode was vloop itself.

Fix: the pair compares 7/9 of vloop (an rppd divider of nine equal segments, which is also the bleed) with a 0.7 V tap of the reference divider, and both sides carry a cascode biased from the 0.8 V tap.
