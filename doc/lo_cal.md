# lo_cal: calibration logic

lo_cal sets the LO's 10-bit code so that its frequency lands on a target given in counts of a 2048-cycle window of the 4 MHz reference. It counts LO cycles over a window, searches the code by successive approximation from the untrimmed middle code 512, and then chooses the nearer of the last two neighbouring codes. It ends with lo_dead instead when the LO does not start or stops during the calibration. It is synthesisable SystemVerilog in one file for the stock OpenROAD flow and sg13g2_stdcell.

The LO domain holds only a 3-bit Gray counter clocked by lo and reset asynchronously by rst_n. Everything else runs on clk_ref. The Gray count crosses into clk_ref through two flip-flops, is converted to binary, and each cycle adds its difference from the previous cycle, modulo 8, to a 13-bit window count. At most 3.5 LO edges fall in one reference cycle (14 MHz at the fast corner and code 1023), so the difference never wraps, and a window of 2048 cycles holds at most 7168 counts. Since one Gray bit changes at a time, a sample taken during a change is off by one edge at most, and the next sample takes that edge back.

rst_n clears every flip-flop of lo_cal at once and is released into the clk_ref domain through a two-stage synchroniser. The Gray counter leaves reset on its own, at the next LO edge, and its first step changes only one bit, so a release close to an LO edge leaves it at 000 or 001.

A rising edge of start, synchronised through two flip-flops, starts a calibration. The start synchroniser leaves reset as if start were high, so start has to be seen low after reset before a rising edge counts: a start held high through a reset starts nothing until it has fallen and risen again. A start edge during a calibration begins a new one at once, from code 512 and the first LO edge, with the target then present.

lo and clk_ref are asynchronous. Only two paths cross between them: the three Gray counter bits into their first synchronising flip-flops, and rst_n into the reset synchroniser and the Gray counter's asynchronous reset. The flow bounds both at one lo period and leaves out their hold checks (lo_cal flow, section Constraints). The synchronised reset drives the asynchronous reset of every other clk_ref flip-flop.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | input | 1 | 4 MHz reference clock |
| rst_n | input | 1 | reset, low active, asserted asynchronously and released synchronously to clk_ref |
| lo | input | 1 | LO output; clocks only the Gray counter |
| start | input | 1 | a rising edge starts a calibration, once start has been low after reset |
| target | input | 13 | round(f_target × 2048 / 4 MHz), 4608 (9.0 MHz) to 5202 (10.16 MHz), held during a calibration |
| code | output | 10 | LO trim code; 512 after reset |
| busy | output | 1 | high while calibrating |
| done | output | 1 | set when a calibration ends, held until the next start or reset |
| at_limit | output | 1 | set with done when the result is 0 or 1023 |
| lo_dead | output | 1 | set with done when the LO gave no edge within the time-out or stopped during the calibration (section Dead LO); code is then 512 |

Every output is 0 after reset except code, which is 512.

## States

| State | Action | Next |
|---|---|---|
| IDLE | holds the outputs | WAIT_LO on a start edge, with code set to 512 and busy set |
| WAIT_LO | waits for the first LO edge, for at most LO_TIMEOUT reference cycles | SETTLE with the power-up wait; on the time-out, IDLE with lo_dead and done |
| SETTLE | waits POWER_UP_WAIT reference cycles after the first LO edge, CODE_WAIT after a code change | COUNT |
| COUNT | counts LO cycles over WINDOW reference cycles | DECIDE |
| DECIDE | checks that the LO still runs, keeps the window count as the last count, sets the next code | SETTLE for the next window; IDLE with done at the end; IDLE with lo_dead and done when the LO stopped |

A start edge moves every state to WAIT_LO. The search runs through three phases in DECIDE:

| Phase | Decision on the window count N | Next code |
|---|---|---|
| search, bits 9 to 0 | keep the trial bit when N ≤ target, else clear it | the next lower bit set as the new trial; after bit 0, the result c |
| count c | N(c) becomes the last count | c + 1; when c = 1023 the calibration ends at c |
| count c + 1 | keep c + 1 when abs(N(c+1) − target) < abs(N(c) − target), else c (ties go to c) | the result |

The waits are localparams of `rtl/lo_cal.sv`, and the benches read them from the design:

| Localparam | Reference cycles | Source |
|---|---|---|
| POWER_UP_WAIT | 400 (100 µs) | design note "Ramp current settles slowly after a code change", section "Waits for the calibration logic" |
| CODE_WAIT | 32 (8 µs), any value from 1 to 2048 | the same design note: 8 µs covers the longest measured time to 0.02 % after a code change on the extracted core, 6.4 µs for 0 to 512 at fast |
| WINDOW | 2048 (512 µs) | the target's scale |
| LO_TIMEOUT | 256 (64 µs) | four times the longest expected wait for a first edge: the LO starts within 5 µs of enable, and a start while the LO is starting may see it begin 10 µs late |

Elaboration stops when CODE_WAIT or POWER_UP_WAIT lies outside 1 to 2048, the reach of the 11-bit timer.

## Timing

| Step | Reference cycles |
|---|---|
| start synchroniser and first LO edge, running LO | 4 |
| power-up wait after the first LO edge | POWER_UP_WAIT |
| window | WINDOW |
| wait after each code change | CODE_WAIT |
| decision after each window | 1 |
| whole calibration: 12 windows, 11 code waits | 4 + POWER_UP_WAIT + 12 × (WINDOW + 1) + 11 × CODE_WAIT from the rising edge of start, that is 24 992 + 11 × CODE_WAIT |
| dead LO, from the rising edge of start to done | LO_TIMEOUT + 3 = 259 |

One reference cycle is 0.25 µs. One count of a window is 1.95 kHz, and one code step of the LO about 4.6 kHz across the band (2.2 to 2.5 counts at most codes of the tt model). Each window counts the whole number of LO cycles just below or just above its exact count, and ties keep c, so the result lies within half a code step plus one count of the target count.

## Dead LO

lo_cal ends a calibration with done and lo_dead, and code 512, the untrimmed middle, so that a later good LO runs near the band centre, in three cases:

| Case | Test | Seen |
|---|---|---|
| the LO does not start | no LO edge within LO_TIMEOUT of the start edge | LO_TIMEOUT + 3 reference cycles after the start edge |
| the LO stops | no LO edge in the first reference cycle after a window | at the end of the window that holds the stop, or of the next window for a stop during a wait |
| the LO stalls | a window counts less than half of the window before it | at the end of that window |

A running LO gives at least one edge in every reference cycle, since it runs above 4 MHz (the lowest, code 0 at the slow corner, is 6.9 MHz). The synchroniser brings the LO edges into the window count two reference cycles late, so the edges that DECIDE sees are those that follow the window's last counted edge; a cycle without one means that the LO stopped before the window ended. This catches a stop at any point of any window, the last included. A stop after the last window's last counted cycle leaves that window's count whole, and the result stands.

Two windows of one calibration may lie at any two codes, whatever the order of the search, and no code runs at twice the frequency of another: code 1023 runs at 1.61, 1.64 and 1.69 times code 0 at slow, tt and fast (rows trim_low and trim_high of gairel LO, section Results). So a count below half of the count before never comes from a running LO. It catches an LO that stops and starts again within a window, which the edge test does not see, when it stops for more than about half of the window; a shorter stall bends the search without a flag.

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
| code_tau_s | 0.88 µs, so that the model's whole step from 0 to 512 comes within 0.02 % in 6.4 µs, as code_jump does at fast on the whole LO against its final value 40 µs after the step (design note on code settling) |

The delay's slope term comes from the second transient, not from the comparators' small-signal runs at their trip points. Both comparators have cross-coupled loads that regenerate once the ramp passes the trip point, so their delay for a ramp is not a small-signal quantity, and the second transient gives it directly for about one minute of CPU (48 to 61 s a transient at every corner). None of the four codes that the model bench judges is a transient fit code or one of the three DC codes above bit 9. Codes 0 and 512 are DC fit codes (code 0 and bit 9 alone) and can't be avoided.

tests/cases/lo_model_tt.par is such a file, written at tt without mismatch by `signoff sim signoff/lo.toml model --corner tt` on the extracted core; the logic benches use it.

### Model benches

| Bench | Figure | Method |
|---|---|---|
| model (scripts/model_agreement.py) | error_pct | the characterisation, then transistor transients at codes 0, 512, 768 and 1023 against the model's own LO in Icarus at the same codes; prints each code's signed error (error_code0_pct and so on) and the largest magnitude as error_pct |
| carry (scripts/carry_steps.py) | dnl_lsb, carry_error_lsb | DC runs only: the characterisation's DC deck at the fit codes and at 383/384, 639/640, 767/768 and 895/896, carries that the model is not fitted at; the model's table in Icarus with C, overshoot and delay fixed at their tt values (2.318 pF, 23.9 mV, 4.79 ns) |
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
| lo_cal_bench | lo_cal around lo_model (cases below); each result against the codes that the model's count table allows, lo_dead, at_limit, busy and the calibration time | a line for each case, a line for each failed check, `failures = N` |
| lo_cal_reset | lo_cal alone: reset with every input unknown and no clock, then with the clock running, a release between clock edges, a calibration start, a second reset during a calibration with lo and start unknown, a third reset with start held high through its release, a start after start fell, and an LO that stops in the first window; every output bit after each step and each clk_ref cycle | a line for each step with an unknown output, `unknown_outputs = N` |
| cal_targets | calibrates each target of +targets=FILE on the model of +parameters=FILE with a reset between them | `target_hz code frequency_hz at_limit lo_dead`, a line a target |

scripts/logic_bench.py compiles and runs the first two, with `benches/logic` on the include path, and prints both figures for the signoff bench `logic`; `make logic` runs it. A compile error, a crash, a $fatal (the benches stop on a limit of simulated time), a missing or repeated result line, or a count that disagrees with the lines of failed checks makes it exit non-zero and print no figure. The benches take POWER_UP_WAIT, CODE_WAIT, WINDOW and LO_TIMEOUT from the design, so a change of CODE_WAIT needs no other edit.

### Count table

lo_cal_bench computes the exact window count of every code from the model's own frequency_hz, that is from its parameters, and judges each result with `benches/logic/count_table.svh`. A window counts the whole number of LO cycles just below or just above the exact count, widened by the model's lag after a one-code change (code_tau_s over the window, times the step, 0.04 count at tt) and by 0.01 count for the simulator's time step. The bench allows a code when lo_cal's last phase can end there: for every pair c, c + 1 whose counts can lie at or below and at or above the target, c + 1 when some pair of counts makes it strictly nearer, and c when some makes it as near. This is a tie zone of one count on each of the two windows. For a target that lies 0.3 of a step above c, only c is right; at 0.7 of a step both codes are, since c + 1 may count one high and c one high as well, which ties, and ties keep c; only from about 0.82 of a step is c + 1 alone right. Where a code step falls (511 to 512 in the tt table, by 4.8 counts), a target can lie between two pairs of codes, and the codes of both pairs are allowed.

The bench stops with a failure when the table is unsound for lo_cal's rules: a count that is not a positive number, a lowest count that gives less than one LO edge a reference cycle, or a highest count that is twice the lowest or more.

Since the search itself keeps c + 1 whenever its trial window reads at or below the target, a lo_cal that always keeps c still ends at c + 1 in most cases where c + 1 alone is right; it fails only when the trial window of c + 1 read one count high, which depends on the LO's phase. The bench therefore also runs an LO of whole counts (`whole_count_lo`, 4000 + 3 × code cycles in a window, with no lag), on which every window counts exactly, and holds lo_cal to the one right code one and two counts above code c.

### Cases of lo_cal_bench

| Case | Checks |
|---|---|
| reset | every output at its reset value in reset and after release |
| dead LO, enable never raised | done, lo_dead, code 512 after 259 reference cycles |
| LO starting 10 µs after start | an allowed code |
| seven targets across the band, both band edges included | an allowed code, at_limit clear, at least the least calibration time, the result held for 100 cycles |
| at 9.1, 9.4, 9.8 and 10.1 MHz, targets at 0.3 of a step where only c is right, at 0.7 of a step, and nearest 0.7 where only c + 1 is right | the same |
| LO of whole counts, one and two counts above codes 300, 511 and 766 | the one right code |
| a target beyond each end of the trim range | code 0 or 1023 with at_limit |
| start held high through a reset, and start raised during a reset | no calibration for 512 reference cycles after the release; then a start after start fell calibrates to an allowed code |
| start during a search, in the fourth window, with a new target | busy and code 512 from the new edge through the first window, an allowed code for the new target, at least the least calibration time from the new edge |
| reset during a search | reset values, then a calibration to an allowed code |
| LO stopping in windows 0, 5, 10 and 11 (the first, a middle and both of the last phase), 20 cycles in, 800 cycles (200 µs) in, 20 cycles before the end and in the last counted cycle | done, lo_dead and code 512 at the end of that window |
| LO stopping in the wait before window 10 | the same at the end of window 10 |
| LO stopping for 300 µs from 100 µs into window 11 and running again | the same, by the half-count test alone |

## Results

From lo_model with tests/cases/lo_model_tt.par (the present core at tt) and the RTL of lo_cal with CODE_WAIT = 32, by `python3 scripts/logic_bench.py` (the command of the signoff bench `logic`): failures = 0, unknown_outputs = 0.

The calibrations of lo_cal_bench on the model in that run, with the codes that the count table allows:

| Case | Target, counts | Target, MHz | Allowed | Code | Error, kHz | Reference cycles |
|---|---|---|---|---|---|---|
| band edge | 4608 | 9.0000 | 426 | 426 | −1.1 | 25344 |
| across the band | 4705 | 9.1895 | 467, 468 | 468 | +1.2 | 25344 |
| across the band | 4806 | 9.3867 | 510, 511 | 510 | −3.4 | 25344 |
| across the band | 4905 | 9.5801 | 553 | 553 | −1.0 | 25344 |
| across the band | 5004 | 9.7734 | 596 | 596 | +0.2 | 25344 |
| across the band | 5105 | 9.9707 | 639, 640 | 639 | −2.0 | 25344 |
| band edge | 5202 | 10.1602 | 681, 682 | 681 | −2.5 | 25344 |
| 0.30 of a step, only c right | 4648 | 9.0781 | 443 | 443 | −1.5 | 25344 |
| 0.70 of a step | 4649 | 9.0801 | 443, 444 | 444 | +1.5 | 25344 |
| 0.86 of a step, only c + 1 right | 4675 | 9.1309 | 455 | 455 | +0.6 | 25344 |
| 0.29 of a step, only c right | 4814 | 9.4023 | 514 | 514 | −1.3 | 25344 |
| 0.70 of a step | 4834 | 9.4414 | 522, 523 | 523 | +1.4 | 25344 |
| 0.85 of a step, only c + 1 right | 4832 | 9.4375 | 522 | 522 | +0.7 | 25344 |
| 0.30 of a step, only c right | 5000 | 9.7656 | 594 | 594 | −1.4 | 25344 |
| 0.71 of a step | 5027 | 9.8184 | 605, 606 | 606 | +1.3 | 25344 |
| 0.91 of a step, only c + 1 right | 5018 | 9.8008 | 602 | 602 | +0.4 | 25344 |
| 0.32 of a step, only c right | 5185 | 10.1270 | 674 | 674 | −1.4 | 25344 |
| 0.68 of a step | 5156 | 10.0703 | 661, 662 | 661 | −3.1 | 25344 |
| 0.88 of a step, only c + 1 right | 5184 | 10.1250 | 674 | 674 | +0.5 | 25344 |
| LO starting 10 µs after start | 4915 | 9.5996 | 557, 558 | 557 | −1.9 | 25383 |
| after start fell, start held through a reset | 5043 | 9.8496 | 612, 613 | 613 | +1.1 | 25344 |
| start during a search, from the new edge | 5094 | 9.9492 | 634, 635 | 635 | +1.1 | 25344 |
| after a reset during a search | 5146 | 10.0508 | 657, 658 | 657 | −2.0 | 25344 |
| below the trim range | | | | 0 | | at_limit |
| above the trim range | | | | 1023 | | at_limit |

On the LO of whole counts, targets 4901, 4902, 5534, 5535, 6299 and 6300 ended at codes 300, 301, 511, 512, 766 and 767. The dead LO ended with lo_dead after 259 reference cycles. Each of the eighteen LO stops ended with lo_dead and code 512 at the end of the window that held it: after 2453 reference cycles in window 0, 12 858 in window 5, 23 263 in window 10 (and for the stop in the wait before it) and 25 344 in window 11 (and for the 300 µs stall).

The cal bench runs lo_cal on the model of each corner and mismatch sample for 70 targets (row residual, gairel LO, section Results).

Two planted faults run on every `signoff run`, through signoff's faults check, and both aim at logic_bench: tests/faults/lo_cal_gray_as_binary.patch, which takes the synchronised Gray count as binary, gave failures = 82, and tests/faults/lo_cal_farther_code.patch, which reverses the last phase's comparison so that lo_cal keeps the farther of c and c + 1, gave failures = 23. On a copy whose last phase always kept c, the bench gave failures = 3, the three whole-count targets where only c + 1 is right.
