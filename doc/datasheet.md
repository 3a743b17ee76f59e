# LO datasheet

The LO is a current-ramp relaxation oscillator for 9.0 to 10.16 MHz. A 10-bit code sets the ramp current and so the frequency, and the calibration logic (not built yet) will search the code against a count of LO cycles. All figures on this page come from the `signoff run signoff/lo.toml` run that the README's results table names, with lo_core extracted from its drawn layout and the other blocks as schematics, unless a row names another run.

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
| timing capacitor | 2 pF cap_cmim, plus 88 fF of extracted core wiring, about 20 fF of route to the comparators and their input gates |
| internal loop rail | vloop = 0.9 V from VREF |

## Frequency against code

The ramp current is a base current plus a binary array whose full scale is 0.73 to 0.80 of the base over the corners (core_dc, schematic). Bits 4 to 9 switch 1 to 32 coarse units, and bits 0 to 3 switch coarse units that a PMOS turn-around feeds at a sixteenth of a unit's current. An off bit's current goes to vdd, so its units stay saturated. What the drain wiring of the drawn core still couples into vbn at a code change recovers through the reference diode: after bit 9 alone turns on, the LO frequency is 0.27 to 0.28 % low at 4 µs and within 0.02 % 21.3 µs (tt) and 27.2 µs (fast) after the step, with a time constant of 6.5 to 8.9 µs (code_jump, whole LO, extracted core; design note on code settling). The charge source runs all the time and the discharge source sinks twice its current while chgb is high. The period is T = 2·C·ΔV/I + 4·td, where td is the mean delay of one turn-around.

| Corner | code 0 (MHz) | code 512 (MHz) | code 1023 (MHz) |
|---|---|---|---|
| tt | 7.29 | 9.69 | 11.95 |
| slow | 6.90 | 9.07 | 11.07 |
| fast | 7.57 | 10.27 | 12.78 |

Every corner covers 9.0 to 10.16 MHz with margin at both ends. A step of one LSB is about 5 kHz at mid-band, and the steps at the carries 15 to 16, 255 to 256 and 511 to 512 are 0.57 to 0.92 LSB at tt, slow and fast and 0.36 to 1.14 LSB over six mismatch seeds at tt (core_dc, schematic). The calibration logic must wait 32 µs after each code change and 100 µs after the first LO edges before it counts (design note on code settling).

## Supply and noise

| Quantity | tt | slow | fast |
|---|---|---|---|
| pushing, 1.08 to 1.32 V (%/V) | 0.80 | 0.50 | 0.82 |
| largest spur with 20 mV of 2 MHz on vdd (dBc) | −43.4 | | |
| supply current at code 512, with IREF (µA) | 543 | | |
| phase noise at 10 kHz, estimate from .noise (dBc/Hz) | −71.7 | −73.2 | −69.5 |

The phase noise is an estimate: ngspice's devices are silent in a transient, so each comparator's input noise comes from `.noise` at its own trip point and is referred to timing jitter through the ramp slope before that threshold, both taken at the same corner (σT = 2·√(σh²/Sh² + σl²/Sl²)).

## Start-up and duty cycle

The LO starts within 3.85 µs at tt, 4.50 µs at slow and 1.82 µs at fast after a 1 µs ramp of the supply and the references. Its duty cycle stays within 48.1 to 50.8 % over six mismatch samples at each corner, without trimming.

## Layout

lo_core is drawn by `scripts/draw_core.py` in 404 µm by 810 µm: the unit array in a common-centroid grid with the reference and base devices at its centre, a dummy ring of poly that forms no transistor, and the ramp capacitor in four symmetric parts. It passes the kit's DRC and matches its schematic in LVS (`signoff run signoff/lo_core.toml`). The drawn core is described in `doc/lo_core_layout.md`.

![lo_core layout](lo_core_layout.png)
