# lo_cal: calibration logic

lo_cal sets the LO's 10-bit code so that its frequency lands on a target given in counts of a 2048-cycle window of the 4 MHz reference. It counts LO cycles over a window, searches the code by successive approximation from the untrimmed middle code 512, and then chooses the nearer of the last two neighbouring codes. It is synthesisable SystemVerilog in one file for the stock OpenROAD flow and sg13g2_stdcell.

The LO domain holds only a 3-bit Gray counter clocked by lo and reset asynchronously by rst_n. Everything else runs on clk_ref. The Gray count crosses into clk_ref through two flip-flops, is converted to binary, and each cycle adds its difference from the previous cycle, modulo 8, to a 13-bit window count. At most 3.5 LO edges fall in one reference cycle (14 MHz at the fast corner and code 1023), so the difference never wraps, and a window of 2048 cycles holds at most 7168 counts. Since one Gray bit changes at a time, a sample taken during a change is off by one edge at most, and the next sample takes that edge back.

rst_n clears every flip-flop of lo_cal at once and is released into the clk_ref domain through a two-stage synchroniser. The Gray counter leaves reset on its own, at the next LO edge, and its first step changes only one bit, so a release close to an LO edge leaves it at 000 or 001. A rising edge of start, synchronised through two flip-flops, starts a calibration; a start during a calibration begins a new one.

lo and clk_ref are asynchronous. Only two paths cross between them: the three Gray counter bits into their first synchronising flip-flops, and rst_n into the reset synchroniser and the Gray counter's asynchronous reset. The flow bounds both at one lo period and leaves out their hold checks (lo_cal flow, section Constraints). The synchronised reset drives the asynchronous reset of every other clk_ref flip-flop.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | input | 1 | 4 MHz reference clock |
| rst_n | input | 1 | reset, low active, asserted asynchronously and released synchronously to clk_ref |
| lo | input | 1 | LO output; clocks only the Gray counter |
| start | input | 1 | a rising edge starts a calibration |
| target | input | 13 | round(f_target × 2048 / 4 MHz), 4608 (9.0 MHz) to 5202 (10.16 MHz), held during a calibration |
| code | output | 10 | LO trim code; 512 after reset |
| busy | output | 1 | high while calibrating |
| done | output | 1 | set when a calibration ends, held until the next start or reset |
| at_limit | output | 1 | set with done when the result is 0 or 1023 |
| lo_dead | output | 1 | set with done when the LO gave no edge within the time-out or a window counted zero; code is then 512 |

Every output is 0 after reset except code, which is 512.

## States

| State | Action | Next |
|---|---|---|
| IDLE | holds the outputs | WAIT_LO on a start edge, with code set to 512 and busy set |
| WAIT_LO | waits for the first LO edge, for at most 256 reference cycles (64 µs) | SETTLE with the power-up wait; on the time-out, IDLE with lo_dead and done |
| SETTLE | waits 400 reference cycles after the first LO edge, 128 after a code change | COUNT |
| COUNT | counts LO cycles over 2048 reference cycles | DECIDE |
| DECIDE | takes the window count, sets the next code | SETTLE for the next window; IDLE with done at the end, or with lo_dead and done on a count of zero |

The search runs through three phases in DECIDE:

| Phase | Decision on the window count N | Next code |
|---|---|---|
| search, bits 9 to 0 | keep the trial bit when N ≤ target, else clear it | the next lower bit set as the new trial; after bit 0, the result c |
| count c | store N(c) | c + 1; when c = 1023 the calibration ends at c |
| count c + 1 | keep c + 1 when abs(N(c+1) − target) < abs(N(c) − target), else c (ties go to c) | the result |

The dead-LO time-out of 64 µs is four times the longest expected wait for a first edge: the LO starts within 5 µs of enable, and a start while the LO is starting may see it begin 10 µs late. On a dead LO, code goes to 512, the untrimmed middle, so that a later good LO runs near the band centre.

## Timing

The waits come from the design note "Ramp current settles slowly after a code change", section "Waits for the calibration logic".

| Step | Reference cycles | Time |
|---|---|---|
| start synchroniser and first LO edge, running LO | 4 | 1 µs |
| power-up wait after the first LO edge | 400 | 100 µs |
| window | 2048 | 512 µs |
| wait after each code change | 128 | 32 µs |
| decision after each window | 1 | 0.25 µs |
| whole calibration: 12 windows, 11 code waits | 26400 from the rising edge of start | 6.60 ms |
| dead LO, from the rising edge of start to done | 259 | 64.8 µs |

One count of a window is 1.95 kHz, and one code step of the LO about 4.6 kHz across the band, so the result lies within half a code step plus one count of the target, about 4.3 kHz.

## Real-number model

lo_model (model/lo_model.sv) is a real-number SystemVerilog model of the LO. lo is high while the ramp charges and low while it discharges, and each half period is

C·(V_high − V_low + V_overshoot)/I + t_delay

with I the charge current in the first half and the discharge current in the second. The comparators' delay falls as the ramp steepens. The part of it that goes as 1/slope is the time the ramp takes to run V_overshoot past its trip point, so it enters the equation beside the swing, and t_delay holds the rest.

Each direction's current is a function of the array total. The set bits' weights add up to a total u, in units of that direction's code-0 current I_0, and

I(code) = I_0·(1 + u + p_2·u² + p_3·u³ + p_4·u⁴).

The powers carry what the bits measured one at a time would miss: the discharge side compresses and the charge side expands as the array total grows, by up to 89 and 35 LSB of current at code 1023 at slow against the sum of the bits measured alone (design note on the model summing bits measured alone). With the powers at zero, the model is the plain sum of bit currents.

The current follows a code change with a first-order lag, updated at each half period from the time since the last update. lo stays low while enable is low, and the first edge comes startup_s after enable rises. The function frequency_hz(code) gives the settled frequency of a code, for benches. The model reads its parameters from the file named by its PARAMETERS parameter, or by +parameters=FILE, one `name value` pair a line in SI units, and stops on a missing file, a missing, repeated or unknown key, an unreadable line or values that give no oscillation (a current that is not positive at some code among them).

### Characterisation

scripts/characterise.py writes the parameter file at the corner and mismatch seed of its run, on the netlist that signoff gives it (lo_core extracted from its layout). Its DC deck (benches/model/currents.sp) runs lo_top with the latch's outputs cut from chg and chgb, the steering held and the ramp swept across the trip points, and takes each current as 1/mean(1/I) over six points, so that the ramp time is C·ΔV/I exactly. It runs at the fit codes: 0, each bit alone (2^N), the lower code of each carry (2^N − 1), and 704, 832 and 960, array totals above bit 9 that no carry pair reaches.

| Parameter | Source |
|---|---|
| vlow_v, vhigh_v | DC sweeps of the ramp at code 0, each approached from the side that the ramp comes from, where lo_comp_low's and lo_comp_high's outputs cross half of vloop |
| base_charge_a, base_discharge_a | the DC current at code 0 |
| bitN_charge_a, bitN_discharge_a | the weight of bit N in the array total, in amperes; each is set so that the model's step from 2^N − 1 to 2^N equals the DC step of that direction exactly, whatever the powers |
| charge_powerK, discharge_powerK (K = 2, 3, 4) | fitted by Gauss-Newton to the DC currents at every fit code, most of all the three above bit 9 |
| cap_f | the ramp time of the code-128 transient (benches/model/ramp.sp) across a window 10 mV inside the trip points, over the DC integral of 1/I across the same window, the mean of rising and falling |
| overshoot_v, delay_s | the periods of transients at codes 128 and 960 with the DC currents of those codes: their difference gives the swing plus overshoot, and the rest of the code-128 period the delay |
| startup_s | the time from the start of the code-128 transient, from its initial conditions, to its first LO edge |
| code_tau_s | 8.86 µs, the LO frequency's tail after 0 to 512 in code_jump at fast (design note on code settling); the model lets the whole step follow it, which is slower than the transistors, whose tail holds about 0.5 % of the frequency |

The delay's slope term comes from the second transient, not from the comparators' small-signal runs at their trip points. Both comparators have cross-coupled loads that regenerate once the ramp passes the trip point, so their delay for a ramp is not a small-signal quantity, and the second transient gives it directly for about one minute of CPU (48 to 61 s a transient at every corner). None of the four codes that the model bench judges is a transient fit code or one of the three DC codes above bit 9. Codes 0 and 512 are DC fit codes (code 0 and bit 9 alone) and can't be avoided.

tests/cases/lo_model_tt.par is such a file, written at tt without mismatch by `signoff sim signoff/lo.toml model --corner tt` on the extracted core; the logic benches use it.

### Model benches

| Bench | Figure | Method |
|---|---|---|
| model (scripts/model_agreement.py) | error_pct | the characterisation, then transistor transients at codes 0, 512, 768 and 1023 against the model's own LO in Icarus at the same codes; prints each code's signed error (error_code0_pct and so on) and the largest magnitude as error_pct |
| carry (scripts/carry_steps.py) | dnl_lsb, carry_error_lsb | DC runs only: the characterisation's DC deck at the fit codes and at 383/384, 639/640, 767/768 and 895/896, carries that the model is not fitted at; the model's table in Icarus with C, overshoot and delay fixed at their tt values (2.288 pF, 19.8 mV, 4.06 ns) |
| cal (scripts/calibrate.py) | residual_khz | the characterisation, then lo_cal and the model in Icarus for 60 targets evenly spread over the band with both edges and the middles of the ten widest gaps between neighbouring code frequencies |

dnl_lsb is the model's code-to-code step farthest from one LSB over all 1023 steps, signed, in LSB of the model's mean step (f(1023) − f(0))/1023. carry_error_lsb is the largest difference between the model's step and the transistors' DC step at the four unfitted carries, both in LSB of the same mean step, where the DC step puts the measured charge and discharge currents of the two codes through the model's period equation. Because the carry bench runs no transient, it fixes C, the overshoot and the delay. Steps in LSB of the mean step depend on them only through the weighting of 1/I across the range, and the bench also prints both figures with no overshoot and no delay (dnl_without_delay_lsb, carry_error_without_delay_lsb). At tt, slow and fast, dropping the overshoot and the delay moved dnl_lsb by 0.022 to 0.024 LSB and carry_error_lsb by 0.002 LSB at most, and taking C, overshoot and delay from the model bench at the same corner instead of tt moved them by 0.003 and 0.0001 LSB at most. A tenth of their margins is at least 0.10 and 0.045 LSB.

| Figure, extracted core | tt | slow | fast | Limit |
|---|---|---|---|---|
| model error at code 0, % | −0.020 | −0.038 | −0.057 | |
| model error at code 512, % | −0.016 | +0.021 | +0.003 | |
| model error at code 768, % | −0.001 | +0.006 | +0.003 | |
| model error at code 1023, % | −0.017 | +0.015 | −0.017 | |
| error_pct (model_agreement) | 0.020 | 0.038 | 0.057 | ≤ 1 |
| dnl_lsb (model_dnl) | 0.572 | 0.599 | 0.518 | −0.5 to 2.5 |
| carry_error_lsb (model_carries) | 0.045 | 0.024 | 0.033 | ≤ 0.5 |
| overshoot, mV | 19.8 | 23.2 | 17.9 | |
| delay, ns | 4.06 | 3.99 | 4.27 | |

On the new model the cal bench gave residual_khz = 2.59 kHz at tt without mismatch and 3.01 and 3.59 kHz at mismatch samples 1 and 2 (`signoff sim signoff/lo.toml cal --corner tt`); the other corners and samples were not run with it. One run of a command bench took, at tt, slow and fast, 450, 628 and 458 s for model, 133, 190 and 144 s for carry, and 268 s for cal at tt.

The model's step farthest from one LSB is its smallest (0.52 to 0.60 LSB), at 1007 to 1008 at every corner: the carry from the fine bits into bit 4, which steps 0.57 to 0.70 LSB of current, near the top of the range, where each LSB of current moves the frequency least. With one of bit 8's sixteen units left out (tests/faults/bit8_unit_missing.patch), the carry bench gave dnl_lsb = −16.0 at tt, so signoff's faults check aims that fault at model_dnl.

## Benches

All run in Icarus Verilog 13 (iverilog -g2012) from the project's root.

| Bench | What it checks | Prints |
|---|---|---|
| lo_cal_bench | lo_cal around lo_model: seven targets across the band including both band edges, a dead LO, a LO that starts 10 µs after start, a target beyond each end of the trim range, a reset in the middle of a search and a calibration after it; the frequency at the final code against the target, and the least calibration time | a line for each failed check, `failures = N` |
| lo_cal_reset | lo_cal alone: reset with every input unknown and no clock, then with the clock running, a release between clock edges, a calibration start, and a second reset during a calibration with lo and start unknown; every output bit after each step and each clk_ref cycle | a line for each step with an unknown output, `unknown_outputs = N` |
| cal_targets | calibrates each target of +targets=FILE on the model of +parameters=FILE with a reset between them | `target_hz code frequency_hz at_limit lo_dead`, a line a target |

scripts/logic_bench.py compiles and runs the first two and prints both figures for the signoff bench `logic`; `make logic` runs it. A compile error, a crash, a $fatal (the benches stop on a limit of simulated time), a missing or repeated result line, or a count that disagrees with the lines of failed checks makes it exit non-zero and print no figure.

## Results

From lo_model with tests/cases/lo_model_tt.par and the RTL of lo_cal, by `python3 scripts/logic_bench.py` (the command of the signoff bench `logic`): failures = 0, unknown_outputs = 0.

The calibrations of lo_cal_bench in that run:

| Case | Target, MHz | Code | Model frequency at the code, MHz | Error, kHz | Reference cycles |
|---|---|---|---|---|---|
| band edge | 9.0000 | 363 | 8.9989 | −1.1 | 26400 |
| across the band | 9.1900 | 404 | 9.1873 | −2.7 | 26400 |
| across the band | 9.3875 | 447 | 9.3858 | −1.7 | 26400 |
| across the band | 9.5800 | 490 | 9.5819 | +1.9 | 26400 |
| across the band | 9.7731 | 532 | 9.7728 | −0.3 | 26400 |
| across the band | 9.9700 | 576 | 9.9719 | +1.9 | 26400 |
| band edge | 10.1600 | 617 | 10.1581 | −1.9 | 26400 |
| LO starting 10 µs after start | 9.6000 | 494 | 9.6007 | +0.7 | 26438 |
| after a reset during a search | 10.0500 | 593 | 10.0487 | −1.3 | 26400 |
| below the trim range | | 0 | | | at_limit |
| above the trim range | | 1023 | | | at_limit |
| dead LO | | 512 | | | lo_dead after 259 |

The planted fault tests/faults/lo_cal_gray_as_binary.patch, which takes the synchronised Gray count as binary, gave failures = 16 with the first-cut parameters; signoff's faults check runs it on every `signoff run`.
