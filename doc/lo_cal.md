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

lo_model (model/lo_model.sv) is a real-number SystemVerilog model of the LO. Each half period is C·(V_high − V_low)/I(code) + t_delay, with I(code) the base current plus each set bit's current, for the charge and the discharge direction alike; lo is high while charging. The current follows a code change with a first-order lag, updated at each half period from the time since the last update. lo stays low while enable is low, and the first edge comes startup_s after enable rises. The function frequency_hz(code) gives the settled frequency of a code, for benches. The model reads its parameters from the file named by its PARAMETERS parameter, or by +parameters=FILE, one `name value` pair a line in SI units, and stops on a missing file, a missing, repeated or unknown key, an unreadable line or values that give no oscillation.

scripts/characterise.py writes the parameter file at the corner and mismatch seed of its run, on the netlist that signoff gives it (lo_core extracted from its layout):

| Parameter | Source |
|---|---|
| vlow_v, vhigh_v | DC sweeps of the ramp at code 0, each approached from the side that the ramp comes from, where lo_comp_low's and lo_comp_high's outputs cross half of vloop |
| base and bit currents, each direction | DC sweeps of the ramp across the trip points with the steering held (benches/model/currents.sp, lo_top with the latch's outputs cut from chg and chgb); each current is 1/mean(1/I) over six points, and a bit's current is that bit alone less code 0 |
| cap_f | the ramp time of the code-256 transient (benches/model/ramp.sp) across a window 10 mV inside the trip points, over the DC integral of 1/I across the same window, the mean of rising and falling |
| delay_s | half of what the code-256 period leaves over the two ramp times |
| startup_s | the time from the start of the code-256 transient, from its initial conditions, to its first LO edge |
| code_tau_s | 8.86 µs, the LO frequency's tail after 0 to 512 in code_jump at fast (design note on code settling); the model lets the whole step follow it, which is slower than the transistors, whose tail holds about 0.5 % of the frequency |

tests/cases/lo_model_tt.par is such a file, written at tt without mismatch by `signoff sim signoff/lo.toml model --corner tt`; the logic benches use it.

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
| band edge | 9.0000 | 367 | 9.0018 | +1.8 | 26400 |
| across the band | 9.1900 | 409 | 9.1873 | −2.7 | 26400 |
| across the band | 9.3875 | 454 | 9.3863 | −1.2 | 26400 |
| across the band | 9.5800 | 498 | 9.5802 | +0.2 | 26400 |
| across the band | 9.7731 | 545 | 9.7747 | +1.6 | 26400 |
| across the band | 9.9700 | 590 | 9.9728 | +2.8 | 26400 |
| band edge | 10.1600 | 633 | 10.1591 | −0.9 | 26400 |
| LO starting 10 µs after start | 9.6000 | 502 | 9.5984 | −1.6 | 26438 |
| after a reset during a search | 10.0500 | 608 | 10.0493 | −0.7 | 26400 |
| below the trim range | | 0 | | | at_limit |
| above the trim range | | 1023 | | | at_limit |
| dead LO | | 512 | | | lo_dead after 259 |

The planted fault tests/faults/lo_cal_gray_as_binary.patch, which takes the synchronised Gray count as binary, gave failures = 16 with the first-cut parameters; signoff's faults check runs it on every `signoff run`.
