# LO datasheet

The LO is a self-calibrating current-ramp relaxation oscillator for 9.0 to 10.16 MHz, the local oscillator of an AM tuner with a 10.7 MHz IF. A 10-bit code sets the ramp current and so the frequency, and the calibration logic lo_cal counts LO cycles against a 4 MHz reference and searches the code by successive approximation, so that the LO lands within 10 kHz of the programmed channel. The analog part (lo_top) is transistors in IHP SG13G2 with sg13_lv devices, cap_cmim and rppd; lo_core is drawn, and every row runs on its extracted netlist. lo_cal is synthesisable SystemVerilog on sg13g2_stdcell.

Unless a row names another run, every figure on this page comes from `signoff run signoff/lo.toml` as `.ci/run` made it on a clean clone of the commit that the README's results name: lo_core extracted from its drawn layout (capacitance only), the other analog blocks as schematics with estimated wire loads, lo_cal as RTL in Icarus and as a routed netlist in OpenSTA, and the real-number model characterised in the same run at each corner and seed.

## Pins

| Pin | Block | Direction | Level | Function |
|---|---|---|---|---|
| vdd | lo_top | supply | 1.08 to 1.32 V | analog supply, shared with switching logic |
| vss | lo_top | supply | 0 V | ground |
| iref | lo_top | input | 10 µA into the pin | bench reference current; every bias of the LO is mirrored from it |
| vref | lo_top | input | 1.0 V | bench reference voltage for the thresholds and for vloop |
| code0..code9 | lo_top | input | CMOS on vdd | trim code, code9 the most significant bit; driven by lo_cal's code |
| lo | lo_top | output | 0 to the filtered rail (about vdd − 45 mV) | LO output to the mixer port, 0.5 pF; also lo_cal's lo input |
| clk_ref | lo_cal | input | CMOS | 4 MHz reference clock |
| rst_n | lo_cal | input | CMOS, low active | asserted asynchronously, released synchronously to clk_ref |
| start | lo_cal | input | CMOS | a rising edge starts a calibration, once start has been seen low after reset |
| target[12:0] | lo_cal | input | CMOS | round(f × 2048 / 4 MHz): 4608 at 9.0 MHz to 5202 at 10.16 MHz, held during a calibration |
| code[9:0] | lo_cal | output | CMOS | trim code; 512 after reset |
| busy, done | lo_cal | output | CMOS | calibrating; calibration finished (held until the next start or reset) |
| at_limit | lo_cal | output | CMOS | set with done when the result is code 0 or 1023 |
| lo_dead | lo_cal | output | CMOS | set with done when the LO gave no edge within 64 µs, gave none in the first cycle after a window, or a window counted less than half the window before it; code is then 512 |

## Operating conditions

| Quantity | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | −40 to 125 °C |
| load on lo | 0.5 pF |
| thresholds | VL = 0.3 V and VH = 0.8 V from VREF |
| timing capacitor | 2 pF cap_cmim in four parts, with the extracted core wiring and the comparators' inputs 2.32 pF at tt (model characterisation) |
| internal loop rail | vloop = 0.9 V from VREF |
| reference clock | 4 MHz |

## Results

Corners: tt (1.2 V, 27 °C), slow (ss, 1.08 V, −40 °C, wcs) and fast (ff, 1.32 V, 125 °C, bcs). Margin is the distance to the limit from the worst figure, in the row's unit.

| Row | Limit | tt | slow | fast | Margin | From |
|---|---|---|---|---|---|---|
| lo_typical | ≥ 9 and ≤ 10.16 MHz | 9.39 |  |  | 0.39 | extracted core with schematic blocks |
| lo_every_corner | ≥ 7 and ≤ 13 MHz | 9.39 | 8.931 | 9.655 | 1.931 | extracted core with schematic blocks |
| startup (first full LO swing) | ≤ 10 µs | 3.989 | 4.497 | 1.979 | 5.503 | extracted core with schematic blocks |
| trim_low | ≤ 9 MHz | 7.003 | 6.751 | 7.004 | 1.996 | extracted core |
| trim_high | ≥ 10.16 MHz | 11.67 | 11.02 | 12.17 | 0.86 | extracted core |
| residual | ≤ 10 kHz | 3.165 to 3.651 | 2.945 to 4.043 | 3.308 to 4.143 | 5.857 | model (cal bench) |
| pushing | ≤ 1 %/V | 0.782 | 0.524 | 0.620 | 0.218 | extracted core with schematic blocks |
| supply_ripple | ≤ −40 dBc | −42.01 |  |  | 2.01 | extracted core with schematic blocks |
| duty_cycle | ≥ 47 and ≤ 53 % | 48.46 to 49.98 | 48.4 to 50.18 | 48.44 to 49.68 | 1.404 | extracted core with schematic blocks |
| supply_current | ≤ 600 µA | 555.8 |  |  | 44.21 | extracted core with schematic blocks |
| phase_noise (stretch) | ≤ −60 dBc/Hz | −72.14 | −73.54 | −70.11 | 10.11 | extracted core with schematic blocks |
| model_agreement | ≤ 1 % | 0.0471 | 0.0422 | 0.0448 | 0.953 | model and extracted core (model bench) |
| logic_bench | ≤ 0 | 0 |  |  | 0 | RTL in Icarus, at no corner |
| logic_reset | ≤ 0 | 0 |  |  | 0 | RTL in Icarus, at no corner |
| flow_routing | ≤ 0 | 0 |  |  | 0 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_derate | ≥ 5 % | 5 |  |  | 0 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_setup_slow | ≥ 0 ns | 20.32 |  |  | 20.32 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_hold_slow | ≥ 0 ns | 0.305 |  |  | 0.305 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_setup_fast | ≥ 0 ns | 20.94 |  |  | 20.94 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_hold_fast | ≥ 0 ns | 0.099 |  |  | 0.099 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| loop_rail_stability | ≥ 45 ° | 81.63 | 82.98 | 81.26 | 36.26 | extracted core with schematic blocks |
| core_loop_stability | ≥ 45 ° | 70.53 | 75.6 | 63.16 | 18.16 | extracted core with schematic blocks |
| model_dnl | ≥ −0.5 and ≤ 2.5 LSB | 0.641 | 0.723 | 0.387 | 0.887 | model (carry bench, DC runs) |
| model_carries | ≤ 0.5 LSB | 0.006 | 0.0033 | 0.0053 | 0.494 | model and extracted core (carry bench, DC runs) |

## Frequency against code

The ramp current is a base current plus a binary array whose full scale is 0.71 to 0.84 of the base over the corners (core_dc, extracted core). Bits 4 to 9 switch 1 to 32 coarse units, bits 5 to 9 each behind a cascode of its own, and bits 0 to 3 switch coarse units that a PMOS turn-around feeds at a sixteenth of a unit's current. An off coarse bit's current goes to vdd, so its units stay saturated. The charge source runs all the time and the discharge source sinks twice its current while chgb is high; lo_sum_amp holds the sum node and the mirror drain at the ladder's 0.55 V level tap. Each half period is C·(ΔV + V_overshoot)/I(code) plus a delay t_delay; at tt the model's characterisation gives C = 2.32 pF, V_overshoot = 23.9 mV and t_delay = 4.79 ns, the overshoot standing for the part of the comparators' delay that goes as the inverse of the ramp's slope.

![frequency against code](lo_frequency.png)

The curves are the model at each corner, from the parameters that the model bench characterised in the CI run; the points are the transistor transients that the model bench of the same run measured (codes 0, 512, 768 and 1023, which the model was not fitted at, and the fit transients at 128 and 960). The model is within 0.047 % of the transistors at codes 0, 512, 768 and 1023 at every corner (model bench), and its steps at the carries that it was not fitted at are within 0.006 LSB of the transistors' DC steps (carry bench). The widest gap between neighbouring code frequencies in the band is 4.6 to 6.0 kHz, 1.06 to 1.44 times the mean step, over the corners and samples of the cal bench. At slow it lies at the major carry 511 to 512 in three of the six samples and at the carries 607 to 608, 639 to 640 and 767 to 768 in the others, where the sample's mismatch widens the step of a high bit; at tt and fast it lies at a carry into bit 2 or 3, among the codes 371 to 472, where the fine bits' turn-around sets the step.

After a code change the frequency moves to the new code within a few periods and then follows a tail of 0.035 to 0.041 % with a time constant of 5 to 9 µs: a step from 0 to 512 comes within 0.02 % of its final value 3.6 to 6.4 µs after the change, and a 0.24 V supply step in 50 ns 7.2 to 8.7 µs after it (code_jump and supply_step at tt, slow and fast, run to 41 µs; whole LO, extracted core; design note on code settling). lo_cal waits 8 µs after each code change, and 100 µs after the first LO edges at power-up. The startup row runs from the start of a 1 µs ramp of supply, IREF and VREF to the end of the first LO swing from below 20 % to above 80 % of vdd; the LO then swings fully, but its frequency is still far below its settled value, because vbn charges from IREF alone, and lo_cal's power-up wait covers its settling (core_step, extracted core; design note on code settling).

## Calibration

| Step | Reference cycles | Time |
|---|---|---|
| power-up wait after the first LO edge | 400 | 100 µs |
| window | 2048 | 512 µs |
| wait after each code change | 32 | 8 µs |
| search: bits 9 to 0, then codes c and c + 1 | 12 windows, 11 code waits | |
| whole calibration from the rising edge of start | 25344 | 6.34 ms |
| dead LO, from the rising edge of start to done with lo_dead | 259 | 64.8 µs |

One count of a window is 1.95 kHz. The search keeps a bit when the window count is at or below the target, then counts c and c + 1 and keeps the nearer, so the result lies within half a code step plus about one count of the target.

![residual after calibration](lo_residual.png)

The residual is |f − target| on the model, for 60 targets evenly spread over the band with both band edges, plus the middles of the ten widest gaps between neighbouring code frequencies of that corner and sample, at each corner and each of the six mismatch samples (cal bench).

## Waveform

![ramp and lo](lo_wave.png)

The ramp and the LO output at tt and code 512, from `make run` (whole LO, extracted core).

## Supply and noise

The phase noise is an estimate: ngspice's devices are silent in a transient, so each comparator's input noise comes from `.noise` at its own trip point and is referred to timing jitter through the ramp slope before that threshold, both taken at the same corner (σT = 2·√(σh²/Sh² + σl²/Sl²)).

## Layout

lo_core is drawn by `scripts/draw_core.py` in 404 µm by 928 µm: the unit array in a common-centroid grid with the reference and base devices at its centre, a dummy ring of poly that forms no transistor, and the ramp capacitor in four symmetric parts. It passes the kit's DRC and matches its schematic in LVS (`signoff run signoff/lo_core.toml`), and every part of its N+ active lies within 18.14 µm of a p tie, against the 20 µm of the kit's rule LU.b (`scripts/tie_distance.py` on the drawn layout, in `make test`). The drawn core is described in `doc/lo_core_layout.md`.

![lo_core layout](lo_core_layout.png)

lo_cal goes through the kit's stock OpenROAD flow (`scripts/flow.sh`, described in `doc/lo_cal_flow.md`).

![lo_cal layout](lo_cal_layout.png)
