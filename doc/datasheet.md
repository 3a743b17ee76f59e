# LO datasheet

The LO is a current-ramp relaxation oscillator for 9.0 to 10.16 MHz. A 10-bit code sets the ramp current and so the frequency, and the calibration logic (not built yet) will search the code against a count of LO cycles. All figures on this page come from the schematic, in the `signoff run signoff/lo.toml` run that the README's results table names, unless a row names another run.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | analog supply, shared with switching logic |
| vss | supply | 0 V | ground |
| iref | input | 10 µA into the pin | bench reference current; every bias of the LO is mirrored from it |
| vref | input | 1.0 V | bench reference voltage for the thresholds and for vloop |
| code0..code9 | input | CMOS on vdd | trim code, code9 the most significant bit |
| lo | output | 0 to the filtered rail (about vdd − 45 mV) | LO output to the mixer port, 0.5 pF |

## Operating conditions

| Quantity | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | −40 to 125 °C |
| load on lo | 0.5 pF |
| thresholds | VL = 0.3 V and VH = 0.8 V from VREF |
| timing capacitor | 2 pF cap_cmim plus about 0.1 pF of wiring |
| internal loop rail | vloop = 0.9 V from VREF |

## Frequency against code

The ramp current is a base current plus a binary array whose full scale is 0.77 to 0.89 of the base over the corners. Bits 4 to 9 switch 1 to 32 coarse units, and bits 0 to 3 switch sixteenths of a unit through a PMOS turn-around. The period is T = 2·C·ΔV/I + 4·td, where td is the delay of one turn-around.

| Corner | code 0 (MHz) | code 512 (MHz) | code 1023 (MHz) |
|---|---|---|---|
| tt | 7.05 | 9.67 | 12.19 |
| slow | 6.59 | 8.93 | 11.16 |
| fast | 7.33 | 10.36 | 13.26 |

Every corner covers 9.0 to 10.16 MHz with margin at both ends. A step of one LSB is about 5 kHz at mid-band.

## Supply and noise

| Quantity | tt | slow | fast |
|---|---|---|---|
| pushing, 1.08 to 1.32 V (%/V) | 0.55 | 0.19 | 1.84 |
| largest spur with 20 mV of 2 MHz on vdd (dBc) | −50.7 | | |
| supply current at code 512, with IREF (µA) | 314 | | |
| current from vref (µA) | 11.7 | | |
| phase noise at 10 kHz, estimate from .noise (dBc/Hz) | −67.1 | −68.3 | −65.3 |

Pushing at fast misses the specification's 1 %/V, because the charge source runs out of headroom at the top of the ramp at 125 °C and 1.08 V. The phase noise is an estimate: ngspice's devices are silent in a transient, so each comparator's input noise comes from `.noise` at its trip point and is referred to timing jitter through the ramp slope (σT = 2·√2·σv/S).

## Start-up and duty cycle

The LO starts within 2.6 µs at tt, 4.7 µs at slow and 3.8 µs at fast after a 1 µs ramp of the supply and the references. Its duty cycle stays within 49.2 to 50.7 % over six mismatch samples at each corner, without trimming.
