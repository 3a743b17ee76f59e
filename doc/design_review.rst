Design review
=============

The plan of the LO was read against the specification before any circuit was drawn, again later by a second reading, and a third time against the first circuit. Each finding below is a failing case, with its severity, the fix that the design carries (or the reason for none), and the run that covers it. The block runs are the benches of ``benches/review/``, run by ``make review`` at tt, slow and fast on the schematic. The figures in the first two tables come from such a run on the first circuit and describe it, not the present one; the third table gives the circuit that followed it, and the fourth the present one; the crossings and the mismatch runs give each figure with its run and its circuit. A row marked open is listed in ``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pushing. With five CMOS stages on the bare supply, each threshold's delay moves 90 ps at tt and 160 ps at slow over 1.08 to 1.32 V. Each delay counts twice a period, and the sum of all terms reached 1.75 %/V against 1 %/V.
     - high
     - The loop's CMOS stages run on vloop, 0.9 V regulated from VREF in lo_reg. Budgets: 25 ps a threshold for delay, 0.05 % for current, 0.3 fC for injection, 0.3 mV for both trip points.
     - push row: 0.55, 0.19 and 1.84 %/V at tt, slow and fast, missed at fast (open, see the design note Pushing at fast). comp_push: delay to chgb and chg moves 13.9 and 7.2 ps at tt, 14.6 and 4.8 ps at slow, 14.7 and 8.7 ps at fast. stab row: 78.9 to 92.3°
   * - Device count. A segmented array with a matched base grid and a ring of dummy units gives 410 to 530 MOS in the core, and the rows and faults then need 340 to 630 CPU-minutes.
     - high
     - Base and reference are a few wide devices, the dummy ring forms no transistor, at most 200 MOS in all. Transients start from ``.ic``, duty runs over 5 periods and the FFT over 4 µs.
     - trim bench: 199 MOS. CI time in the README
   * - Ripple. The 2 MHz line itself is 3.9 dB above the sidebands at f0 ± 2 MHz, so a bare rail gives −37.7 dBc and the first budget of 12 mV on the buffer rail left under 2 dB.
     - medium
     - The buffer rail is RC-filtered to 6 mV of ripple (RC ≥ 255 ns) with at most 100 mV of DC drop, and the ripple bench searches every line but the carrier and its harmonics.
     - supply_ripple row: −50.7 dBc at tt, at f0 + 2 MHz. ``tests/test_lo_measure.py`` checks the search on known AM, FM and supply lines
   * - Headroom. The overshoot at slow and code 1023 is I·td/C = 37 mV, not 20 mV, so the ramp top reaches 0.837 V and the charge source keeps only 0.243 V at 1.08 V.
     - medium
     - Overshoot budgeted as I_max·td/C plus half the hysteresis (≤ 40 mV), td at slow ≤ 2 ns, headroom of 0.24 V at the top and 0.26 V at the bottom.
     - trim_high at slow: 11.16 MHz. core_dc at slow keeps 98.7 % of the charge current at a ramp of 0.84 V and 99.4 % of the discharge current at 0.26 V; the charge side misses 99 % narrowly (open with pushing)
   * - Phase noise. A trip error moves the turn-around and lengthens the next ramp too, so σT = 2·√2·σv/S rather than √2·σv/S; at 1 mV the estimate is −61.9 dBc/Hz.
     - low
     - Comparator noise ≤ 0.5 mV rms and the factor of 2 in the estimate.
     - noise bench (estimate): −67.1, −68.3 and −65.3 dBc/Hz; σv of lo_comp_high is 554 to 788 µV, above 0.5 mV
   * - Comparator outputs on vloop. lo_comp_high's first stage swings only from vdd down to vdd − Vsg (0.65 V at the lowest), and lo_comp_low's high level is about 0.40 V at fast. The vloop inverter never switches and the loop does not oscillate.
     - critical
     - Each comparator has an output stage that mirrors both load currents into one full-swing node whose active edge rises from ground. It runs on vloop in lo_comp_low and on vdd in lo_comp_high.
     - lo_typical: 9.67 MHz. lo_every_corner: 8.93 to 10.36 MHz. comp_push: 1.57 and 1.62 ns to chgb and chg at tt, 1.93 and 2.37 ns at slow
   * - Ramp current against supply. The array drains and the sum mirror output follow vdd; with plain devices they move the period by 283 ps over 1.08 to 1.32 V (1.18 %/V).
     - high
     - Every node that follows vdd is cascoded, each term within 0.017 % (Rout·I ≥ 1.4 kV).
     - core_dc: charge and discharge currents move 0.013 and 0.006 % at tt, 0.001 and 0.014 % at slow, 0.040 and 0.010 % at fast over 1.08 to 1.32 V, at a ramp of 0.55 V
   * - PMOS pair at VL = 0.3 V, slow, 1.08 V. With a Vsg of 0.68 V the tail keeps only 0.1 V and leaves saturation, so trip point and delay follow vdd.
     - high
     - The pair works in weak inversion, Vsg ≤ 0.58 V at slow, so the tail keeps 0.2 V.
     - comp_delay at slow: lo_comp_low's delay is 1.71 ns and moves 5.8 ps, its trip point moves 0.049 mV
   * - Device count of the array. One cascode and one switch for each unit, a 15-unit fine array and a ring of dummy units give about 350 extracted MOS.
     - high
     - The units of a bit share one cascode and one switch, and the fine bits are four single devices mirrored from one diode.
     - trim bench: 199 MOS for the whole LO
   * - Steering at the bottom of the ramp, slow. An NMOS switch in series with the ramp at 0.26 V, driven to 0.9 V, has Vgs 0.64 V against a threshold near 0.65 V at −40 °C and starves the discharge source.
     - high
     - The NMOS steering pair sits below the discharge cascodes at about 0.12 V, each side with its own cascode.
     - steer_op at slow: PMOS on 0.115 V and off −0.540 V, NMOS on 0.178 V and off −0.722 V
   * - Latch polarity. The output stage rises at a trip, so one inverter after it falls at a trip. A NOR latch then sees S = R = 1 at mid-ramp and never oscillates.
     - critical
     - A second inverter on vloop follows each comparator, so S and R sit low and rise at a trip.
     - lo_typical and startup rows (2.60, 4.71 and 3.78 µs). comp_push: S and R below 0.1 mV at mid-ramp at every corner
   * - Fine bits. The extra coarse unit is a sink and can't feed an NMOS fine diode, so bits 0 to 3 carry nothing and the trim moves in 16-LSB steps of about 70 kHz.
     - high
     - The extra unit feeds the NMOS fine diode through a 1:1 PMOS mirror.
     - core_dc: the step from code 15 to 16 is +37.6, +58 and +12.3 nA at tt, slow and fast (1 to 4.5 LSB, positive)
   * - The ring of dummy units was left out of the device count, about 40 more MOS.
     - medium
     - The dummy ring is poly over field beside diffusion that no gate crosses, so it forms no transistor.
     - MOS count from the extracted core, once it is drawn (open)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Calibration targets. Sixty targets across 1.16 MHz lie 19.7 kHz apart. A mismatch sample whose major carry leaves a 24 kHz gap between two codes has one bench target inside the gap, which settles within 9.5 kHz, while a channel at the gap's middle misses 10 kHz.
     - high
     - The cal bench must take, for each corner and sample, every code frequency from the model and add targets at the middle of the widest in-band gaps and at both band edges.
     - residual row: the cal bench adds the middles of the ten widest in-band gaps of each corner and sample and both band edges to its 60 targets; worst residual 2.83 to 4.36 kHz over 18 samples at tt, slow and fast (signoff run, model characterised on the extracted core)
   * - Trim range and mismatch. With ±15 % over corners, a current ratio of 1.65 and 8 ns of loop delay, centring the range leaves about 2 % at each end, and a 10 mV comparator offset moves the swing by 2 %.
     - high
     - The array full scale is raised to about 0.8 of the base current. The coarse unit's σ is to be tightened to about 0.3 % before the array is drawn.
     - trim rows: 6.59 to 7.33 MHz at code 0 and 11.16 to 13.26 MHz at code 1023 over the corners; full scale 0.77 to 0.89 of the base (core_dc). Trim under mismatch and the tighter unit σ are open
   * - First calibration window. Nothing makes start wait for the LO. A start 1 µs into power-up with the LO running from 10 µs loses 48 cycles of the first window, keeps bit 9 wrongly, and ends 50 kHz off with done set.
     - high
     - lo_cal must wait for LO edges after start and then a settling time longer than the analog start-up before its first window. Its bench gets a case whose LO starts 10 µs late.
     - logic rows: lo_cal waits for the first LO edge and then 400 reference cycles (100 µs); lo_cal_bench's case whose LO starts 10 µs after start ends 1.6 kHz from its target (logic bench, model at tt)
   * - lo_comp_high's output on vloop. A load on vdd that is diode-limited never falls below 0.8 V at 1.32 V. A full-swing load falls 0.24 V further at 1.32 V than at 1.08 V, 144 ps at 50 µA into 30 fF, more than the whole pushing budget because it counts twice.
     - high
     - The PMOS load currents are mirrored into a node referred to ground that drives the first vloop inverter, so its active edge does not depend on vdd; the comparator has both vdd and vloop ports.
     - comp_delay: lo_comp_high's delay moves 11.3, 13.7 and 13.8 ps at tt, slow and fast; its static trip point moves 0.33 to 0.73 mV, which that delay already contains (design note on the trip point)

Review of the first circuit
---------------------------

Nine repairs came from reading the first circuit's netlists, benches and notes at limits and mode changes. "CI" below is the ``signoff run`` of ``signoff/lo.toml`` that ``.ci/run`` made on a clean clone of commit 7ad4764, with lo_core extracted from its layout, before the repairs of the next section.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - Pushing at 125 °C and 1.08 V: the charge source, its cascode and the PMOS steering switch shared about 0.22 V at the ramp top, and push read 1.84 %/V at fast. The shortfall follows temperature, so ss and tt at 125 °C are as bad.
     - high
     - No switch in the charge path: the charge source feeds the ramp all the time and the discharge side sinks twice its current. The PMOS cascode bias has the cascodes' length, so the sources sit at 0.10 to 0.15 V and the cascodes keep the rest (design note Pushing at 125 °C and 1.08 V).
     - push (CI, extracted core): 0.80, 0.50 and 0.82 %/V at tt, slow and fast. push at ss and tt at 125 °C (``make crossings`` corners slow_hot_low and typical_hot_low, schematic): 0.71 %/V at ss and 0.46 %/V at tt, both at 125 °C. steer_op (schematic): charge cascode Vds 0.27, 0.17 and 0.36 V at a ramp of 0.81 V at tt, slow and fast, 98.2 to 99.5 % of the mid-ramp current
   * - Carry gaps: the fine devices were narrower than the coarse units, and the 15 to 16 step was 37.6 to 58 nA against a 12.9 nA LSB.
     - high
     - The fine diode and bits are coarse units (four in parallel for the diode, two, one, two in series and four in series for bits 3 to 0), and every bit joins one shared array cascode (design note Carry steps).
     - core_dc (schematic): steps 15/16, 255/256 and 511/512 of 0.61, 0.67 and 0.70 LSB at tt, 0.64, 0.84 and 0.91 at slow, 0.57, 0.81 and 0.88 at fast; 0.36 to 1.14 LSB over the six seeds at tt
   * - Code settling: after bit 9 switched, the ramp current was 9 to 13 % off 1.6 µs later, because the units of an off bit left saturation and their channel charge kicked vbn, which only the 10 µA diode drives.
     - high
     - An off bit dumps its current to vdd through a small PMOS, so its units stay saturated; a cap_cmim from each coarse code line returns the drains' overlap charge to vbn. The drawn core's drain wiring couples more charge into vbn than the cap_cmim return, and is not fixed yet (design note Drain wiring of the drawn array kicks vbn). Waits for lo_cal: 32 µs after a code change, 100 µs after the first LO edges (design note Ramp current settles slowly after a code change).
     - code_jump (whole LO, extracted core, 0 to 512): 0.28 and 0.27 % off at 4 µs, within 0.02 % 21.3 and 27.2 µs after the step, time constant 6.54 and 8.86 µs at tt and fast. core_step (extracted core, lo_comp_high and lo_bias on vbn): 0 to 512 within 0.02 % 17.5 to 24.8 µs after the step; power-up to 0.02 % in 43.7 to 71.6 µs. code_settle (whole LO, extracted core, tt): 0.0019 % off 4 µs after 511 to 512
   * - Sum-node loop: the amplifier that holds lo_core's sum node had no stability or start-up run.
     - high
     - The amplifier and its Miller capacitor are the leaf lo_sum_amp, whose output and capacitor plate are separate ports, so core_stab breaks the loop where all its paths pass. The Miller capacitor is 1 pF (design notes on the core loop).
     - core_stab (extracted core, with lo_comp_high and lo_bias as the bias loads), worse of codes 0 and 1023: 71.1, 69.8 and 58.5° at tt, slow and fast. sum_amp_start (schematic, slow, code 1023): the inputs are within 20 mV 5.1 µs after the supply ramp starts
   * - The stab bench forced the sense gate through 1 F, so the pole of the 300 kΩ sense resistor sat outside the measured loop and the margin read 12 to 15° high; a load with no 0 dB crossing went unnoticed.
     - medium
     - The sense resistor is gone; lo_reg's divider tap and gate are ports that lo_top joins, and stab breaks the loop between them and prints a margin only when all three loads cross (design note on lo_reg's stability run).
     - stab (CI): 81.6, 83.0 and 81.3° at tt, slow and fast; 80.4 to 83.0° at slow and the six crossings (schematic)
   * - Comparator offsets of 10 to 18 mV over two samples, and a σ of 2.7 % for the frequency at code 512.
     - high
     - Larger pairs, loads and mirrors at four times the current in lo_comp_high and three times in lo_comp_low (design note Comparator offsets under mismatch).
     - comp_delay over six seeds (schematic): σ of the trip point 2.61 mV (lo_comp_high) and 2.03 mV (lo_comp_low) at tt, 2.81 and 2.03 mV at slow. duty (CI): 48.1 to 50.8 % over six seeds at each corner
   * - The noise bench used the plan's slope and f0 at every corner and biased lo_comp_high off its trip point.
     - medium
     - A command bench runs a transient of the whole LO for f0 and each threshold's slope, and a comparator deck that finds each trip point by a DC sweep and runs .noise there (design note on the noise bench).
     - noise (CI, estimate): −71.7, −73.2 and −69.5 dBc/Hz at tt, slow and fast
   * - Bench windows: start-up ran 5 µs while slow started at 4.7 µs, and duty could not measure below about 8.2 MHz.
     - medium
     - startup runs 12 µs; duty runs 1.5 µs, five periods after 0.3 µs down to 6 MHz.
     - startup (CI): 3.85, 4.50 and 1.82 µs at tt, slow and fast
   * - MOS decoupling was simulated quasi-static, without the channel resistance of its 40 and 60 µm channels.
     - medium
     - Both decouplings are cap_cmim of the same value (design note MOS decoupling lost its effect at the LO's edges).
     - rail_dip (whole LO, schematic, tt): with the kit's non-quasi-static MOS model vloop dipped 28.4 mV at a turn-around and the buffer rail 67 mV; with cap_cmim 9.7 and 5.8 mV

Review of the drawn core, the model and the calibration
--------------------------------------------------------

A reading of the drawn core, the model and lo_cal against a clean-clone CI run and its own parameter files and operating points gave the repairs below. "CI" is the run that the README's results name.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - CI failed on a clean clone: the two planted faults that build with ``make layout`` run side by side, and the kit's PCell library writes a preprocessed module into the temporary folder and deletes it after loading, so one build stopped with FileNotFoundError and the faults check errored.
     - critical
     - Each layout build gets a temporary folder of its own under ``build/tmp``; every Python step runs in a virtual environment under ``build/`` that ``make setup`` makes, since the system Python may refuse pip.
     - ``tests/test_layout_build.py``: six pairs of ``make layout`` at once in copies that share one TMPDIR (the earlier recipe fails it); .ci/run on a clean clone (CI)
   * - The model added bit currents measured alone, while the discharge side compresses as the array total grows, so its 511 to 512 step was −9.5 to −23.9 kHz where whole-LO transients step +3.2 to +4.0 kHz; a real gap of 20 to 30 kHz at a carry would read as an overlap, and the bit-8 fault was caught in two of six samples at slow.
     - critical
     - Each direction's current is the base current times a polynomial in the array total, with each bit's weight taken from its own carry pair (design note The model summed bits measured alone); a command bench of DC runs (carry) gives the rows model_dnl and model_carries, and the bit-8 fault is aimed at model_dnl.
     - carry (CI): model_dnl 0.641, 0.723, 0.387 LSB at tt, slow and fast (limit −0.5 to 2.5); model_carries at most 0.0060 LSB (limit 0.5); the bit-8 fault caught by model_dnl (CI faults check)
   * - model_agreement judged code 768 alone, where bits 0 to 7 are off, and passed because two errors cancelled (1.20 % from the delay fitted at code 256, pulled back to 0.88 % by the summed bits).
     - high
     - The delay's part that goes as 1/slope enters as an overshoot beside the swing, fitted from a second transient (codes 128 and 960); error_pct is the worst of transistor transients at codes 0, 512, 768 and 1023, with each code's error printed (design note The model's loop delay is fitted at one ramp slope).
     - model (CI): worst of codes 0, 512, 768 and 1023 0.047, 0.042, 0.045 % at tt, slow and fast
   * - The mirror drain sat at I·12 kΩ above the discharge diode and moved from 0.61 to 0.81 V over the codes at slow; the sum node followed, the PMOS cascodes kept 0.19 to 0.36 V, and the ramp-averaged currents moved −1.17 and +1.68 % over supply at code 1023.
     - high
     - lo_sum_amp holds the sum node and the mirror drain at the ladder's 0.55 V level tap, the second through a hold amplifier on the cascoded discharge diode's gate; bits 5 to 9 have a cascode each; the PMOS cascode bias has a 10 µm rppd under its diode, the length chosen by the LO's pushing (design notes Mirror drain followed the current, Mirror-drain loop margin of 5.5° at fast, Unit drains moved with the code, and PMOS stacks short of their saturation margins).
     - core_dc (extracted core, every corner): current over supply within 0.05 % at codes 0 and 512, +0.074 to +0.087 % and −0.047 to −0.063 % at code 1023 (open, signoff/pending); superposition at each carry 15/16 to 511/512 within 0.40 LSB. push (CI): 0.782, 0.524, 0.620 %/V at tt, slow and fast
   * - Duty at 3σ: six slow samples followed the discharge-to-charge ratio of the same seeds (σ 2.55 %), so the 3σ duty was 46.9 % while every sample passed.
     - high
     - Charge and mirror sources of 40 µm² each, discharge diode and sources of 160 µm², sources just above their knee (design note Duty cycle at 3σ).
     - duty (CI): 48.40 to 50.18 % over six seeds at each corner; ``make duty-mismatch`` (30 seeds, extracted core): 3σ about the mean 48.34 to 50.85, 48.27 to 51.19 and 48.34 to 50.41 % at tt, slow and fast; σ of the net ratio 1.68, 1.95 and 1.39 %, the slow one over the plan's 1.7 % (open, signoff/pending)
   * - lo_cal: a start held high through a reset started a calibration at every release; an LO that stopped 200 µs into the last window ended with done, lo_dead low and code 511.
     - high
     - The start synchroniser leaves reset high, so start must be seen low first; DECIDE sets lo_dead when no LO edge came in the cycle after a window or a window counted less than half of the window before it.
     - logic (CI): failures 0, unknown outputs 0, with start held through reset, start during a search, and the LO stopping in windows 0, 5, 10 and 11 and for 300 µs
   * - The logic benches allowed 10 kHz against a 4.4 to 4.9 kHz step, so a lo_cal that always kept c, or the farther of c and c + 1, passed every case.
     - medium
     - Each result is held to the nearer of the two codes that bracket the target in the model's own table, with a one-count tie zone; targets sit at 0.3, 0.7 and 0.9 of a step and on whole counts.
     - logic (CI); the planted fault lo_cal_farther_code is caught by logic_bench (CI faults check)
   * - vbn recovered only through the 10 µA diode: after a code step the drain wiring left a 0.5 % tail (τ 6.5 to 8.9 µs, so lo_cal waited 32 µs), and after a 0.24 V supply step the first period was 0.19 to 0.78 % off.
     - high
     - Bits 5 to 9 behind cascodes of their own, so their unit drains no longer move with the code, and the drain tracks kept off the gate lines in the layout; lo_cal's wait after a code change follows the measured settling (design note Ramp current settles slowly after a code change).
     - code_jump and supply_step run to 41 µs (whole LO, extracted core): 0 to 512 within 0.02 % 3.6 to 6.4 µs after the step, the supply step 7.2 and 7.5 µs after it at slow and tt and 8.7 µs at fast (open, signoff/pending); code_settle: 511 to 512 within 0.02 % within 1.2 µs. logic (CI) with CODE_WAIT = 32 (8 µs)
   * - With a ptap1 strip only below each NMOS row, 20 parts of the reference, bias sink, base, switch, cascode and discharge fingers lay up to 60.70 µm from a p tie, against the 20 µm of the kit's rule LU.b; signoff's drc passed, since the kit's deck flags only a diffusion that lies wholly beyond 20 µm.
     - high
     - A ptap1 runs up each end of those rows and up each side of every centre device (design note Tall NMOS fingers far from a substrate tie); ``scripts/tie_distance.py`` measures each part of the N+ active in ``make test``.
     - tie_distance on the drawn core: at most 18.14 µm; with the centre band's side ties left out (planted fault centre_side_ties_missing, pytest) it finds 4 parts beyond 20 µm
   * - The frequency at code 512 falls 2.7 % from −40 to 125 °C at tt, carried by the loop delay.
     - medium
     - Open: the tracking mode is to follow it.
     - —
   * - CI time: the rows took 1412 s and the faults 2833 s on a clean clone, with push and the model bench on the critical path and the bit-8 fault rerunning eighteen cal runs.
     - medium
     - The bit-8 fault reruns the carry bench; push, duty and the model's ramp transients are shorter where the figure moved by less than a tenth of its margin (design note Benches too short for the slowest LO); the characterisation's current sweeps hold the comparators still, which spares a fresh operating point at most points.
     - CI: 2659 s in all, 2270 s for the rows and 315 s for the faults, on 8 cores; 14.5 times the 184 s of osc at tt alone on the same machine, over the aim of about ten
   * - With a 30 µm rppd under the PMOS bias diode, which met the current budget best, the charge cascode entered triode over the ramp's top and overshoot at 1.08 V, and push read 1.09, 0.69 and 1.14 %/V at tt, slow and fast.
     - high
     - 10 µm, chosen from push at 0, 10, 20 and 30 µm (design note PMOS stacks short of their saturation margins).
     - push (CI): 0.782, 0.524, 0.620 %/V at tt, slow and fast
   * - At slow, sample 3, two of the characterisation's current sweeps aborted at the upper trip point, where a comparator sat at its full gain, and the cal run gave no value.
     - high
     - The comparators' ramp inputs are held at the ramp's middle during the current sweeps (design note One DC sweep for every code and ramp level).
     - cal (CI): every one of the 18 runs gave a value; the sample that failed runs through on the earlier circuit as well
   * - The startup row read as an LO ready for use, while its frequency is still far low as vbn charges from IREF alone.
     - low
     - The row names the first full LO swing; lo_cal's power-up wait covers settling.
     - core_step (extracted core)

Crossings
---------

``make crossings`` runs each block's shortest bench, and osc, at corners that the specification's ranges allow beyond tt, slow and fast: ff at 125 °C and 1.08 V (fast_hot_low), ss at 125 °C and 1.08 V (slow_hot_low), tt at 125 °C and 1.08 V (typical_hot_low), ff at −40 °C and 1.32 V (fast_cold_high), ff at 1.32 V and 125 °C with resistors and capacitors at wcs (fast_passives_slow), and ss at 1.08 V and −40 °C with them at bcs (slow_passives_fast). The corners are defined in ``benches/crossings.toml``, outside ``signoff/``, and every figure below is from the schematic. core_dc gives the 511 to 512 step and the charge and discharge currents at the ramp's top (0.84 V) and bottom (0.26 V) against mid-ramp; comp_push gives the delay from each threshold to the steering edge and its change over 1.08 to 1.32 V; reg_line, stab and latch_drive come from a run before lo_core was reworked, since they do not include it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 20 20 16

   * - Corner
     - 511 to 512 (LSB)
     - top, bottom (%)
     - to chgb, to chg (ns); change (ps)
     - vloop line (mV), lo_reg margin (°), buffer rail drop (mV)
     - osc (MHz)
   * - slow
     - 0.91
     - 97.8, 97.8
     - 2.02, 2.54; 38.9, 13.9
     - 0.18, 83.0, 42.0
     - 9.36
   * - fast_hot_low
     - 0.91
     - 97.7, 93.7
     - 1.01, 1.69; 20.3, 15.8
     - 0.29, 80.4, 37.0
     - 10.63
   * - slow_hot_low
     - 0.70
     - 97.3, 92.3
     - 1.42, 2.52; 82.8, 3.1
     - 0.35, 82.2, 43.2
     - 9.10
   * - typical_hot_low
     - 0.66
     - 97.5, 93.0
     - 1.17, 2.04; 49.0, 7.4
     - 0.30, 81.2, 39.8
     - 9.87
   * - fast_cold_high
     - 0.68
     - 99.1, 98.3
     - 1.49, 1.86; 41.1, 19.4
     - 0.20, 80.7, 43.9
     - 11.05
   * - fast_passives_slow
     - 0.89
     - 99.5, 93.9
     - 1.02, 1.68; 20.3, 15.8
     - 0.29, 81.2, 60.9
     - 9.04
   * - slow_passives_fast
     - 0.92
     - 97.8, 97.7
     - 2.02, 2.54; 38.9, 13.9
     - 0.19, 82.5, 34.6
     - 11.04

Every block works at every crossing. Two figures miss a budget of the plan there, and neither is a row. At 125 °C the discharge cascode leaves saturation at the ramp's bottom, so the discharge current falls to 92 to 94 % of its mid-ramp value; it does not follow the supply, so it lowers the frequency without pushing it. lo_comp_high's delay to chgb moves 49 ps at typical_hot_low and 83 ps at slow_hot_low over 1.08 to 1.32 V, against a budget of 25 ps a threshold; push at those corners (below) shows what that costs. The ladder keeps vh within 0.8 mV of 0.8 V and vl within 0.3 mV of 0.3 V at every crossing (ladder_dc).

push at ss and tt at 125 °C (``signoff sim benches/crossings.toml push --corner slow_hot_low,typical_hot_low --schematic``): 0.71 %/V at ss (9.0982, 9.0904 and 9.0930 MHz at 1.08, 1.2 and 1.32 V) and 0.46 %/V at tt (9.8622, 9.8637 and 9.8691 MHz). ff at 125 °C is the fast corner of the push row.

Mismatch
--------

Six fixed seeds at each named corner, on the schematic unless the run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Run
     - Result
   * - coarse unit current (bit 4 at the array node), σ
     - core_dc, six seeds, tt, slow and fast (before the base source was widened, which does not touch the units)
     - 0.21, 0.30 and 0.18 %; 0.19 % at tt on the present circuit. Measured at the ramp, through the sum mirror, 0.43 to 0.56 %, mostly a gain error common to every code
   * - carry steps 15/16, 255/256, 511/512
     - core_dc, six seeds, tt
     - 0.36 to 0.74, 0.55 to 0.94 and 0.51 to 1.14 LSB
   * - trip points of lo_comp_high and lo_comp_low, σ
     - comp_delay, six seeds, tt and slow
     - 2.61 and 2.03 mV at tt, 2.81 and 2.03 mV at slow (limit 3 mV); delays 0.95 to 1.55 and 1.28 to 1.80 ns at tt, 1.15 to 1.80 and 1.48 to 2.00 ns at slow
   * - trim rows
     - ``make trim-mismatch``, extracted core
     - code 0 at most 7.44, 7.04 and 7.74 MHz (limit 9.0) and code 1023 at least 11.91, 11.05 and 12.72 MHz (limit 10.16) over the six seeds at tt, slow and fast; σ of 81 to 100 kHz
   * - duty cycle
     - CI of commit 7ad4764, extracted core, before the sources were resized; ``make duty-mismatch`` on the present circuit is in the review of the drawn core above
     - 48.1 to 50.8 % over six seeds at each corner
